// Holds the amplifier in reset for a counted number of clock edges after en, then flags ready.
`timescale 1ns / 1ps

module sequencer #(
    parameter int RELEASE_EDGES = 2,  // edge that releases rst, counted from en
    parameter int READY_EDGES = 10    // edges from the release to rdy
) (
    input  logic en,
    input  logic clk,
    output logic rst,
    output logic rdy
);

    localparam int TOTAL_EDGES = RELEASE_EDGES + READY_EDGES;
    localparam int COUNT_BITS = $clog2(TOTAL_EDGES + 1);

    // Compares are made on 4-state vectors, so an unknown count gives unknown outputs.
    localparam logic [COUNT_BITS-1:0] RELEASE_AT = COUNT_BITS'(RELEASE_EDGES - 1);
    localparam logic [COUNT_BITS-1:0] READY_AT = COUNT_BITS'(TOTAL_EDGES - 1);

    logic [1:0] sync;
    logic [COUNT_BITS-1:0] count;  // edges after the synchroniser
    logic [COUNT_BITS-1:0] edges;  // edges seen before the current one

    // edges reads sync[0] so that rst can fall at edge 2. rst then acts as a second
    // synchroniser stage beside sync[1], which is safe with a 10 us clock period.
    assign edges = COUNT_BITS'(sync[0]) + COUNT_BITS'(sync[1]) + count;

    // EN SYNCHRONISER AND EDGE COUNT
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync <= '0;
            count <= '0;
        end else begin
            sync <= {sync[0], 1'b1};
            if (sync[1] && !rdy)
                count <= count + 1'b1;
        end
    end

    // OUTPUTS
    // en is asynchronous to clk. At the first edge after it rises every register here
    // but sync[0] loads its own reset value, so a release close to that edge is harmless.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            rst <= 1'b1;
            rdy <= 1'b0;
        end else begin
            rst <= edges < RELEASE_AT;
            rdy <= edges >= READY_AT;
        end
    end

endmodule
