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

    // Line of the power figures
    localparam int  BANK_COLUMNS = 64;
    localparam int  LINE_BANKS   = 10;
    localparam int  LINE_COLUMNS = LINE_BANKS * BANK_COLUMNS;
    localparam real COLUMN_CLOCK = 5.0e6;

    string required[$] = '{
        "vdd", "tint", "ctia_reset", "ctia_gain_high", "ctia_gain_low", "sf_reset",
        "sf_gain", "pedestal_r", "pedestal_s", "offset_sigma", "tau", "slew", "wake",
        "noise", "i_active", "i_off", "i_colsrc", "i_bias", "i_clamp", "i_ctia", "t_clamp"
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

        $display("model: %0d parameters read from %s", found.size(), path);
    endtask

    // Line current terms (A). The line lasts one column-clock period per
    // column (128 us), as in the line power budget, with two pairs awake
    // throughout. One bus at one column per half-clock would scan it in half
    // that time.
    function automatic real line_time();
        return LINE_COLUMNS / COLUMN_CLOCK;
    endfunction

    function automatic real bias_current();
        return LINE_BANKS * i_bias;
    endfunction

    function automatic real source_current();
        return LINE_COLUMNS * i_colsrc;
    endfunction

    function automatic real clamp_current();
        return LINE_COLUMNS * i_clamp * t_clamp / line_time();
    endfunction

    function automatic real active_current();
        return 2 * i_active;
    endfunction

    function automatic real gated_current();
        return (LINE_COLUMNS - 2) * i_off;
    endfunction

    function automatic real line_current();
        return bias_current() + source_current() + clamp_current() + active_current() + gated_current();
    endfunction

endpackage
