// Self-checking testbench of the sequencer holding the amplifier model in reset.
`timescale 1ns / 1ps

module sequencer_tb;

    `include "chopamp_params.svh"

    // EXPECTED TIMING
    localparam int RELEASE_EDGE = 2;               // counted clk2x rising edges from en to the release
    localparam int READY_EDGE = RELEASE_EDGE + 10;
    localparam int WINDOW_EDGES = 2;               // one chopper period
    localparam int SETTLED_FIRST = READY_EDGE + 20;
    localparam int SETTLED_LAST = SETTLED_FIRST + 100;
    localparam realtime HALF_PERIOD = 5000.0;      // ns
    localparam realtime EDGE_PERIOD = 2 * HALF_PERIOD;
    localparam realtime TIMEOUT = 20.0e6;          // ns

    // INPUT AND LIMITS
    localparam real INPUT_V = 2.0e-3;
    localparam real SETTLE_TOLERANCE_V = 2.0e-3;
    localparam real GAIN_TOLERANCE = 0.1;          // settled output against the model's own gain

    // CHECKS
    localparam int RELEASE = 0;
    localparam int READY = 1;
    localparam int CLEAR = 2;
    localparam int SETTLE = 3;

    logic en;                                      // unknown until power-up
    logic clk2x = 1'b0;
    logic rst;
    logic rdy;
    real vin = INPUT_V;
    real vout;

    sequencer dut (
        .en(en),
        .clk(clk2x),
        .rst(rst),
        .rdy(rdy)
    );

    chopamp_model #(
        .GAIN(MODEL_GAIN),
        .BANDWIDTH_HZ(MODEL_BANDWIDTH_HZ),
        .OFFSET_V(MODEL_OFFSET_V),
        .K_W(MODEL_K_W),
        .K_F(MODEL_K_F),
        .STEP_S(100.0e-9),
        .SEED(11)
    ) amplifier (
        .en(en),
        .rst(rst),
        .vin(vin),
        .vout(vout)
    );

    always #(HALF_PERIOD) clk2x = ~clk2x;

    // OUTPUT INTEGRAL
    real area = 0.0;                               // V ns, up to area_time
    real area_level = 0.0;
    realtime area_time = 0.0;

    always @(vout) begin
        area += area_level * ($realtime - area_time);
        area_level = vout;
        area_time = $realtime;
    end

    function automatic real area_now();
        return area + area_level * ($realtime - area_time);
    endfunction

    // RUN STATE
    int failures = 0;
    int runs = 0;
    int settle_checks = 0;
    int settle_runs = 0;                           // runs that the stimulus holds long enough
    string scenario = "power-up";
    bit restart = 1'b0;                            // run ends or follows an en pulse shorter than the count
    bit [3:0] reported;                            // one failure per check and run
    int edges = 0;                                 // counted clk2x rising edges since en rose
    realtime last_edge = -1.0;
    realtime edge_time [0:SETTLED_LAST];
    real edge_area [0:SETTLED_LAST];
    real window_v;

    realtime rst_fall = -1.0;
    realtime rst_rise = -1.0;
    realtime rdy_rise = -1.0;
    realtime rdy_fall = -1.0;

    always @(negedge rst) rst_fall = $realtime;
    always @(posedge rst) rst_rise = $realtime;
    always @(posedge rdy) rdy_rise = $realtime;
    always @(negedge rdy) rdy_fall = $realtime;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic string check_name(input int check);
        case (check)
            RELEASE: return restart ? "restart" : "release";
            READY: return restart ? "restart" : "ready";
            CLEAR: return "clear";
            default: return "settle";
        endcase
    endfunction

    task automatic report(input int check, input string detail);
        if (!reported[check]) begin
            reported[check] = 1'b1;
            failures++;
            $display("FAILED %s, %s: %s", check_name(check), scenario, detail);
        end
    endtask

    // CHECKS AT EVERY RISING EDGE
    task automatic check_edge();
        real settled_v;
        real expected_v;

        if (en !== 1'b1) begin
            if (rst !== 1'b1 || rdy !== 1'b0)
                report(CLEAR, $sformatf("rst %b and rdy %b at a clk2x edge with en low", rst, rdy));
            return;
        end

        if (edges < RELEASE_EDGE) begin
            if (rst !== 1'b1)
                report(RELEASE, $sformatf("rst %b at edge %0d, before the release", rst, edges));
        end else if (rst !== 1'b0 || rst_fall != edge_time[RELEASE_EDGE]) begin
            report(RELEASE, $sformatf("rst %b at edge %0d, last fall at %0.3f ns, release due at edge %0d (%0.3f ns)",
                                      rst, edges, rst_fall, RELEASE_EDGE, edge_time[RELEASE_EDGE]));
        end

        if (edges < READY_EDGE) begin
            if (rdy !== 1'b0)
                report(READY, $sformatf("rdy %b at edge %0d, before its count", rdy, edges));
        end else if (rdy !== 1'b1 || rdy_rise != edge_time[READY_EDGE]) begin
            report(READY, $sformatf("rdy %b at edge %0d, last rise at %0.3f ns, due at edge %0d (%0.3f ns)",
                                    rdy, edges, rdy_rise, READY_EDGE, edge_time[READY_EDGE]));
        end

        if (edges == READY_EDGE)
            window_v = (edge_area[READY_EDGE] - edge_area[READY_EDGE - WINDOW_EDGES])
                       / (edge_time[READY_EDGE] - edge_time[READY_EDGE - WINDOW_EDGES]);

        if (edges == SETTLED_LAST) begin
            settle_checks++;
            settled_v = (edge_area[SETTLED_LAST] - edge_area[SETTLED_FIRST])
                        / (edge_time[SETTLED_LAST] - edge_time[SETTLED_FIRST]);
            expected_v = MODEL_GAIN * (INPUT_V + MODEL_OFFSET_V);
            $display("settle, %s: %0.6f V over the period before rdy, %0.6f V settled", scenario, window_v, settled_v);
            if (!(magnitude(window_v - settled_v) <= SETTLE_TOLERANCE_V))
                report(SETTLE, $sformatf("%0.3f mV from the settled output when rdy rose",
                                         1.0e3 * (window_v - settled_v)));
            if (!(magnitude(settled_v - expected_v) <= GAIN_TOLERANCE * magnitude(expected_v)))
                report(SETTLE, $sformatf("settled output %0.6f V, the model gives %0.6f V", settled_v, expected_v));
        end
    endtask

    always @(posedge clk2x) begin
        last_edge = $realtime;
        if (en === 1'b1) begin
            edges++;
            if (edges <= SETTLED_LAST) begin
                edge_time[edges] = $realtime;
                edge_area[edges] = area_now();
            end
        end
        #0.001 check_edge();
    end

    // OUTPUTS MOVE ONLY AT COUNTED EDGES
    always @(rst)
        if (en === 1'b1 && $realtime != last_edge)
            report(RELEASE, $sformatf("rst went %b at %0.3f ns, between clk2x edges", rst, $realtime));

    always @(rdy)
        if (en === 1'b1 && $realtime != last_edge)
            report(READY, $sformatf("rdy went %b at %0.3f ns, between clk2x edges", rdy, $realtime));

    // CLEAR WHEN EN FALLS
    always @(posedge en) begin
        runs++;
        edges = 0;
        reported = '0;
    end

    always @(negedge en) begin
        realtime fall;
        logic rst_before;
        logic rdy_before;

        fall = $realtime;
        rst_before = rst;
        rdy_before = rdy;
        #0.001;
        if (rst !== 1'b1 || rdy !== 1'b0)
            report(CLEAR, $sformatf("rst %b and rdy %b after en fell at %0.3f ns", rst, rdy, fall));
        else if ((rst_before !== 1'b1 && rst_rise != fall) || (rdy_before !== 1'b0 && rdy_fall != fall))
            report(CLEAR, $sformatf("rst rose at %0.3f ns and rdy fell at %0.3f ns, en fell at %0.3f ns",
                                    rst_rise, rdy_fall, fall));
    end

    // STIMULUS
    // A negative offset counts back from the following edge.
    task automatic start_run(input string name, input bit after_short_pulse);
        scenario = name;
        restart = after_short_pulse;
        en = 1'b1;
    endtask

    task automatic raise_en(input realtime offset, input string name, input bit after_short_pulse);
        @(posedge clk2x);
        #(offset >= 0 ? offset : EDGE_PERIOD + offset);
        start_run(name, after_short_pulse);
    endtask

    task automatic drop_en(input int edge_count, input realtime offset);
        repeat (edge_count) @(posedge clk2x);
        #(offset >= 0 ? offset : EDGE_PERIOD + offset);
        en = 1'b0;
    endtask

    task automatic settle_run(input realtime rise_offset, input string name, input bit after_short_pulse,
                              input realtime fall_offset);
        raise_en(rise_offset, name, after_short_pulse);
        settle_runs++;
        drop_en(SETTLED_LAST, fall_offset);
    endtask

    // POWER-UP
    // en steps from unknown to 0 once every process waits, as on a supply ramp, so
    // the sequencer's asynchronous set and clear act from time 0.
    initial #0 en = 1'b0;

    initial begin
        #(3 * EDGE_PERIOD);
        settle_run(-1.0, "en 1 ns before an edge", 1'b0, HALF_PERIOD / 2);
        #(2 * EDGE_PERIOD);
        settle_run(1.0, "en 1 ns after an edge", 1'b0, -1.0);
        #(2 * EDGE_PERIOD);
        settle_run(HALF_PERIOD / 2, "en mid-period", 1'b0, 1.0);
        #(2 * EDGE_PERIOD);
        raise_en(HALF_PERIOD, "en at a falling edge", 1'b0);
        drop_en(READY_EDGE + 2, 3 * HALF_PERIOD / 2);
        #(2 * EDGE_PERIOD);

        raise_en(HALF_PERIOD / 2, "en dropped before the release", 1'b1);
        drop_en(1, HALF_PERIOD / 2);
        #(EDGE_PERIOD);
        settle_run(-1.0, "en raised again 1 ns before an edge", 1'b1, HALF_PERIOD / 2);
        #(2 * EDGE_PERIOD);

        raise_en(1.0, "en dropped inside the ready count", 1'b1);
        drop_en(6, 1.0);
        raise_en(HALF_PERIOD / 2, "en raised again mid-period", 1'b1);
        drop_en(READY_EDGE + 2, -1.0);
        #(2 * EDGE_PERIOD);

        raise_en(-1.0, "en dropped 1 ns before rdy", 1'b1);
        drop_en(READY_EDGE - 1, -1.0);
        settle_run(-1.0, "en raised again across the ready edge", 1'b1, 1.0);
        #(2 * EDGE_PERIOD);

        raise_en(HALF_PERIOD / 2, "en low for 1 ns inside the count", 1'b1);
        drop_en(7, HALF_PERIOD / 2);
        #1.0 start_run("en raised again 1 ns later", 1'b1);
        drop_en(READY_EDGE + 2, HALF_PERIOD / 2);
        #(2 * EDGE_PERIOD);

        if (settle_checks != settle_runs) begin
            failures++;
            $display("FAILED settle: %0d of %0d settle windows were checked", settle_checks, settle_runs);
        end
        $display("runs checked: %0d, settle windows: %0d", runs, settle_checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIMEOUT);
        $display("FAILED stimulus: still running at %0.0f ns", $realtime);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
