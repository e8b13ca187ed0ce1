// Bank model harness

localparam real NS = 1.0e-9;
localparam real HALF_CLOCK = 1.0 / (2.0 * COLUMN_CLOCK) / NS;

logic        clk = 1'b0;
logic        gain_high = 1'b1;
logic        ctia_rst = 1'b1;
logic        shr = 1'b1;
logic        shs = 1'b0;
logic        noise_on = 1'b0;
real         iph [64];
real         bus_r;
real         bus_s;
real         sample_r;
real         sample_s;
real         pair_current;
int          early_selects;

// Declare pre_sel and out_sel before the include, because the sequencer
// drives them in some testbenches and the testbench itself in others.
bank_model bank (
    .iph(iph),
    .gain_high(gain_high),
    .ctia_rst(ctia_rst),
    .shr(shr),
    .shs(shs),
    .pre_sel(pre_sel),
    .out_sel(out_sel),
    .noise_on(noise_on),
    .sample(clk),
    .bus_r(bus_r),
    .bus_s(bus_s),
    .sample_r(sample_r),
    .sample_s(sample_s),
    .pair_current(pair_current),
    .early_selects(early_selects)
);

// Sequencer clock, one cycle per half column clock
always #(HALF_CLOCK / 2.0) clk = ~clk;

// Select bit of a line column on the bank that stands in for its own bank
function automatic logic [63:0] column_bit(input int column);
    return (column >= 0 && column < LINE_COLUMNS) ? (64'd1 << (column % BANK_COLUMNS)) : 64'd0;
endfunction

function automatic int ones(input logic [63:0] value);
    int count = 0;
    for (int i = 0; i < 64; i++)
        count += value[i];
    return count;
endfunction

// Sample one row as the transistor reference times it, and return as the
// first column wakes
task automatic sample_line();
    ctia_rst = 1'b1;
    shr = 1'b1;
    shs = 1'b0;
    #(t_release / NS) ctia_rst = 1'b0;
    #((t_clamp - t_release) / NS) shr = 1'b0;
    #((tint - t_window) / NS) shs = 1'b1;
    #(t_window / NS) shs = 1'b0;
    #((t_scan - t_clamp - tint) / NS - HALF_CLOCK);
endtask

// Path of the parameter file, given as +params=FILE
function automatic string params_path(input string prefix);
    string path;
    if (!$value$plusargs("params=%s", path)) begin
        $display("%s: ERROR no +params=FILE", prefix);
        $fatal(1, "%s: no parameter file", prefix);
    end
    return path;
endfunction
