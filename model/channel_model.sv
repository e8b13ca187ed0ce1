// Column channel model

`timescale 1ns / 1ps

module channel_model (
    input  real  iph,
    input  logic gain_high,
    input  logic ctia_rst,
    input  logic shr,
    input  logic shs,
    input  logic pre,
    input  real  offset,
    input  logic noise_on,
    input  int   seed,
    output real  target_r,
    output real  target_s,
    output real  ready_time
);
    import model_params::*;

    localparam real NS = 1.0e-9;
    localparam real NEVER = 1.0e30;

    real charge;
    real charge_time;
    real photocurrent;
    real held_r;
    real held_s;
    int  noise_state;

    // CTIA output, held below the supply
    function automatic real ctia_level(input real now);
        real gain;
        real level;
        if (ctia_rst)
            return ctia_reset;
        gain = gain_high ? ctia_gain_high : ctia_gain_low;
        level = ctia_reset + gain * (charge + photocurrent * (now - charge_time) * NS);
        return (level > vdd) ? vdd : level;
    endfunction

    // Column line from the follower and column source
    function automatic real column_level(input real now);
        return sf_reset + sf_gain * (ctia_level(now) - ctia_reset);
    endfunction

    // One draw of the sampled noise, half the differential power per branch
    function automatic real sampled_noise();
        if (!noise_on)
            return 0.0;
        return noise / $sqrt(2.0) * $dist_normal(noise_state, 0, 1000000) / 1.0e6;
    endfunction

    always @(seed)
        noise_state = seed;

    // Integrate the photocurrent
    always @(iph) begin
        charge = charge + photocurrent * ($realtime - charge_time) * NS;
        charge_time = $realtime;
        photocurrent = iph;
    end

    always @(negedge ctia_rst) begin
        charge = 0.0;
        charge_time = $realtime;
    end

    // Keep each sample as its switch opens
    always @(negedge shr)
        held_r = column_level($realtime) + sampled_noise();

    always @(negedge shs)
        held_s = column_level($realtime) + sampled_noise();

    // Add the pedestals and the offset
    always @(held_r or held_s or offset) begin
        target_r = held_r + pedestal_r - offset / 2.0;
        target_s = held_s + pedestal_s + offset / 2.0;
    end

    // Wake the pair
    always @(pre)
        ready_time = (pre === 1'b1) ? $realtime + wake / NS : NEVER;

endmodule
