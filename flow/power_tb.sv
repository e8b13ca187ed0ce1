// Sequencer activity for the power report

`timescale 1ns / 1ps

module power_tb;

    localparam real PERIOD = 100.0;
    localparam int  SCAN_CYCLES = 68;
    localparam int  STOPPED_CYCLES = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [5:0]  cfg_start = 6'd0;
    logic [6:0]  cfg_width = 7'd1;
    logic        cfg_load = 1'b0;
    logic        line_start = 1'b0;
    logic [63:0] out_sel;
    logic [63:0] pre_sel;
    logic        line_done;
    logic        clipped;

    seqr dut (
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

    always #(PERIOD / 2.0) clk = ~clk;

    string vcd;
    string window;
    int    next_column = 0;
    int    done_pulses = 0;
    int    errors = 0;

    task automatic fail(input string message);
        errors++;
        if (errors <= 10)
            $display("power_tb: ERROR at %0.1f ns: %s", $realtime, message);
    endtask

    // Follow the columns onto the bus at each falling edge. The outputs
    // are copied into one vector first, because Icarus misreads $isunknown
    // of a concatenation inside an automatic task.
    task automatic follow_scan();
        logic [129:0] outputs;
        outputs = {out_sel, pre_sel, line_done, clipped};
        if ($isunknown(outputs))
            fail("unknown output");
        if (out_sel != 64'd0) begin
            if (out_sel !== (64'd1 << next_column))
                fail($sformatf("out_sel %h, expected column %0d", out_sel, next_column));
            next_column++;
        end
        done_pulses += line_done;
    endtask

    // Dump every net and cell pin of the netlist from this instant on
    task automatic start_dump(input string name);
        if (window == name) begin
            $display("power_tb: %s window from %0.1f ns", name, $realtime);
            $dumpfile(vcd);
            $dumpvars(0, dut);
        end
    endtask

    // End the run at the close of the dumped window
    task automatic end_dump(input string name);
        if (window == name) begin
            $display("power_tb: %s window to %0.1f ns", name, $realtime);
            $dumpflush;
            $finish(0);
        end
    endtask

    initial begin
        if (!$value$plusargs("vcd=%s", vcd) || !$value$plusargs("window=%s", window)
            || (window != "scan" && window != "stopped"))
            $fatal(1, "power_tb: give +vcd=FILE and +window=scan or +window=stopped");

        // Release the reset and load the whole bank as the window
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        cfg_start = 6'd0;
        cfg_width = 7'd64;
        cfg_load = 1'b1;
        @(negedge clk);
        cfg_load = 1'b0;
        repeat (20) @(negedge clk);

        // Scan the bank, from the rise of line_start until its clock stops
        start_dump("scan");
        line_start = 1'b1;
        @(negedge clk);
        line_start = 1'b0;
        follow_scan();
        repeat (SCAN_CYCLES - 1) begin
            @(negedge clk);
            follow_scan();
        end
        if (next_column != 64 || done_pulses != 1 || pre_sel !== 64'd0 || out_sel !== 64'd0)
            fail($sformatf("%0d columns took the bus, line_done high for %0d cycles", next_column, done_pulses));
        $display("power_tb: %0d columns took the bus in %0d cycles", next_column, SCAN_CYCLES);
        if (errors != 0)
            $fatal(1, "power_tb: the scan failed");
        end_dump("scan");

        // Wait with the controls still and the bank's clock stopped
        start_dump("stopped");
        repeat (STOPPED_CYCLES) begin
            @(negedge clk);
            if ({out_sel, pre_sel, line_done} !== '0)
                fail("output high with the clock stopped");
        end
        if (errors != 0)
            $fatal(1, "power_tb: the stopped bank moved");
        $display("power_tb: %0d cycles stopped", STOPPED_CYCLES);
        end_dump("stopped");
    end

endmodule
