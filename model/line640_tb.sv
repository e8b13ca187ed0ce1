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
    real pair_charge;
    real scan_time;
    int  awake_sum;

    function automatic int bank_seed(input int index);
        return index + 1;
    endfunction

    // Scan the 640 columns at one a half-clock. The bank model stands in for
    // each bank in turn and draws that bank's offsets as its first column
    // takes the bus, so the bus keeps the level that the bank before it left.
    task automatic scan_line();
        int column;
        pair_charge = 0.0;
        awake_sum = 0;
        scan_time = 0.0;

        @(posedge clk);
        pre_sel <= column_bit(0);
        #1;
        awake_sum += ones(pre_sel);
        pair_charge += (pair_current + OTHER_COLUMNS * i_off) * HALF_CLOCK * NS;
        scan_time += HALF_CLOCK * NS;

        for (column = 0; column <= LINE_COLUMNS; column++) begin
            @(posedge clk);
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
            end

            // Count the pair charge of the half-clock that began
            if (column < LINE_COLUMNS) begin
                awake_sum += ones(pre_sel);
                pair_charge += (pair_current + OTHER_COLUMNS * i_off) * HALF_CLOCK * NS;
                scan_time += HALF_CLOCK * NS;
            end
        end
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
        real   level;
        real   line_sigma;
        real   line_mean;
        real   bank_sigma;
        real   bank_mean;
        real   worst_uniform;
        real   worst_bars;
        int    misses_uniform;
        int    misses_bars;
        real   line_period;
        real   static_current;
        real   clamp_charge;
        real   pairs;
        real   line_current_scanned;
        real   back_to_back_current;
        real   back_to_back_period;

        load(params_path("line640"));
        $display("line640: %0d banks of %0d columns on one bus, bank seeds %0d to %0d",
                 LINE_BANKS, BANK_COLUMNS, bank_seed(0), bank_seed(LINE_BANKS - 1));

        // Read a uniform line at half scale twice and keep the second read,
        // which starts from the bus as the first one leaves it
        level = FULL_SCALE / 2.0;
        foreach (iph[k])
            iph[k] = level;
        sample_line();
        scan_line();
        scan_line();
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

        // Power of the line from the scan just read
        line_period = line_time();
        static_current = bias_current() + source_current();
        clamp_charge = LINE_COLUMNS * i_clamp * t_clamp;
        pairs = pair_charge;
        line_current_scanned = static_current + clamp_charge / line_period
                               + (pairs + LINE_COLUMNS * i_off * (line_period - scan_time)) / line_period;
        back_to_back_period = scan_time;
        back_to_back_current = static_current + (clamp_charge + pairs) / back_to_back_period;
        $display("line640: scan of %0d columns in %.2f us, %.3f pairs awake per half-clock",
                 LINE_COLUMNS, back_to_back_period * 1.0e6, real'(awake_sum) / (LINE_COLUMNS + 1));
        $display("line640: pair charge %.2f nC a line, the budget's two pairs over %.1f us would be %.2f nC",
                 pairs * 1.0e9, line_period * 1.0e6, active_current() * line_period * 1.0e9);
        $display("line640: line of %.1f us (the budget's line)", line_period * 1.0e6);
        $display("line640:   bias and vcm, %0d banks   %.4f mA", LINE_BANKS, bias_current() * 1.0e3);
        $display("line640:   column sources            %.4f mA", source_current() * 1.0e3);
        $display("line640:   clamp tails               %.4f mA", clamp_charge / line_period * 1.0e3);
        $display("line640:   pairs, from the scan      %.4f mA", (line_current_scanned - static_current - clamp_charge / line_period) * 1.0e3);
        $display("line640:   line                      %.4f mA at %.3f V, %.4f mW", line_current_scanned * 1.0e3, vdd,
                 line_current_scanned * vdd * 1.0e3);
        $display("line640:   the model's budget form   %.4f mA, %.4f mW", line_current() * 1.0e3, line_current() * vdd * 1.0e3);
        $display("line640: lines back to back, %.1f us each", back_to_back_period * 1.0e6);
        $display("line640:   clamp tails               %.4f mA", clamp_charge / back_to_back_period * 1.0e3);
        $display("line640:   pairs, from the scan      %.4f mA", pairs / back_to_back_period * 1.0e3);
        $display("line640:   line                      %.4f mA, %.4f mW", back_to_back_current * 1.0e3,
                 back_to_back_current * vdd * 1.0e3);
        $display("line640: CTIAs of a %0d-pixel row, apart: %.3f mW", LINE_COLUMNS, LINE_COLUMNS * i_ctia * vdd * 1.0e3);

        // Read a line of dark and full-scale columns in turn, so that each
        // bus line steps by the whole signal at every column
        for (int k = 0; k < 64; k++)
            iph[k] = (k % 2 == 0) ? FULL_SCALE : 0.0;
        sample_line();
        scan_line();
        scan_line();
        check_bus("bars", worst_bars, misses_bars);

        if (early_selects != 0)
            $display("line640: ERROR %0d reads began before the pair was awake", early_selects);

        // Print the figures
        $display("line_fpn_mv = %.4f", line_sigma * 1.0e3);
        $display("line_power_mw = %.4f", line_current_scanned * vdd * 1.0e3);
        $display("read_energy_pj = %.2f", line_current_scanned * vdd * line_period / LINE_COLUMNS * 1.0e12);
        $display("back_to_back_power_mw = %.4f", back_to_back_current * vdd * 1.0e3);
        $display("back_to_back_energy_pj = %.2f", back_to_back_current * vdd * back_to_back_period / LINE_COLUMNS * 1.0e12);
        $display("budget_power_mw = %.4f", line_current() * vdd * 1.0e3);
        $display("bus_error_uniform_mv = %.4f", worst_uniform * 1.0e3);
        $display("bus_error_bars_mv = %.4f", worst_bars * 1.0e3);
        $display("bus_misses = %0d", misses_uniform + misses_bars);
        $display("early_selects = %0d", early_selects);
        $finish(0);
    end

endmodule
