// Gain of the amplifier model for a 2 mV peak sine at 1 kHz, written as the transistor bench writes it.
`timescale 1ns / 1ps

module gain_tb;

    `include "chopamp_params.svh"

    localparam real PI = 3.141592653589793;
    localparam real STEP_S = 0.5e-6;
    localparam real STEP_NS = STEP_S * 1.0e9;
    localparam real TONE_HZ = 1.0e3;
    localparam real TONE_PEAK = 2.0e-3;
    localparam real STOP_NS = 1.1e6;

    logic en = 1'b0;
    logic rst = 1'b1;
    real vin = 0.0;
    real vout;
    integer table_file;

    // The noise is left out, as ngspice leaves it out of the transistor transient, so the tone
    // compares the two transfers alone. Its 1/f term would move a one-period tone by about 0.02 dB.
    chopamp_model #(
        .GAIN(MODEL_GAIN),
        .BANDWIDTH_HZ(MODEL_BANDWIDTH_HZ),
        .OFFSET_V(MODEL_OFFSET_V),
        .K_W(0.0),
        .K_F(0.0),
        .STEP_S(STEP_S)
    ) dut (
        .en(en),
        .rst(rst),
        .vin(vin),
        .vout(vout)
    );

    // ENABLE AND RESET
    // Edges sit at the middle of the transistor bench's 2 ns ramps.
    initial begin
        #1001 en = 1'b1;
        #11000 rst = 1'b0;
    end

    // INPUT AND TABLE
    // vin and the table move half a step after each model update, so neither races it.
    initial begin
        table_file = $fopen("model_gain.dat", "w");
        $fdisplay(table_file, "time vd");
        #(STEP_NS / 2);
        while ($realtime < STOP_NS + STEP_NS) begin
            $fdisplay(table_file, "%.9e %.9e", $realtime * 1.0e-9, vout);
            vin = TONE_PEAK * $sin(2.0 * PI * TONE_HZ * ($realtime + STEP_NS / 2) * 1.0e-9);
            #(STEP_NS);
        end
        $fclose(table_file);
        $finish;
    end

endmodule
