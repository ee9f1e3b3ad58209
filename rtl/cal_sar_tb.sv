// Calibration search testbench

`timescale 1ns / 1ps

module cal_sar_tb;

    localparam realtime HALF_PERIOD  = 15258.789;
    localparam int      SYNC_CYCLES  = 2;
    localparam int      WAIT_CYCLES  = 64;
    localparam int      TRIAL_CYCLES = 75;
    localparam int      BITS         = 7;
    localparam int      DONE_EDGE    = SYNC_CYCLES + WAIT_CYCLES + BITS * TRIAL_CYCLES;
    localparam int      AFTER_DONE   = 120;
    localparam int      MAX_REPORTS  = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'bx;
    logic [6:0] code, code_n;
    logic       settle, settle_n, straight, straight_n;
    logic       crossed, crossed_n, cmp_clk, done;

    int         truth = 0;
    int         edges = 0;
    int         failures = 0;
    int         done_edge = -1;
    realtime    done_time = 0.0;
    realtime    last_rise = 0.0;
    realtime    last_reset = 0.0;

    cal_sar dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .code      (code),
        .code_n    (code_n),
        .settle    (settle),
        .settle_n  (settle_n),
        .straight  (straight),
        .straight_n(straight_n),
        .crossed   (crossed),
        .crossed_n (crossed_n),
        .cmp_clk   (cmp_clk),
        .done      (done)
    );

    // run the 32.768 kHz bench clock
    always #(HALF_PERIOD) clk = ~clk;

    // count rising edges since reset release
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) edges <= 0;
        else        edges <= edges + 1;
    end

    always @(posedge clk) last_rise = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    // model a comparator for a part of true code truth
    always @(posedge cmp_clk) begin
        #200 cmp = (code > truth[6:0]);
    end

    always @(negedge cmp_clk) begin
        #100 cmp = 1'bx;
    end

    // record one failure
    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("mismatch: truth %0d edge %0d at %0t: %s", truth, edges, $realtime, what);
    endtask

    // predict the outputs after a number of active edges
    typedef struct packed {
        logic [6:0] code;
        logic       settle;
        logic       straight;
        logic       crossed;
        logic       cmp_clk;
        logic       done;
    } outputs_t;

    function automatic outputs_t expected(input int active, input int target);
        outputs_t value;
        int trial, cycle, kept;
        value.code = 7'd64;
        value.settle = 1'b1;
        value.straight = 1'b0;
        value.crossed = 1'b0;
        value.cmp_clk = 1'b0;
        value.done = 1'b0;
        if (active >= WAIT_CYCLES + BITS * TRIAL_CYCLES) begin
            value.code = target[6:0];
            value.done = 1'b1;
        end else if (active >= WAIT_CYCLES) begin
            trial = (active - WAIT_CYCLES) / TRIAL_CYCLES;
            cycle = (active - WAIT_CYCLES) % TRIAL_CYCLES;
            kept = (target >> (BITS - trial)) << (BITS - trial);
            value.code = 7'(kept | (1 << (BITS - 1 - trial)));
            value.settle = (cycle < 10);
            value.straight = (cycle >= 10 && cycle < 42);
            value.crossed = (cycle >= 42 && cycle < 74);
            value.cmp_clk = (cycle == 74);
        end
        return value;
    endfunction

    // compare every output with the reference
    task automatic check_outputs();
        outputs_t want;
        int active;
        active = (edges > SYNC_CYCLES) ? edges - SYNC_CYCLES : 0;
        want = expected(active, truth);
        if (code !== want.code)
            fail($sformatf("code %0d, expected %0d", code, want.code));
        if (code_n !== ~want.code)
            fail($sformatf("code_n %b, expected %b", code_n, ~want.code));
        if (settle !== want.settle || settle_n !== ~want.settle)
            fail($sformatf("settle %b settle_n %b, expected %b", settle, settle_n, want.settle));
        if (straight !== want.straight || straight_n !== ~want.straight)
            fail($sformatf("straight %b straight_n %b, expected %b", straight, straight_n,
                           want.straight));
        if (crossed !== want.crossed || crossed_n !== ~want.crossed)
            fail($sformatf("crossed %b crossed_n %b, expected %b", crossed, crossed_n,
                           want.crossed));
        if (cmp_clk !== want.cmp_clk)
            fail($sformatf("cmp_clk %b, expected %b", cmp_clk, want.cmp_clk));
        if (done !== want.done)
            fail($sformatf("done %b, expected %b", done, want.done));
        if (done === 1'b1 && done_edge < 0) begin
            done_edge = edges;
            done_time = last_rise;
        end
    endtask

    // check mid-cycle, while rst_n is high
    always @(negedge clk) begin
        if (rst_n === 1'b1) check_outputs();
    end

    // flag output moves away from a rising clock edge or reset
    always @(code or code_n or settle or settle_n or straight or straight_n or
             crossed or crossed_n or cmp_clk or done) begin
        if ($realtime != last_rise && $realtime != last_reset)
            fail("output changed away from a rising clock edge");
        if (done_edge >= 0 && rst_n === 1'b1 && $realtime > done_time)
            fail("output toggled after done");
    end

    // flag gated clock pulses after done and shortened pulses
    always @(posedge dut.gated_clk) begin
        if (done_edge >= 0 && rst_n === 1'b1 && $realtime > done_time)
            fail("gated clock pulsed after done");
    end

    always @(negedge dut.gated_clk) begin
        if (clk !== 1'b0) fail("gated clock fell while clk was high");
    end

    // assert reset between clock edges and check the reset state
    task automatic apply_reset(input realtime offset);
        @(posedge clk);
        #(offset) rst_n = 1'b0;
        #1;
        if (code !== 7'd64 || code_n !== 7'd63 || settle !== 1'b1 || settle_n !== 1'b0 ||
            straight !== 1'b0 || straight_n !== 1'b1 || crossed !== 1'b0 ||
            crossed_n !== 1'b1 || cmp_clk !== 1'b0 || done !== 1'b0)
            fail("outputs not in the reset state while rst_n is low");
        done_edge = -1;
        repeat (3) @(posedge clk);
    endtask

    // release reset between clock edges
    task automatic release_reset(input realtime offset);
        @(negedge clk);
        #(offset) rst_n = 1'b1;
    endtask

    // run one search to done and beyond
    task automatic run_search(input int target, input realtime offset);
        truth = target;
        apply_reset(offset);
        release_reset(offset);
        wait (edges == DONE_EDGE + AFTER_DONE);
        @(negedge clk);
        if (code !== target[6:0])
            fail($sformatf("final code %0d, expected %0d", code, target));
        if (done_edge != DONE_EDGE)
            fail($sformatf("done seen after edge %0d, expected %0d", done_edge, DONE_EDGE));
    endtask

    // reset in the cycle after a chosen edge, then search again
    task automatic run_interrupted(input int target, input int reset_edge);
        truth = target;
        apply_reset(0.3 * HALF_PERIOD);
        release_reset(0.6 * HALF_PERIOD);
        wait (edges == reset_edge - 1);
        run_search(target, 0.45 * HALF_PERIOD);
    endtask

    initial begin
        int reset_edges[6];
        int targets[4];

        $display("cal_sar_tb: %0d-cycle search, done expected after edge %0d", DONE_EDGE - SYNC_CYCLES,
                 DONE_EDGE);

        // search for every true code
        for (int target = 0; target < 128; target++) begin
            run_search(target, (0.1 + 0.1 * (target % 8)) * HALF_PERIOD);
            if (target % 16 == 15)
                $display("progress: true codes 0 to %0d searched, %0d failures", target, failures);
        end

        // reset in each phase, then search again
        reset_edges = '{SYNC_CYCLES + 30,
                        DONE_EDGE - 4 * TRIAL_CYCLES + 5,
                        DONE_EDGE - 3 * TRIAL_CYCLES + 20,
                        DONE_EDGE - 2 * TRIAL_CYCLES + 50,
                        DONE_EDGE - TRIAL_CYCLES - 1,
                        DONE_EDGE + 10};
        targets = '{58, 0, 127, 85};
        foreach (targets[t]) begin
            foreach (reset_edges[r])
                run_interrupted(targets[t], reset_edges[r]);
            $display("progress: resets during a search of true code %0d checked, %0d failures",
                     targets[t], failures);
        end

        // end normally on failures too, so the count is read as the bench's result
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
