// Model of a 640-column line on one bus

`timescale 1ns / 1ps

module line640_tb;
    import model_params::*;

    logic [63:0] pre_sel = '0;
    logic [63:0] out_sel = '0;

    `include "bank_harness.svh"

    localparam real FULL_SCALE = 0.5 * 50.0e-15 / 30.0e-6;
    localparam real BUS_LIMIT = 2.0e-3;
    localparam int  OTHER_COLUMNS = LINE_COLUMNS - BANK_COLUMNS;

    // One read of the line
    real settled_r [LINE_COLUMNS];
    real settled_s [LINE_COLUMNS];
    real read_r [LINE_COLUMNS];
    real read_s [LINE_COLUMNS];
    real settled_diff [LINE_COLUMNS];
    real active_charge;
    real gated_charge;
    real row_start;
    real shr_open;
    real scan_start;
    real scan_end;
    int  awake_sum;

    // Energy terms of one read, named as the model bench prints them
    localparam int TERMS = 6;
    string term [TERMS] = '{"sources", "bias", "clamps", "pair", "gated", "logic"};
    string label [TERMS] = '{"column sources", "bias and vcm", "clamps while shr is closed",
                             "pairs awake, from the scan", "gated pairs, from the scan",
                             "logic, each bank in its scan"};
    real   energy [TERMS];

    function automatic int bank_seed(input int index);
        return index + 1;
    endfunction

    always @(negedge shr)
        shr_open = $realtime;

    // Count the pair charge of the half-clock that begins
    task automatic count_half_clock();
        int awake;
        awake = ones(pre_sel);
        awake_sum += awake;
        active_charge += awake * i_active * HALF_CLOCK * NS;
        gated_charge += (pair_current - awake * i_active + OTHER_COLUMNS * i_off) * HALF_CLOCK * NS;
    endtask

    // Scan the 640 columns at one a half-clock. The bank model stands in for
    // each bank in turn and draws that bank's offsets as its first column
    // takes the bus, so the bus keeps the level that the bank before it left.
    task automatic scan_line();
        active_charge = 0.0;
        gated_charge = 0.0;
        awake_sum = 0;

        @(posedge clk);
        scan_start = $realtime;
        pre_sel <= column_bit(0);
        #1;
        count_half_clock();

        for (int column = 0; column <= LINE_COLUMNS; column++) begin
            @(posedge clk);
            scan_end = $realtime;
            if (column < LINE_COLUMNS && column % BANK_COLUMNS == 0)
                bank.seed_columns(bank_seed(column / BANK_COLUMNS));
            out_sel <= column_bit(column);
            pre_sel <= column_bit(column) | column_bit(column + 1);
            #1;

            // Keep the read of the column that left the bus
            if (column > 0) begin
                read_r[column - 1] = sample_r;
                read_s[column - 1] = sample_s;
            end
            if (column < LINE_COLUMNS) begin
                settled_r[column] = bank.target_r[column % BANK_COLUMNS];
                settled_s[column] = bank.target_s[column % BANK_COLUMNS];
                count_half_clock();
            end
        end
    endtask

    // Sample the row and scan it. Start the row 1 ns before a clock edge,
    // so that the first wake follows the row's sampling by 1 ns and not by
    // up to a half-clock.
    task automatic read_line();
        @(posedge clk);
        #(HALF_CLOCK - 1.0);
        row_start = $realtime;
        sample_line();
        scan_line();
    endtask

    // Check each bus line at the sample instant against its own column
    task automatic check_bus(input string pattern, output real worst, output int misses);
        real error;
        worst = 0.0;
        misses = 0;
        for (int column = 0; column < LINE_COLUMNS; column++) begin
            error = ($abs(read_r[column] - settled_r[column]) > $abs(read_s[column] - settled_s[column]))
                    ? read_r[column] - settled_r[column] : read_s[column] - settled_s[column];
            if ($abs(error) > $abs(worst))
                worst = error;
            if ($abs(error) > BUS_LIMIT) begin
                misses++;
                if (misses <= 20)
                        $display("line640: %s, column %0d (bank %0d) misses its settled value by %.3f mV",
                             pattern, column, column / BANK_COLUMNS, error * 1.0e3);
            end
        end
        $display("line640: %s, worst bus error %.4f mV, %0d columns over %.1f mV",
                 pattern, worst * 1.0e3, misses, BUS_LIMIT * 1.0e3);
    endtask

    // Mean and sigma of the settled differences over a run of columns
    task automatic spread(input int first, input int count, output real mean, output real sigma);
        real sum;
        mean = 0.0;
        for (int k = first; k < first + count; k++)
            mean += settled_diff[k] / count;
        sum = 0.0;
        for (int k = first; k < first + count; k++)
            sum += (settled_diff[k] - mean) ** 2 / (count - 1);
        sigma = $sqrt(sum);
    endtask

    initial begin
        real level;
        real line_sigma;
        real line_mean;
        real bank_sigma;
        real bank_mean;
        real worst_uniform;
        real worst_bars;
        int  misses_uniform;
        int  misses_bars;
        real period;
        real row_time;
        real clamp_time;
        real read_energy;

        load(params_path("line640"));
        $display("line640: %0d banks of %0d columns on one bus, bank seeds %0d to %0d",
                 LINE_BANKS, BANK_COLUMNS, bank_seed(0), bank_seed(LINE_BANKS - 1));

        // Read a uniform line at half scale twice and keep the second read,
        // which starts from the bus as the first one leaves it
        level = FULL_SCALE / 2.0;
        foreach (iph[k])
            iph[k] = level;
        read_line();
        read_line();
        foreach (settled_diff[k])
            settled_diff[k] = settled_s[k] - settled_r[k];
        spread(0, LINE_COLUMNS, line_mean, line_sigma);
        $display("line640: uniform %g A, settled difference mean %.3f mV, sigma %.4f mV over %0d columns",
                 level, line_mean * 1.0e3, line_sigma * 1.0e3, LINE_COLUMNS);
        for (int b = 0; b < LINE_BANKS; b++) begin
            spread(b * BANK_COLUMNS, BANK_COLUMNS, bank_mean, bank_sigma);
            $display("line640:   bank %0d, seed %0d: mean %.3f mV, sigma %.4f mV",
                     b, bank_seed(b), bank_mean * 1.0e3, bank_sigma * 1.0e3);
        end
        check_bus("uniform", worst_uniform, misses_uniform);

        // Energy of the line just read, from its own timing, over its reads
        period = (scan_end - row_start) * NS;
        row_time = (scan_start - row_start) * NS;
        clamp_time = (shr_open - row_start) * NS;
        gated_charge += LINE_COLUMNS * i_off * row_time;
        energy[0] = LINE_COLUMNS * i_colsrc * vdd * period / LINE_COLUMNS;
        energy[1] = LINE_BANKS * i_bias * vdd * period / LINE_COLUMNS;
        energy[2] = LINE_COLUMNS * i_clamp * vdd * clamp_time / LINE_COLUMNS;
        energy[3] = active_charge * vdd / LINE_COLUMNS;
        energy[4] = gated_charge * vdd / LINE_COLUMNS;
        energy[5] = LINE_BANKS * (p_logic_scan * t_logic_scan + p_logic_stopped * (period - t_logic_scan)) / LINE_COLUMNS;
        read_energy = 0.0;
        foreach (energy[i])
            read_energy += energy[i];

        $display("line640: line of %.2f us: row sampled for %.2f us before the first wake, shr closed %.2f us, scan %.2f us",
                 period * 1.0e6, row_time * 1.0e6, clamp_time * 1.0e6, (scan_end - scan_start) * NS * 1.0e6);
        $display("line640: the line by its definition lasts %.2f us", line_time() * 1.0e6);
        $display("line640: %.3f pair half-clocks a read; a bank's selects span %.2f us, its logic is clocked for %.2f us",
                 real'(awake_sum) / LINE_COLUMNS, (BANK_COLUMNS + 1) * HALF_CLOCK / 1.0e3, t_logic_scan * 1.0e6);
        foreach (energy[i])
            $display("line640:   %-30s %8.2f pJ a read, %.4f mW", label[i], energy[i] * 1.0e12,
                     energy[i] * LINE_COLUMNS / period * 1.0e3);
        $display("line640:   %-30s %8.2f pJ a read, %.4f mW", "line", read_energy * 1.0e12,
                 read_energy * LINE_COLUMNS / period * 1.0e3);
        $display("line640: CTIAs of a %0d-pixel row, apart: %.3f mW", LINE_COLUMNS, LINE_COLUMNS * i_ctia * vdd * 1.0e3);

        // Read a line of dark and full-scale columns in turn, so that each
        // bus line steps by the whole signal at every column
        for (int k = 0; k < 64; k++)
            iph[k] = (k % 2 == 0) ? FULL_SCALE : 0.0;
        read_line();
        read_line();
        check_bus("bars", worst_bars, misses_bars);

        if (early_selects != 0)
            $display("line640: ERROR %0d reads began before the pair was awake", early_selects);

        // Print the figures
        $display("line_fpn_mv = %.4f", line_sigma * 1.0e3);
        $display("line_time_us = %.4f", period * 1.0e6);
        foreach (energy[i])
            $display("energy_%s_pj = %.4f", term[i], energy[i] * 1.0e12);
        $display("read_energy_pj = %.4f", read_energy * 1.0e12);
        $display("line_power_mw = %.5f", read_energy * LINE_COLUMNS / period * 1.0e3);
        $display("bus_error_uniform_mv = %.4f", worst_uniform * 1.0e3);
        $display("bus_error_bars_mv = %.4f", worst_bars * 1.0e3);
        $display("bus_misses = %0d", misses_uniform + misses_bars);
        $display("early_selects = %0d", early_selects);
        $finish(0);
    end

endmodule
