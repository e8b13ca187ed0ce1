// Channel model testbench

`timescale 1ns / 1ps

module model_tb;
    import model_params::*;

    logic [63:0] pre_sel = '0;
    logic [63:0] out_sel = '0;

    `include "bank_harness.svh"
    `include "column_scan.svh"

    localparam int NOISE_READS = 100;

    initial begin
        string path;
        string gain;
        real   photocurrent;
        int    seed;
        real   mean;
        real   spread;
        real   window_sigma;
        real   settled_diff;
        real   reads [$];
        real   awake_per_read;

        // Read the command line
        path = params_path("model");
        if (!$value$plusargs("iph=%f", photocurrent)) begin
            $display("model: ERROR no +iph=AMPS");
            $fatal(1, "model: no photocurrent");
        end
        if (!$value$plusargs("gain=%s", gain))
            gain = "high";
        if (gain != "high" && gain != "low") begin
            $display("model: ERROR +gain=%s is neither high nor low", gain);
            $fatal(1, "model: unknown gain");
        end
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;

        load(path);
        gain_high = (gain == "high");
        foreach (iph[k])
            iph[k] = photocurrent;
        bank.seed_columns(seed);
        $display("model: %g A at %s gain, seed %0d", photocurrent, gain, seed);

        // Read a whole window twice, so that the second read starts from
        // the bus as the window leaves it
        sample_line();
        scan(0, 64);
        awake_sum = 0;
        awake_edges = 0;
        scan(0, 64);
        awake_per_read = real'(awake_sum) / 64.0;
        mean = 0.0;
        foreach (diff[k])
            mean += diff[k] / 64.0;
        spread = 0.0;
        foreach (diff[k])
            spread += (diff[k] - mean) ** 2 / 63.0;
        window_sigma = $sqrt(spread);
        $display("model: window of 64 columns, mean difference %.3f mV, sigma %.3f mV, %.2f pairs awake per half-clock",
                 mean * 1.0e3, window_sigma * 1.0e3, real'(awake_sum) / awake_edges);

        // Read column 0 with its offset set to zero after a dark column 63,
        // so that the bus steps by the whole signal
        bank.offset[0] = 0.0;
        iph[63] = 0.0;
        sample_line();
        scan(63, 1);
        scan(0, 1);
        settled_diff = diff[0];
        $display("model: column 0 without offset reads %.3f mV after a dark column (bus_r %.4f V, bus_s %.4f V)",
                 settled_diff * 1.0e3, sample_r, sample_s);

        // Repeat the read with the sampled noise on
        noise_on = 1'b1;
        repeat (NOISE_READS) begin
            sample_line();
            scan(0, 1);
            reads.push_back(diff[0]);
        end
        noise_on = 1'b0;
        mean = 0.0;
        foreach (reads[i])
            mean += reads[i] / reads.size();
        spread = 0.0;
        foreach (reads[i])
            spread += (reads[i] - mean) ** 2 / (reads.size() - 1);
        $display("model: %0d reads with sampled noise, %.1f uV rms against %.1f uV of the parameter",
                 reads.size(), $sqrt(spread) * 1.0e6, noise * 1.0e6);

        // Report reads that started before the pair had woken
        if (early_selects != 0)
            $display("model: %0d reads began before the pair was awake (wake %.1f ns, half-clock %.1f ns)",
                     early_selects, wake / NS, HALF_CLOCK);

        // Print the figures, and the line and pair activity for its energy
        $display("settled_diff_mv = %.4f", settled_diff * 1.0e3);
        $display("window_fpn_mv = %.4f", window_sigma * 1.0e3);
        $display("awake_half_clocks = %.4f", awake_per_read);
        $display("half_clock_ns = %.4f", HALF_CLOCK);
        $display("line_columns = %0d", LINE_COLUMNS);
        $display("line_banks = %0d", LINE_BANKS);
        $finish(0);
    end

endmodule
