// Reset test of the sequencer, counting unknown or wrong outputs from power-up through en toggles.
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam realtime HALF_PERIOD = 5000.0;      // ns, clk2x rises every 10 us
    localparam realtime RAMP = 2000.0;             // ns, en unknown while the supply ramps
    localparam realtime TIMEOUT = 5.0e6;           // ns

    // The netlist's flip-flops switch one unit delay (1 ns) after their set or clear,
    // so outputs are judged from 5 ns after power-up and after en falls.
    localparam realtime SETTLE = 5.0;              // ns

    logic clk2x = 1'b0;
    logic en;                                      // unknown until power-up
    logic en_ramp;                                 // unknown until RAMP, then follows en
    logic rst;
    logic rdy;
    logic rst_ramp;
    logic rdy_ramp;

    sequencer powered (
        .en(en),
        .clk(clk2x),
        .rst(rst),
        .rdy(rdy)
    );

    sequencer ramped (
        .en(en_ramp),
        .clk(clk2x),
        .rst(rst_ramp),
        .rdy(rdy_ramp)
    );

    always #(HALF_PERIOD) clk2x = ~clk2x;

    // POWER-UP
    // en steps from unknown to 0 once every process waits, so the asynchronous set
    // and clear act from time 0. The ramped instance sees the same step at RAMP.
    initial #0 en = 1'b0;

    initial begin
        #(RAMP);
        forever begin
            en_ramp = en;
            @(en);
        end
    end

    realtime en_change = 0.0;                      // last change of each en
    realtime ramped_en_change = RAMP;

    always @(en) en_change = $realtime;
    always @(en_ramp) ramped_en_change = $realtime;

    // SAMPLING
    // An instance's outputs count from SETTLE after its en first becomes known, so the
    // ramped one is not counted before RAMP. While an en has been low for SETTLE, its
    // rst must be high and its rdy low.
    int x_outputs = 0;
    int low_errors = 0;
    int samples = 0;
    int ready_samples = 0;
    int rdy_rises = 0;
    int ramped_rdy_rises = 0;

    function automatic int unknown(input logic value);
        return (value !== 1'b0 && value !== 1'b1) ? 1 : 0;
    endfunction

    function automatic int unknown_outputs(input logic enable, input realtime powered_at,
                                           input logic reset, input logic ready);
        if (unknown(enable) || $realtime < powered_at + SETTLE)
            return 0;
        return unknown(reset) + unknown(ready);
    endfunction

    function automatic int wrong_while_low(input logic enable, input realtime change,
                                           input logic reset, input logic ready);
        if (enable !== 1'b0 || $realtime < change + SETTLE)
            return 0;
        return (reset !== 1'b1) + (ready !== 1'b0);
    endfunction

    task automatic sample(input string event_name);
        int found;
        int wrong;

        found = unknown_outputs(en, 0.0, rst, rdy) + unknown_outputs(en_ramp, RAMP, rst_ramp, rdy_ramp);
        wrong = wrong_while_low(en, en_change, rst, rdy)
                + wrong_while_low(en_ramp, ramped_en_change, rst_ramp, rdy_ramp);
        samples++;
        if (rdy === 1'b1)
            ready_samples++;
        if (found > 0)
            $display("unknown at %0.3f ns after %s: rst %b rdy %b, ramped rst %b rdy %b",
                     $realtime, event_name, rst, rdy, rst_ramp, rdy_ramp);
        if (wrong > 0)
            $display("en low at %0.3f ns after %s: en %b rst %b rdy %b, ramped en %b rst %b rdy %b",
                     $realtime, event_name, en, rst, rdy, en_ramp, rst_ramp, rdy_ramp);
        x_outputs += found;
        low_errors += wrong;
    endtask

    initial #(SETTLE) sample("power-up");
    initial #(RAMP + SETTLE) sample("the ramp");
    always @(posedge clk2x) #0.001 sample("a clk2x rise");
    always @(negedge clk2x) #0.001 sample("a clk2x fall");
    always @(en) #0.001 sample("an en toggle");
    // A fork per toggle, so that a pulse shorter than SETTLE still gets both checks.
    always @(en)
        fork
            #(SETTLE) sample("an en toggle");
        join_none
    always @(rst, rdy, rst_ramp, rdy_ramp) #0.001 sample("an output change");

    // READY RISES
    // Only a clean step from 0 to 1 counts, so an rdy that never leaves X has none.
    logic rdy_before;
    logic ramped_rdy_before;

    // An output that settles at time 0 may do so before the watchers below start.
    initial #0.001 begin
        rdy_before = rdy;
        ramped_rdy_before = rdy_ramp;
    end

    always @(rdy) begin
        if (rdy === 1'b1 && rdy_before === 1'b0)
            rdy_rises++;
        rdy_before = rdy;
    end

    always @(rdy_ramp) begin
        if (rdy_ramp === 1'b1 && ramped_rdy_before === 1'b0)
            ramped_rdy_rises++;
        ramped_rdy_before = rdy_ramp;
    end

    // EN TOGGLES
    // A negative offset counts back from the following edge.
    task automatic at_rise(input realtime offset);
        @(posedge clk2x);
        #(offset >= 0 ? offset : 2 * HALF_PERIOD + offset);
    endtask

    task automatic at_fall(input realtime offset);
        @(negedge clk2x);
        #(offset >= 0 ? offset : 2 * HALF_PERIOD + offset);
    endtask

    initial begin
        repeat (3) @(posedge clk2x);

        at_rise(-1.0);
        en = 1'b1;
        repeat (14) @(posedge clk2x);
        #1.0 en = 1'b0;

        at_rise(1.0);
        en = 1'b1;
        repeat (5) @(posedge clk2x);
        at_fall(-1.0);
        en = 1'b0;

        at_rise(0.0);
        en = 1'b1;
        repeat (12) @(posedge clk2x);
        en = 1'b0;

        at_fall(-1.0);
        en = 1'b1;
        at_fall(1.0);
        en = 1'b0;

        repeat (4) begin
            at_rise(-0.5);
            en = 1'b1;
            #1.0 en = 1'b0;
        end

        at_fall(0.0);
        en = 1'b1;
        repeat (12) @(posedge clk2x);
        #0.002 en = 1'b0;
        #0.001 en = 1'b1;

        repeat (20) begin
            #3000.0 en = ~en;
        end

        en = 1'b1;
        repeat (16) @(posedge clk2x);
        #1.0 en = 1'b0;
        repeat (2) @(posedge clk2x);

        // An rdy that never rises counts as one more.
        $display("samples: %0d, with rdy high: %0d, rdy rises: %0d, ramped rdy rises: %0d",
                 samples, ready_samples, rdy_rises, ramped_rdy_rises);
        $display("unknown outputs: %0d, wrong outputs with en low: %0d", x_outputs, low_errors);
        if (rdy_rises == 0)
            $display("rdy never rose");
        if (ramped_rdy_rises == 0)
            $display("ramped rdy never rose");
        x_outputs += low_errors + (rdy_rises == 0) + (ramped_rdy_rises == 0);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

    initial begin
        #(TIMEOUT);
        $display("reset test still running at %0.0f ns, no count given", $realtime);
        $finish;
    end

endmodule
