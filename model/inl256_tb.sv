// Model linearity sweep, 256 levels

`timescale 1ns / 1ps

module inl256_tb;
    import model_params::*;

    localparam real NS = 1.0e-9;
    localparam real HALF_CLOCK = 1.0 / (2.0 * COLUMN_CLOCK) / NS;
    localparam int  LEVELS = 256;
    localparam real FULL_SCALE_HIGH = 0.5 * 50.0e-15 / 30.0e-6;
    localparam real FULL_SCALE_LOW = 5.0 * FULL_SCALE_HIGH;

    logic        clk = 1'b0;
    logic        gain_high = 1'b1;
    logic        ctia_rst = 1'b1;
    logic        shr = 1'b1;
    logic        shs = 1'b0;
    logic [63:0] pre_sel = '0;
    logic [63:0] out_sel = '0;
    real         iph [64];
    real         bus_r;
    real         bus_s;
    real         sample_r;
    real         sample_s;
    real         pair_current;
    int          early_selects;

    real   diff [64];
    real   settled [64];
    string gain_name [2] = '{"high", "low"};

    bank_model bank (
        .iph(iph),
        .gain_high(gain_high),
        .ctia_rst(ctia_rst),
        .shr(shr),
        .shs(shs),
        .pre_sel(pre_sel),
        .out_sel(out_sel),
        .noise_on(1'b0),
        .sample(clk),
        .bus_r(bus_r),
        .bus_s(bus_s),
        .sample_r(sample_r),
        .sample_s(sample_s),
        .pair_current(pair_current),
        .early_selects(early_selects)
    );

    always #(HALF_CLOCK / 2.0) clk = ~clk;

    function automatic logic [63:0] column_bit(input int column);
        return (column >= 0 && column < 64) ? (64'd1 << column) : 64'd0;
    endfunction

    // Sample one line with the timing of the model testbench
    task automatic sample_line();
        real signal_window;
        signal_window = (tint > 16.0e-6) ? 8.0e-6 : tint / 2.0;
        ctia_rst = 1'b1;
        shr = 1'b1;
        shs = 1'b0;
        #2000.0 ctia_rst = 1'b0;
        #3000.0 shr = 1'b0;
        #((tint - signal_window) / NS) shs = 1'b1;
        #(signal_window / NS) shs = 1'b0;
    endtask

    // Scan columns and keep both the bus sample and the settled level
    task automatic scan(input int first, input int count);
        @(posedge clk);
        pre_sel <= column_bit(first);
        for (int i = 0; i <= count; i++) begin
            @(posedge clk);
            out_sel <= (i < count) ? column_bit(first + i) : 64'd0;
            pre_sel <= (i < count) ? (column_bit(first + i) | ((i + 1 < count) ? column_bit(first + i + 1) : 64'd0)) : 64'd0;
            #1;
            if (i > 0)
                diff[first + i - 1] = sample_s - sample_r;
            if (i < count)
                settled[first + i] = bank.target_s[first + i] - bank.target_r[first + i];
        end
    endtask

    initial begin
        string path;
        string gain;
        real   full_scale;
        real   photocurrent;

        if (!$value$plusargs("params=%s", path)) begin
            $display("inl256: ERROR no +params=FILE");
            $fatal(1, "inl256: no parameter file");
        end
        load(path);
        bank.seed_columns(1);

        // Read column 0 after a dark column 63, so that the bus steps by the
        // whole signal at every level. Column 0 has no offset, as in the
        // model's settled figure.
        bank.offset[0] = 0.0;
        foreach (gain_name[g]) begin
            gain = gain_name[g];
            gain_high = (gain == "high");
            full_scale = gain_high ? FULL_SCALE_HIGH : FULL_SCALE_LOW;
            $display("inl256: %s gain, %0d levels from dark to %g A", gain, LEVELS, full_scale);
            for (int level = 0; level < LEVELS; level++) begin
                photocurrent = full_scale * level / (LEVELS - 1);
                foreach (iph[k])
                    iph[k] = photocurrent;
                iph[63] = 0.0;
                sample_line();
                scan(63, 1);
                scan(0, 1);
                $display("level %s %0d %.8e %.9f %.9f", gain, level, photocurrent, diff[0], settled[0]);
                if (level % 64 == 63)
                    $display("inl256: %s gain, level %0d reads %.3f mV", gain, level, diff[0] * 1.0e3);
            end
        end

        if (early_selects != 0)
            $display("inl256: ERROR %0d reads began before the pair was awake", early_selects);
        $display("early_selects = %0d", early_selects);
        $finish(0);
    end

endmodule
