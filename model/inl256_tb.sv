// Model linearity sweep, 256 levels

`timescale 1ns / 1ps

module inl256_tb;
    import model_params::*;

    logic [63:0] pre_sel = '0;
    logic [63:0] out_sel = '0;

    `include "bank_harness.svh"
    `include "column_scan.svh"

    localparam int  LEVELS = 256;
    localparam real FULL_SCALE_HIGH = 0.5 * 50.0e-15 / 30.0e-6;
    localparam real FULL_SCALE_LOW = 5.0 * FULL_SCALE_HIGH;

    string gain_name [2] = '{"high", "low"};

    initial begin
        string gain;
        real   full_scale;
        real   photocurrent;

        load(params_path("inl256"));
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
