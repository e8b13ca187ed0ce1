// Sequencer wrapper for ngspice d_cosim

`timescale 1ns / 1ps

// The Icarus shim of d_cosim moves each port as one 32-bit word, so the
// 130 outputs are split into ports of 32 bits or less. Icarus keeps the
// declared port order, and the first bit of each port is its MSB.
module seqr_cosim (
    input  logic [16:0] controls,
    output logic [31:0] out_sel_high,
    output logic [31:0] out_sel_low,
    output logic [31:0] pre_sel_high,
    output logic [31:0] pre_sel_low,
    output logic [1:0]  status
);

    logic [63:0] out_sel;
    logic [63:0] pre_sel;
    logic        line_done;
    logic        clipped;

    seqr sequencer (
        .clk        (controls[16]),
        .rst_n      (controls[15]),
        .line_start (controls[14]),
        .cfg_load   (controls[13]),
        .cfg_start  (controls[12:7]),
        .cfg_width  (controls[6:0]),
        .out_sel    (out_sel),
        .pre_sel    (pre_sel),
        .line_done  (line_done),
        .clipped    (clipped)
    );

    assign out_sel_high = out_sel[63:32];
    assign out_sel_low  = out_sel[31:0];
    assign pre_sel_high = pre_sel[63:32];
    assign pre_sel_low  = pre_sel[31:0];
    assign status       = {line_done, clipped};

endmodule
