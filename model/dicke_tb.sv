// Dicke-mode record of the amplifier model with a shorted input, referred to the input.
`timescale 1ns / 1ps

module dicke_tb;

    `include "chopamp_params.svh"

    parameter int PERIODS = 400;
    parameter int SEED = 1;
    parameter int PLOTTED_PERIODS = 5;         // periods written to dicke_record.dat

    localparam real STEP_S = 1.0e-3;
    localparam real TAU_S = 10.0e-3;           // integration time
    localparam real CALIBRATION_S = 1.0;       // calibration period
    localparam int STEPS = $rtoi(TAU_S / STEP_S + 0.5);
    localparam int WINDOWS = $rtoi(CALIBRATION_S / TAU_S + 0.5);
    localparam real STEP_NS = STEP_S * 1.0e9;

    real vin = 0.0;
    real vout;
    real window_sum;
    real average;
    real reference;
    real period_sum;
    real period_ms;
    real total;
    real total_sq;
    real mean;
    real spread;
    integer record_file;

    chopamp_model #(
        .GAIN(MODEL_GAIN),
        .BANDWIDTH_HZ(MODEL_BANDWIDTH_HZ),
        .OFFSET_V(MODEL_OFFSET_V),
        .K_W(MODEL_K_W),
        .K_F(MODEL_K_F),
        .STEP_S(STEP_S),
        .SEED(SEED)
    ) dut (
        .en(1'b1),
        .rst(1'b0),
        .vin(vin),
        .vout(vout)
    );

    // RECORD
    // Samples fall half a step after each model update, so they never race it.
    initial begin
        total = 0.0;
        total_sq = 0.0;
        record_file = $fopen("dicke_record.dat", "w");
        $fdisplay(record_file, "time record");
        #(STEP_NS / 2);
        for (int period = 0; period < PERIODS; period++) begin
            period_sum = 0.0;
            for (int window = 0; window < WINDOWS; window++) begin
                window_sum = 0.0;
                for (int step = 0; step < STEPS; step++) begin
                    #(STEP_NS);
                    window_sum += vout;
                end
                average = window_sum / STEPS / MODEL_GAIN;
                if (window == 0)
                    reference = average;
                else begin
                    period_sum += (average - reference) ** 2;
                    if (period < PLOTTED_PERIODS)
                        $fdisplay(record_file, "%.6e %.6e", $realtime * 1.0e-9, average - reference);
                end
            end
            period_ms = period_sum / (WINDOWS - 1);
            total += period_ms;
            total_sq += period_ms ** 2;
        end

        $fclose(record_file);

        // RMS AND ITS STATISTICAL ERROR
        // Periods are taken as independent, and the error of the rms is half that of the mean square.
        mean = total / PERIODS;
        spread = $sqrt((total_sq - PERIODS * mean ** 2) / (PERIODS - 1));
        $display("rms_v = %.6e", $sqrt(mean));
        $display("rms_error_pct = %.3f", 50.0 * spread / mean / $sqrt(PERIODS));
        $finish;
    end

endmodule
