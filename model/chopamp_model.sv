// Real-number model of the chopper amplifier, with parameters from block runs at one corner.
`timescale 1ns / 1ps

module chopamp_model #(
    parameter real GAIN = 0.0,              // closed-loop, V/V
    parameter real BANDWIDTH_HZ = 0.0,      // closed-loop -3 dB
    parameter real OFFSET_V = 0.0,          // input-referred residual offset
    parameter real K_W = 0.0,               // white input noise, V/rtHz
    parameter real K_F = 0.0,               // 1/f input noise, V (density K_F^2/f)
    parameter real STEP_S = 1.0e-6,         // update interval
    parameter real FLICKER_LOW_HZ = 1.0e-3, // lowest 1/f pole
    parameter int SEED = 1
) (
    input  logic en,
    input  logic rst,
    input  real  vin,   // differential input, V
    output real  vout   // differential output, V
);

    // The 1/f noise is a bank of first-order processes, three poles a decade from
    // FLICKER_LOW_HZ to the Nyquist frequency. Each carries a variance of K_F^2 ln(r),
    // so that their sum has the density K_F^2/f between the end poles.
    localparam real PI = 3.141592653589793;
    localparam real POLE_RATIO = 2.154434690031884;  // 10^(1/3)
    localparam real NYQUIST_HZ = 0.5 / STEP_S;
    localparam int POLES = $rtoi($ln(NYQUIST_HZ / FLICKER_LOW_HZ) / $ln(POLE_RATIO)) + 1;
    localparam real STEP_NS = STEP_S * 1.0e9;

    real white_sigma;        // per step, for the one-sided density K_W^2 up to Nyquist
    real pole_sigma;
    real pole_decay [0:POLES-1];
    real pole_drive [0:POLES-1];
    real flicker [0:POLES-1];
    real settle;             // share of the remaining error removed each step
    real noise;
    real target;
    integer seed;

    function automatic real gaussian();
        gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // COEFFICIENTS AND STATIONARY START
    initial begin
        seed = SEED;
        white_sigma = K_W * $sqrt(0.5 / STEP_S);
        pole_sigma = K_F * $sqrt($ln(POLE_RATIO));
        settle = 1.0 - $exp(-2.0 * PI * BANDWIDTH_HZ * STEP_S);
        for (int k = 0; k < POLES; k++) begin
            pole_decay[k] = $exp(-2.0 * PI * FLICKER_LOW_HZ * (POLE_RATIO ** k) * STEP_S);
            pole_drive[k] = pole_sigma * $sqrt(1.0 - pole_decay[k] ** 2);
            flicker[k] = pole_sigma * gaussian();
        end
        vout = 0.0;
    end

    // ONE STEP: NOISE, GAIN, BANDWIDTH, RESET
    // Noise runs while powered down too, so the record does not depend on en.
    initial forever begin
        #(STEP_NS);
        noise = white_sigma * gaussian();
        for (int k = 0; k < POLES; k++) begin
            flicker[k] = pole_decay[k] * flicker[k] + pole_drive[k] * gaussian();
            noise += flicker[k];
        end

        target = GAIN * (vin + OFFSET_V + noise);
        if (!en || rst)
            vout = 0.0;
        else
            vout = vout + settle * (target - vout);
    end

endmodule
