// 64-column bank model

`timescale 1ns / 1ps

module bank_model (
    input  real         iph [64],
    input  logic        gain_high,
    input  logic        ctia_rst,
    input  logic        shr,
    input  logic        shs,
    input  logic [63:0] pre_sel,
    input  logic [63:0] out_sel,
    input  logic        noise_on,
    input  logic        sample,
    output real         bus_r,
    output real         bus_s,
    output real         sample_r,
    output real         sample_s,
    output real         pair_current,
    output int          early_selects
);
    import model_params::*;

    localparam real NS = 1.0e-9;

    real offset [64];
    int  noise_seed [64];
    real target_r [64];
    real target_s [64];
    real ready_time [64];

    // Place the columns
    for (genvar k = 0; k < 64; k++) begin : column
        channel_model channel (
            .iph(iph[k]),
            .gain_high(gain_high),
            .ctia_rst(ctia_rst),
            .shr(shr),
            .shs(shs),
            .pre(pre_sel[k]),
            .offset(offset[k]),
            .noise_on(noise_on),
            .seed(noise_seed[k]),
            .target_r(target_r[k]),
            .target_s(target_s[k]),
            .ready_time(ready_time[k])
        );
    end

    // Draw each column's offset and noise seed from one seed
    task automatic seed_columns(input int seed);
        int state = seed;
        for (int k = 0; k < 64; k++) begin
            offset[k] = offset_sigma * $dist_normal(state, 0, 1000000) / 1.0e6;
            noise_seed[k] = seed * 64 + k + 1;
        end
    endtask

    // Bus at its last restart, and the goal of the pairs that drive it
    real  start_r = 0.0;
    real  start_s = 0.0;
    real  goal_r = 0.0;
    real  goal_s = 0.0;
    real  drive_time = 0.0;
    logic driven = 1'b0;
    logic [63:0] last_out = '0;

    initial early_selects = 0;

    // Slew at the pair's rate, then settle with its time constant
    function automatic real settle(input real from, input real goal, input real elapsed);
        real step;
        real knee;
        real slewing;
        step = goal - from;
        knee = slew * tau;
        if ($abs(step) <= knee)
            return goal - step * $exp(-elapsed / tau);
        slewing = ($abs(step) - knee) / slew;
        if (elapsed < slewing)
            return from + ((step > 0.0) ? slew : -slew) * elapsed;
        return goal - ((step > 0.0) ? knee : -knee) * $exp(-(elapsed - slewing) / tau);
    endfunction

    function automatic real level(input real start, input real goal, input real now);
        if (!driven || now <= drive_time)
            return start;
        return settle(start, goal, (now - drive_time) * NS);
    endfunction

    // Restart the bus from its present level with the pairs now selected
    task automatic refresh();
        real now;
        real sum_r;
        real sum_s;
        real ready;
        int  drivers;
        int  awake;

        now = $realtime;
        start_r = level(start_r, goal_r, now);
        start_s = level(start_s, goal_s, now);

        drivers = 0;
        awake = 0;
        sum_r = 0.0;
        sum_s = 0.0;
        ready = now;
        for (int k = 0; k < 64; k++) begin
            awake += pre_sel[k];
            if (out_sel[k] && !last_out[k] && (!pre_sel[k] || ready_time[k] > now)) begin
                early_selects++;
                if (early_selects <= 10)
                    $display("model: column %0d selected at %0.1f ns before its pair is awake", k, now);
            end
            // A pair without pre is off and drives nothing
            if (out_sel[k] && pre_sel[k]) begin
                drivers++;
                sum_r += target_r[k];
                sum_s += target_s[k];
                if (ready_time[k] > ready)
                    ready = ready_time[k];
            end
        end
        last_out = out_sel;

        // Two pairs on the bus pull it to the mean of their levels
        driven = (drivers > 0);
        if (driven) begin
            goal_r = sum_r / drivers;
            goal_s = sum_s / drivers;
            drive_time = ready;
        end
        pair_current = awake * i_active + (64 - awake) * i_off;
        bus_r = start_r;
        bus_s = start_s;
    endtask

    // Wait one delta so that every channel has seen the same edge first
    always @(pre_sel or out_sel or shr or shs) begin
        #0;
        refresh();
    end

    // Follow the bus while it is driven
    always begin
        wait (driven);
        while (driven) begin
            #1;
            bus_r = level(start_r, goal_r, $realtime);
            bus_s = level(start_s, goal_s, $realtime);
        end
    end

    // Sample the bus at the next stage's clock edge
    always @(posedge sample) begin
        sample_r = level(start_r, goal_r, $realtime);
        sample_s = level(start_s, goal_s, $realtime);
    end

endmodule
