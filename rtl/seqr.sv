// Column time-selection sequencer

`timescale 1ns / 1ps

module seqr (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  cfg_start,
    input  logic [6:0]  cfg_width,
    input  logic        cfg_load,
    input  logic        line_start,
    output logic [63:0] out_sel,
    output logic [63:0] pre_sel,
    output logic        line_done,
    output logic        clipped
);

    // Shadow window
    logic [5:0] shadow_start;
    logic [6:0] shadow_width;
    logic       shadow_clipped;

    // Scan state
    logic       armed;
    logic       busy;
    logic [5:0] first_column;
    logic [6:0] columns_left;
    logic       window_clipped;
    logic       line_start_last;
    logic       line_rise;

    assign line_rise = line_start && !line_start_last;

    // Gate the clock. It runs while a scan is armed or running, for the
    // edge that clears line_done, for a load, and for any change of
    // line_start. A fall must clock line_start_last too, or the register
    // still holds the last high level and the next rise is lost.
    logic clock_enable;
    logic gated_clk;
    assign clock_enable = armed || busy || line_done || cfg_load || (line_start != line_start_last);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (clock_enable),
        .GCLK (gated_clk)
    );

    // Width 0 is taken as 1 and widths above 64 as 64, so a load never
    // leaves an empty or overlong window in the shadow registers.
    function automatic logic [6:0] clamp_width(input logic [6:0] width);
        if (width == 7'd0)
            clamp_width = 7'd1;
        else if (width > 7'd64)
            clamp_width = 7'd64;
        else
            clamp_width = width;
    endfunction

    // Columns that fit between the start and column 63
    logic [6:0] room;
    logic [6:0] scan_width;
    assign room       = 7'd64 - {1'b0, shadow_start};
    assign scan_width = (shadow_width > room) ? room : shadow_width;

    // Next selects
    logic [63:0] next_out;
    logic [63:0] next_wake;
    assign next_out  = pre_sel & ~out_sel;
    assign next_wake = (columns_left != 7'd0) ? (next_out << 1) : 64'd0;

    // Load the shadow window. The overrun is judged on the width as given,
    // before the clamp, so a width of 100 from column 0 is reported clipped.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            shadow_start   <= 6'd0;
            shadow_width   <= 7'd1;
            shadow_clipped <= 1'b0;
        end else if (cfg_load) begin
            shadow_start   <= cfg_start;
            shadow_width   <= clamp_width(cfg_width);
            shadow_clipped <= ({2'b0, cfg_start} + {1'b0, cfg_width}) > 8'd64;
        end
    end

    // Keep line_start for edge detection. It resets high, so a level already
    // high when reset is released starts no scan until it falls and rises.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            line_start_last <= 1'b1;
        else
            line_start_last <= line_start;
    end

    // Step the scan. The edge that samples the rise of line_start arms the
    // scan, the next edge raises pre_sel of the first column and the one
    // after that its out_sel. A rise while a scan is armed or running is
    // ignored, and a level held high starts nothing more.
    // line_done is high for the cycle after the last out_sel, and clipped
    // holds from the first pre_sel of a scan until the next scan starts.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            armed          <= 1'b0;
            busy           <= 1'b0;
            first_column   <= 6'd0;
            columns_left   <= 7'd0;
            window_clipped <= 1'b0;
            out_sel        <= 64'd0;
            pre_sel        <= 64'd0;
            line_done      <= 1'b0;
            clipped        <= 1'b0;
        end else begin
            line_done <= 1'b0;

            if (line_rise && !armed && !busy) begin
                // Take the window that the shadow registers hold now
                armed          <= 1'b1;
                first_column   <= shadow_start;
                columns_left   <= scan_width;
                window_clipped <= shadow_clipped;
            end else if (armed) begin
                // Wake the first column
                armed        <= 1'b0;
                busy         <= 1'b1;
                pre_sel      <= 64'd1 << first_column;
                columns_left <= columns_left - 7'd1;
                clipped      <= window_clipped;
            end else if (busy) begin
                // Hand the bus to the waking column and wake the next one
                out_sel <= next_out;
                pre_sel <= next_out | next_wake;
                if (columns_left != 7'd0)
                    columns_left <= columns_left - 7'd1;
                if (next_out == 64'd0) begin
                    busy      <= 1'b0;
                    line_done <= 1'b1;
                end
            end
        end
    end

endmodule
