// Sequencer reset test

`timescale 1ns / 1ps

module seqr_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [5:0]  cfg_start = 6'd0;
    logic [6:0]  cfg_width = 7'd1;
    logic        cfg_load = 1'b0;
    logic        line_start = 1'b0;
    logic [63:0] out_sel;
    logic [63:0] pre_sel;
    logic        line_done;
    logic        clipped;

    seqr dut (.*);

    // Drop rst_n after a zero delay at time 0. The sequencer's processes are
    // then already waiting, so they see the falling edge and reset at once.
    initial #0 rst_n = 1'b0;

    // 10 MHz clock, running from time 0
    always #50 clk = ~clk;

    int unknown_outputs = 0;
    int unknown_in_phase = 0;
    int samples = 0;
    int columns_seen = 0;
    logic [63:0] last_out = 64'd0;

    // Count the unknown output bits of one sample
    function automatic int count_unknown();
        logic [129:0] outputs;
        int count = 0;
        outputs = {out_sel, pre_sel, line_done, clipped};
        for (int i = 0; i < 130; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    // Sample every output each nanosecond, from the first picosecond on
    initial begin
        #0.001;
        forever begin
            samples++;
            unknown_in_phase += count_unknown();
            if (!$isunknown(out_sel) && out_sel != 64'd0 && out_sel !== last_out)
                columns_seen++;
            last_out = out_sel;
            #1;
        end
    end

    // Report the unknown samples of one phase and start the next count
    task automatic end_phase(input string name);
        $display("%s: %0d unknown output samples", name, unknown_in_phase);
        unknown_outputs += unknown_in_phase;
        unknown_in_phase = 0;
    endtask

    initial begin
        $display("reset: rst_n low from time 0, clock running");

        // Hold reset for five cycles, with the controls moving
        repeat (2) @(negedge clk);
        cfg_start = 6'd5;
        cfg_width = 7'd3;
        cfg_load = 1'b1;
        line_start = 1'b1;
        repeat (3) @(negedge clk);
        cfg_load = 1'b0;
        line_start = 1'b0;
        end_phase("in reset");

        // Release away from the rising clock edge
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        end_phase("after release, idle");

        // Load a window that runs past column 63 and scan it
        $display("scan: start 60, width 8");
        cfg_start = 6'd60;
        cfg_width = 7'd8;
        cfg_load = 1'b1;
        @(negedge clk);
        cfg_load = 1'b0;
        line_start = 1'b1;
        @(negedge clk);
        line_start = 1'b0;
        repeat (12) @(negedge clk);
        end_phase("scan");
        $display("scan: %0d columns took the bus", columns_seen);

        // Stop if the scan never ran, so no figure is printed for it. The
        // order and count of the columns are the logic bench's to judge.
        if (columns_seen == 0)
            $fatal(1, "no column took the bus after release");

        $display("%0d samples of 130 output bits", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
