// Wraps the sequencer for d_cosim in ngspice, with one input and one output vector.
`timescale 1ns / 1ps

// d_cosim fills a vector from its most significant bit, so the instance
// lists the nodes as [en clk] and [rst rdy].
module sequencer_cosim (
    input  logic [1:0] from_spice,  // {en, clk}
    output logic [1:0] to_spice     // {rst, rdy}
);

    logic powered = 1'b0;
    logic en;
    logic clk;

    // The shim sets the inputs before any process waits, so an en that starts low
    // gives no negedge. en reads unknown until every process at time 0 waits, as on
    // a supply ramp, and its step to 0 then sets rst and clears rdy at time 0.
    initial #0 powered = 1'b1;

    // An adc_bridge sends an unknown level between its thresholds, and 0-x-1 would
    // count as two rising edges. Read anything but a clean 1 as 0.
    assign en = powered ? (from_spice[1] === 1'b1) : 1'bx;
    assign clk = (from_spice[0] === 1'b1);

    sequencer core (
        .en(en),
        .clk(clk),
        .rst(to_spice[1]),
        .rdy(to_spice[0])
    );

endmodule
