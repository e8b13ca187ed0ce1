// Sequencer and bank testbench

`timescale 1ns / 1ps

module logic_tb;
    import model_params::*;

    logic [63:0] out_sel;
    logic [63:0] pre_sel;

    `include "bank_harness.svh"

    localparam real TOLERANCE = 1.0e-3;
    localparam int  REACH = 3;

    logic        rst_n = 1'b0;
    logic [5:0]  cfg_start = 6'd0;
    logic [6:0]  cfg_width = 7'd1;
    logic        cfg_load = 1'b0;
    logic        line_start = 1'b0;
    logic        line_done;
    logic        clipped;

    seqr sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .cfg_start(cfg_start),
        .cfg_width(cfg_width),
        .cfg_load(cfg_load),
        .line_start(line_start),
        .out_sel(out_sel),
        .pre_sel(pre_sel),
        .line_done(line_done),
        .clipped(clipped)
    );

    int  checks = 0;
    int  failures = 0;
    int  gated_edges = 0;
    real worst_error = 0.0;
    real expect_r [64];
    real expect_diff [64];

    // Count the edges that reach the sequencer's registers
    always @(posedge sequencer.gated_clk)
        gated_edges++;

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    task automatic check(input bit ok, input string message);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 30)
                $display("  FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // Give every column its own level. Stepping 23 levels a column keeps
    // columns up to three places apart at least 5 levels (32 mV) apart, far
    // beyond the offsets.
    task automatic set_photocurrents();
        real level;
        for (int k = 0; k < 64; k++) begin
            level = 0.02 + 0.0065 * ((23 * k) % 64);
            iph[k] = level / (sf_gain * ctia_gain_high * tint);
        end
    endtask

    // Levels that each column must put on the bus
    task automatic expect_levels();
        real per_charge;
        per_charge = sf_gain * ctia_gain_high;
        for (int k = 0; k < 64; k++) begin
            expect_diff[k] = per_charge * iph[k] * tint + pedestal_s - pedestal_r + bank.offset[k];
            expect_r[k] = sf_reset + per_charge * iph[k] * RESET_DELAY * NS + pedestal_r - bank.offset[k] / 2.0;
        end
    endtask

    task automatic load_window(input int start, input int width);
        @(negedge clk);
        cfg_start = start[5:0];
        cfg_width = width[6:0];
        cfg_load = 1'b1;
        @(negedge clk);
        cfg_load = 1'b0;
    endtask

    // Wait with the controls still and count the edges of the gated clock
    task automatic idle(input string what, input int cycles, input int allowed);
        int edges_before;
        edges_before = gated_edges;
        repeat (cycles) @(negedge clk);
        $display("%s: %0d gated clock edges in %0d cycles", what, gated_edges - edges_before, cycles);
        check(gated_edges - edges_before == allowed,
              $sformatf("%s: %0d gated clock edges in %0d cycles, expected %0d",
                        what, gated_edges - edges_before, cycles, allowed));
    endtask

    // Compare the sampled bus with one column's levels
    task automatic check_bus(input string what, input int column);
        real diff;
        real error;
        diff = sample_s - sample_r;
        error = magnitude(diff - expect_diff[column]);
        if (magnitude(sample_r - expect_r[column]) > error)
            error = magnitude(sample_r - expect_r[column]);
        if (error > worst_error && error <= TOLERANCE)
            worst_error = error;
        check(magnitude(diff - expect_diff[column]) <= TOLERANCE
              && magnitude(sample_r - expect_r[column]) <= TOLERANCE,
              $sformatf("%s: bus reads %.2f mV (busr %.4f V), column %0d gives %.2f mV (busr %.4f V)",
                        what, diff * 1.0e3, sample_r, column, expect_diff[column] * 1.0e3, expect_r[column]));
    endtask

    // Read one line of a window and follow every column onto the bus.
    // A negative clipped is not checked, and a poke_start of 0 or more
    // loads that window and raises line_start in the middle of the scan.
    task automatic read_line(input string name, input int start, input int width, input bit load,
                             input int expect_clipped, input int poke_start = -1, input int poke_width = 1,
                             input bit hold = 1'b0);
        int  loaded_width;
        int  columns;
        int  failures_before;
        int  checks_before;
        int  early_before;
        int  edges;
        int  most_awake;
        int  done_pulses;
        int  poke_edge;
        real separation;
        real closest;

        loaded_width = (width == 0) ? 1 : (width > 64) ? 64 : width;
        columns = (start + loaded_width > 64) ? 64 - start : loaded_width;
        failures_before = failures;
        checks_before = checks;
        early_before = early_selects;
        $display("%s: start %0d, width %0d, %0d columns", name, start, width, columns);

        if (load)
            load_window(start, width);
        sample_line();

        // Check that neighbours in the scan stand apart
        closest = 1.0;
        for (int j = 0; j < columns; j++)
            for (int d = 1; d <= REACH && j + d < columns; d++) begin
                separation = magnitude(expect_diff[start + j] - expect_diff[start + j + d]);
                if (separation < closest)
                    closest = separation;
            end
        check(closest > 4.0 * TOLERANCE,
              $sformatf("stimulus: two columns within %0d places are only %.2f mV apart", REACH, closest * 1.0e3));

        // Start the line. A line_start still held from the last line
        // falls one cycle before it rises.
        if (line_start) begin
            @(negedge clk);
            line_start = 1'b0;
        end
        @(negedge clk);
        line_start = 1'b1;
        @(negedge clk);
        line_start = hold;

        // Find the first wake
        edges = 0;
        while (pre_sel == 64'd0 && edges < 4) begin
            @(posedge clk);
            #1;
            edges++;
        end
        check(pre_sel === column_bit(start), $sformatf("first pre_sel %h, expected column %0d", pre_sel, start));

        // Follow the scan. After edge n the bus has been sampled at the end
        // of column start + n - 2.
        most_awake = ones(pre_sel);
        done_pulses = 0;
        poke_edge = (poke_start >= 0) ? columns / 2 : -10;
        for (int n = 1; n <= columns + 2; n++) begin
            @(posedge clk);
            #1;
            if (ones(pre_sel) > most_awake)
                most_awake = ones(pre_sel);
            done_pulses += line_done;

            if (n >= 2 && n <= columns + 1)
                check_bus($sformatf("half-clock %0d", n - 2), start + n - 2);
            if (n == columns + 2)
                check_bus("half-clock after the window", start + columns - 1);

            if (n == poke_edge) begin
                cfg_start = poke_start[5:0];
                cfg_width = poke_width[6:0];
                cfg_load = 1'b1;
                line_start = 1'b1;
            end else if (n == poke_edge + 1) begin
                cfg_load = 1'b0;
                line_start = hold;
            end
        end

        // Check the end of the line
        check(pre_sel === 64'd0 && out_sel === 64'd0, "selects still high after the window");
        check(done_pulses == 1, $sformatf("line_done high for %0d cycles", done_pulses));
        check(most_awake <= 2, $sformatf("%0d pairs awake at once", most_awake));
        check(early_selects == early_before,
              $sformatf("%0d columns drove the bus before their pair was awake", early_selects - early_before));
        if (expect_clipped >= 0)
            check(clipped === expect_clipped[0], $sformatf("clipped %b, expected %0d", clipped, expect_clipped));

        if (failures == failures_before)
            $display("%s: pass (%0d checks)", name, checks - checks_before);
        else
            $display("%s: FAIL (%0d of %0d checks)", name, failures - failures_before, checks - checks_before);
        repeat (4) @(negedge clk);
    endtask

    initial begin
        load(params_path("logic_tb"));
        bank.seed_columns(1);
        set_photocurrents();
        expect_levels();

        // Release the reset
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // Read windows at both ends of the bank
        read_line("window (0, 64)", 0, 64, 1'b1, 0);
        read_line("window (0, 1)", 0, 1, 1'b1, 0);
        read_line("window (63, 1)", 63, 1, 1'b1, 0);
        read_line("window (30, 3)", 30, 3, 1'b1, 0);
        read_line("width 0 taken as 1", 10, 0, 1'b1, 0);

        // Read clipped windows
        read_line("window (60, 8) clipped", 60, 8, 1'b1, 1);
        read_line("window (5, 100) clipped", 5, 100, 1'b1, 1);

        // Load a window and raise line_start in a scan
        read_line("window (12, 6) with a load in the scan", 12, 6, 1'b1, 0, 40, 5);
        read_line("window (40, 5) loaded in the scan", 40, 5, 1'b0, 0);

        // Stop the clock for 200 us, load a window with it stopped and
        // start a scan from the stopped bank
        $display("stopped bank: 2000 idle cycles, a load, 200 more");
        idle("stopped bank", 2000, 0);
        begin
            int edges_before;
            edges_before = gated_edges;
            load_window(0, 64);
            check(gated_edges - edges_before == 1,
                  $sformatf("load in a stop: %0d gated clock edges, expected 1", gated_edges - edges_before));
        end
        idle("stopped bank after a load", 200, 0);
        read_line("window (0, 64) from a stopped bank", 0, 64, 1'b0, 0);
        idle("bank after its scan", 200, 0);

        // Keep line_start high past the scan, so the clock stops with it
        // high, then drop it and wait before the next rise
        read_line("window (20, 4) with line_start held", 20, 4, 1'b1, 0, -1, 1, 1'b1);
        $display("line_start high with the clock stopped, then low");
        idle("line_start held high", 1000, 0);
        @(negedge clk);
        line_start = 1'b0;
        idle("line_start fallen", 1000, 1);
        read_line("window (20, 4) after a fall in a stop", 20, 4, 1'b0, 0);

        // Drop line_start with the clock stopped, one cycle before its rise
        read_line("window (50, 3) with line_start held", 50, 3, 1'b1, 0, -1, 1, 1'b1);
        idle("line_start held high", 1000, 0);
        read_line("window (50, 3) one cycle after a fall", 50, 3, 1'b0, 0);

        $display("logic_tb: largest deviation of a column that passed %.4f mV, tolerance %.1f mV",
                 worst_error * 1.0e3, TOLERANCE * 1.0e3);
        $display("logic_tb: %0d of %0d checks failed", failures, checks);
        $finish(0);
    end

endmodule
