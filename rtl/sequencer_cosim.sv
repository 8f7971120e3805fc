// Wraps the sequencer for d_cosim in ngspice, with one input and one output vector.
`timescale 1ns / 1ps

// d_cosim fills a vector from its most significant bit, so the instance
// lists the nodes as [en clk] and [rst rdy].
module sequencer_cosim (
    input  logic [1:0] from_spice,  // {en, clk}
    output logic [1:0] to_spice     // {rst, rdy}
);

    logic [1:0] start_step;
    logic en;
    logic clk;

    // The shim sets the inputs before any process waits, so an en that starts low
    // gives no negedge. Hold en high for 1 ns, then low for 1 ns, so the flip-flops
    // are cleared at start whatever the pin does.
    initial begin
        start_step = 2'd0;
        #1 start_step = 2'd1;
        #1 start_step = 2'd2;
    end

    // An adc_bridge sends an unknown level between its thresholds, and 0-x-1 would
    // count as two rising edges. Read anything but a clean 1 as 0.
    assign en = (start_step == 2'd0) ? 1'b1 :
                (start_step == 2'd1) ? 1'b0 : (from_spice[1] === 1'b1);
    assign clk = (from_spice[0] === 1'b1);

    sequencer core (
        .en(en),
        .clk(clk),
        .rst(to_spice[1]),
        .rdy(to_spice[0])
    );

endmodule
