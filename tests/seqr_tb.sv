// Sequencer testbench

`timescale 1ns / 1ps

module seqr_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [5:0]  cfg_start = 6'd0;
    logic [6:0]  cfg_width = 7'd1;
    logic        cfg_load = 1'b0;
    logic        line_start = 1'b0;
    logic [63:0] out_sel;
    logic [63:0] pre_sel;
    logic        line_done;
    logic        clipped;

    seqr dut (.*);

    // 10 MHz clock, one cycle per half column clock
    always #50 clk = ~clk;

    int passed = 0;
    int failed = 0;
    int errors = 0;
    logic [63:0] last_out;
    logic [63:0] last_pre;
    logic [63:0] last_pre_rise;

    function automatic int ones(input logic [63:0] value);
        int count = 0;
        for (int i = 0; i < 64; i++)
            count += value[i];
        return count;
    endfunction

    // Copy the outputs into one vector first, because Icarus misreads
    // $isunknown of a concatenation inside an automatic task.
    function automatic logic outputs_unknown();
        logic [129:0] outputs;
        outputs = {out_sel, pre_sel, line_done, clipped};
        return $isunknown(outputs);
    endfunction

    function automatic logic [63:0] column_bit(input int column);
        return (column >= 0 && column < 64) ? (64'd1 << column) : 64'd0;
    endfunction

    task automatic fail(input string message);
        errors++;
        if (errors <= 20)
            $display("  error at %t: %s", $realtime, message);
    endtask

    task automatic finish_case(input string name, input int errors_before, input int cycles);
        if (errors == errors_before) begin
            passed++;
            $display("%s: pass (%0d cycles checked)", name, cycles);
        end else begin
            failed++;
            $display("%s: FAIL (%0d errors)", name, errors - errors_before);
        end
    endtask

    // Check the rules that hold in every cycle
    task automatic check_rules();
        logic [63:0] pre_rise, out_rise, pre_fall, out_fall;

        if (outputs_unknown())
            fail("unknown output");
        if (ones(out_sel) > 1)
            fail($sformatf("%0d out_sel bits high", ones(out_sel)));
        if (ones(pre_sel) > 2)
            fail($sformatf("%0d pre_sel bits high", ones(pre_sel)));
        if ((out_sel & ~pre_sel) != 64'd0)
            fail("out_sel outside pre_sel");

        pre_rise = pre_sel & ~last_pre;
        out_rise = out_sel & ~last_out;
        pre_fall = last_pre & ~pre_sel;
        out_fall = last_out & ~out_sel;
        if (out_rise != last_pre_rise)
            fail("out_sel did not rise exactly one cycle after its pre_sel");
        if (pre_fall != out_fall)
            fail("pre_sel did not fall with its out_sel");

        last_pre_rise = pre_rise;
        last_pre = pre_sel;
        last_out = out_sel;
    endtask

    // Write the window into the shadow registers
    task automatic load_window(input int start, input int width);
        @(negedge clk);
        cfg_start = start[5:0];
        cfg_width = width[6:0];
        cfg_load = 1'b1;
        @(negedge clk);
        cfg_load = 1'b0;
    endtask

    // Run one scan and compare every cycle with the expected selects.
    // Cycle n counts rising edges after the one that samples line_start.
    // With hold set, line_start stays high for 20 cycles past the scan.
    task automatic run_line(input string name, input int start, input int width,
                            input int poke_cycle = -1, input int poke_start = 0,
                            input int poke_width = 1, input bit hold = 1'b0);
        int loaded_width, scan_width, errors_before, cycles, next_column;
        logic expect_clipped;
        logic [63:0] expect_out, expect_pre;

        loaded_width = (width == 0) ? 1 : (width > 64) ? 64 : width;
        scan_width = (start + loaded_width > 64) ? 64 - start : loaded_width;
        expect_clipped = (start + width > 64);
        errors_before = errors;
        next_column = start;
        if (hold)
            $display("%s: start %0d, width %0d, %0d columns, clipped %0d, line_start held",
                     name, start, width, scan_width, expect_clipped);
        else
            $display("%s: start %0d, width %0d, %0d columns, clipped %0d",
                     name, start, width, scan_width, expect_clipped);

        @(negedge clk);
        line_start = 1'b1;
        last_out = out_sel;
        last_pre = pre_sel;
        last_pre_rise = 64'd0;

        cycles = hold ? scan_width + 24 : scan_width + 4;
        for (int n = 0; n <= cycles; n++) begin
            @(negedge clk);
            line_start = hold;
            cfg_load = 1'b0;
            check_rules();

            expect_out = (n >= 2 && n <= scan_width + 1) ? column_bit(start + n - 2) : 64'd0;
            expect_pre = expect_out | ((n >= 1 && n <= scan_width) ? column_bit(start + n - 1) : 64'd0);
            if (out_sel !== expect_out)
                fail($sformatf("cycle %0d out_sel %h, expected %h", n, out_sel, expect_out));
            if (pre_sel !== expect_pre)
                fail($sformatf("cycle %0d pre_sel %h, expected %h", n, pre_sel, expect_pre));
            if (line_done !== (n == scan_width + 2))
                fail($sformatf("cycle %0d line_done %b", n, line_done));
            if (n >= 1 && clipped !== expect_clipped)
                fail($sformatf("cycle %0d clipped %b, expected %b", n, clipped, expect_clipped));

            // Follow the columns in the order they take the bus
            if (out_sel != 64'd0) begin
                if (out_sel !== column_bit(next_column))
                    fail($sformatf("cycle %0d bus went to %h, expected column %0d",
                                   n, out_sel, next_column));
                next_column++;
            end

            // Request a new line and a new window in the middle of the scan
            if (n == poke_cycle) begin
                line_start = 1'b1;
                cfg_start = poke_start[5:0];
                cfg_width = poke_width[6:0];
                cfg_load = 1'b1;
            end
        end
        line_start = 1'b0;
        if (next_column != start + scan_width)
            fail($sformatf("%0d columns visited, expected %0d", next_column - start, scan_width));

        finish_case(name, errors_before, cycles + 1);
    endtask

    // Check the outputs while and after reset. line_start is held high
    // across the release, which is a level and must start nothing.
    task automatic run_reset();
        int errors_before = errors;
        $display("reset: outputs low and known, line_start high across the release");
        line_start = 1'b1;
        #5 rst_n = 1'b0;
        #1;
        if (outputs_unknown())
            fail("unknown output in reset");
        if ({out_sel, pre_sel, line_done, clipped} != '0)
            fail("output high in reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            if (outputs_unknown())
                fail("unknown output after reset");
            if ({out_sel, pre_sel, line_done, clipped} != '0)
                fail("output high after reset with no rise of line_start");
        end
        line_start = 1'b0;
        finish_case("reset", errors_before, 4);
    endtask

    // Reset in the middle of a scan must clear the selects at once
    task automatic run_reset_in_scan();
        int errors_before = errors;
        $display("reset in scan: start 8, width 16");
        load_window(8, 16);
        @(negedge clk);
        line_start = 1'b1;
        @(negedge clk);
        line_start = 1'b0;
        repeat (5) @(negedge clk);
        if (ones(pre_sel) != 2)
            fail("scan not running before the reset");
        #10 rst_n = 1'b0;
        #1;
        if ({out_sel, pre_sel, line_done, clipped} !== '0)
            fail("outputs not cleared by asynchronous reset");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (20) begin
            @(negedge clk);
            if ({out_sel, pre_sel, line_done} !== '0)
                fail("scan went on after reset");
        end
        finish_case("reset in scan", errors_before, 21);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        run_reset();
        run_line("reset window (0, 1)", 0, 1);

        load_window(0, 1);
        run_line("window (0, 1)", 0, 1);
        load_window(0, 64);
        run_line("window (0, 64)", 0, 64);
        load_window(63, 1);
        run_line("window (63, 1)", 63, 1);
        load_window(60, 8);
        run_line("window (60, 8)", 60, 8);
        load_window(3, 2);
        run_line("window (3, 2)", 3, 2);
        load_window(10, 0);
        run_line("width 0 taken as 1", 10, 0);
        load_window(5, 100);
        run_line("width 100 taken as 64", 5, 100);

        // Overrun judged on the width as loaded
        load_window(0, 100);
        run_line("window (0, 100)", 0, 100);
        load_window(0, 65);
        run_line("window (0, 65)", 0, 65);
        load_window(63, 2);
        run_line("window (63, 2)", 63, 2);

        // A held line_start scans once, and the next rise scans again
        load_window(12, 5);
        run_line("line_start held", 12, 5, -1, 0, 1, 1'b1);
        run_line("second rise after one low cycle", 12, 5);

        // A second line_start and a load during the scan
        load_window(20, 4);
        run_line("line_start ignored in scan", 20, 4, 2, 40, 3);
        run_line("window loaded in scan", 40, 3);

        run_reset_in_scan();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sequencer test failed");
        $finish;
    end

endmodule
