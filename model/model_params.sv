// Channel model parameters

`timescale 1ns / 1ps

package model_params;

    // Block figures, in SI units
    real vdd;
    real tint;
    real ctia_reset;
    real ctia_gain_high;
    real ctia_gain_low;
    real sf_reset;
    real sf_gain;
    real pedestal_r;
    real pedestal_s;
    real offset_sigma;
    real tau;
    real slew;
    real wake;
    real noise;
    real i_active;
    real i_off;
    real i_colsrc;
    real i_bias;
    real i_clamp;
    real i_ctia;
    real t_clamp;
    real t_release;
    real t_window;
    real t_scan;
    real p_logic_scan;
    real p_logic_stopped;
    real t_logic_scan;

    // Reset sample delay after the release in ns, derived on loading
    real RESET_DELAY;

    // Line of the power figures
    // A line is the row's sampling, up to its first output-select (t_scan),
    // and then one column a half-clock, lines back to back.
    localparam int  BANK_COLUMNS = 64;
    localparam int  LINE_BANKS   = 10;
    localparam int  LINE_COLUMNS = LINE_BANKS * BANK_COLUMNS;
    localparam real COLUMN_CLOCK = 5.0e6;

    string required[$] = '{
        "vdd", "tint", "ctia_reset", "ctia_gain_high", "ctia_gain_low", "sf_reset",
        "sf_gain", "pedestal_r", "pedestal_s", "offset_sigma", "tau", "slew", "wake",
        "noise", "i_active", "i_off", "i_colsrc", "i_bias", "i_clamp", "i_ctia", "t_clamp",
        "t_release", "t_window", "t_scan", "p_logic_scan", "p_logic_stopped", "t_logic_scan"
    };

    // Names read so far. Icarus crashes on a queue local to an automatic
    // task, so it is kept here.
    string found[$];

    function automatic bit store(input string name, input real value);
        if      (name == "vdd")            vdd = value;
        else if (name == "tint")           tint = value;
        else if (name == "ctia_reset")     ctia_reset = value;
        else if (name == "ctia_gain_high") ctia_gain_high = value;
        else if (name == "ctia_gain_low")  ctia_gain_low = value;
        else if (name == "sf_reset")       sf_reset = value;
        else if (name == "sf_gain")        sf_gain = value;
        else if (name == "pedestal_r")     pedestal_r = value;
        else if (name == "pedestal_s")     pedestal_s = value;
        else if (name == "offset_sigma")   offset_sigma = value;
        else if (name == "tau")            tau = value;
        else if (name == "slew")           slew = value;
        else if (name == "wake")           wake = value;
        else if (name == "noise")          noise = value;
        else if (name == "i_active")       i_active = value;
        else if (name == "i_off")          i_off = value;
        else if (name == "i_colsrc")       i_colsrc = value;
        else if (name == "i_bias")         i_bias = value;
        else if (name == "i_clamp")        i_clamp = value;
        else if (name == "i_ctia")         i_ctia = value;
        else if (name == "t_clamp")        t_clamp = value;
        else if (name == "t_release")      t_release = value;
        else if (name == "t_window")       t_window = value;
        else if (name == "t_scan")         t_scan = value;
        else if (name == "p_logic_scan")   p_logic_scan = value;
        else if (name == "p_logic_stopped") p_logic_stopped = value;
        else if (name == "t_logic_scan")   t_logic_scan = value;
        else return 1'b0;
        return 1'b1;
    endfunction

    task automatic refuse(input string message);
        $display("model: ERROR %s", message);
        $fatal(1, "model: parameters refused");
    endtask

    // Read every name once from a file of "name value" lines
    task automatic load(input string path);
        int    file;
        int    line_number;
        int    fields;
        string line;
        string name;
        real   value;
        bit    present;

        file = $fopen(path, "r");
        if (file == 0)
            refuse($sformatf("cannot read the parameter file %s", path));

        found.delete();
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2)
                refuse($sformatf("%s line %0d is not a name and a number: %s", path, line_number,
                                 line.substr(0, line.len() - 2)));
            foreach (found[i])
                if (found[i] == name)
                    refuse($sformatf("%s line %0d repeats %s", path, line_number, name));
            if (!store(name, value))
                refuse($sformatf("%s line %0d names an unknown parameter %s", path, line_number, name));
            found.push_back(name);
        end
        $fclose(file);

        foreach (required[i]) begin
            present = 1'b0;
            foreach (found[j])
                if (found[j] == required[i])
                    present = 1'b1;
            if (!present)
                refuse($sformatf("parameter %s is missing from %s", required[i], path));
        end

        // Refuse values that would stall or reverse the model
        if (vdd <= 0.0 || tint <= 0.0 || tau <= 0.0 || slew <= 0.0 || wake < 0.0)
            refuse("vdd, tint, tau and slew must be positive and wake not negative");
        if (ctia_gain_high <= 0.0 || ctia_gain_low <= 0.0 || sf_gain <= 0.0)
            refuse("the CTIA gains and sf_gain must be positive");
        if (offset_sigma < 0.0 || noise < 0.0)
            refuse("offset_sigma and noise must not be negative");
        if (p_logic_scan < 0.0 || p_logic_stopped < 0.0 || t_logic_scan < 0.0)
            refuse("the logic power and its scan time must not be negative");

        // Refuse a row whose steps would run backwards
        if (t_release <= 0.0 || t_clamp <= t_release)
            refuse("the reset must release after the row starts and before shr opens");
        if (t_window <= 0.0 || t_window >= tint)
            refuse("the signal window must lie inside the integration");
        if (t_scan - line_half_clock() < t_clamp + tint)
            refuse("the first column must wake after the signal opening");

        RESET_DELAY = (t_clamp - t_release) / 1.0e-9;
        $display("model: %0d parameters read from %s", found.size(), path);
    endtask

    function automatic real line_half_clock();
        return 0.5 / COLUMN_CLOCK;
    endfunction

    // Line period: the row's sampling, then one column a half-clock
    function automatic real line_time();
        return t_scan + LINE_COLUMNS * line_half_clock();
    endfunction

endpackage
