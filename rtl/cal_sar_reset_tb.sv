// Calibration logic reset from power-up

`timescale 1ns / 1ps

module cal_sar_reset_tb;

    localparam realtime HALF_PERIOD = 15258.789;
    localparam int      TRUTH       = 58;
    localparam int      RUN_CYCLES  = 700;
    localparam int      WIDTH       = 22;

    logic rst_n = 1'bx;
    logic clk_free = 1'b0;
    logic clk_held = 1'b1;
    logic checking = 1'b0;
    logic [WIDTH-1:0] seen_free = '0;
    logic [WIDTH-1:0] seen_held = '0;
    logic [WIDTH-1:0] out_free, out_held;
    logic cmp_free = 1'bx;
    logic cmp_held = 1'bx;
    int   unknown_outputs;

    // clock one instance from power-up
    cal_sar free_dut (
        .clk       (clk_free),
        .rst_n     (rst_n),
        .cmp       (cmp_free),
        .code      (out_free[6:0]),
        .code_n    (out_free[13:7]),
        .settle    (out_free[14]),
        .settle_n  (out_free[15]),
        .straight  (out_free[16]),
        .straight_n(out_free[17]),
        .crossed   (out_free[18]),
        .crossed_n (out_free[19]),
        .cmp_clk   (out_free[20]),
        .done      (out_free[21])
    );

    // hold the other clock high until after release
    cal_sar held_dut (
        .clk       (clk_held),
        .rst_n     (rst_n),
        .cmp       (cmp_held),
        .code      (out_held[6:0]),
        .code_n    (out_held[13:7]),
        .settle    (out_held[14]),
        .settle_n  (out_held[15]),
        .straight  (out_held[16]),
        .straight_n(out_held[17]),
        .crossed   (out_held[18]),
        .crossed_n (out_held[19]),
        .cmp_clk   (out_held[20]),
        .done      (out_held[21])
    );

    always #(HALF_PERIOD) clk_free = ~clk_free;

    // model comparators, valid only around the decision
    always @(posedge out_free[20]) #200 cmp_free = (out_free[6:0] > TRUTH);
    always @(negedge out_free[20]) #100 cmp_free = 1'bx;
    always @(posedge out_held[20]) #200 cmp_held = (out_held[6:0] > TRUTH);
    always @(negedge out_held[20]) #100 cmp_held = 1'bx;

    // note every output bit that is ever unknown
    always @(out_free or out_held or clk_free or clk_held or checking) begin
        if (checking) begin
            for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
                if ($isunknown(out_free[bit_index])) seen_free[bit_index] = 1'b1;
                if ($isunknown(out_held[bit_index])) seen_held[bit_index] = 1'b1;
            end
        end
    end

    initial begin
        $display("cal_sar_reset_tb: rst_n unknown from power-up, then low");
        #2000 rst_n = 1'b0;
        #10 checking = 1'b1;
        repeat (4) @(posedge clk_free);
        $display("progress: reset held for 4 cycles, %0d bits unknown so far",
                 $countones(seen_free) + $countones(seen_held));

        @(negedge clk_free);
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        #(HALF_PERIOD * 3) clk_held = 1'b0;
        fork
            forever #(HALF_PERIOD) clk_held = ~clk_held;
        join_none

        repeat (RUN_CYCLES) @(posedge clk_free);
        $display("progress: %0d cycles after release, done %b and %b, codes %0d and %0d",
                 RUN_CYCLES, out_free[21], out_held[21], out_free[6:0], out_held[6:0]);
        unknown_outputs = $countones(seen_free) + $countones(seen_held);
        if (unknown_outputs != 0)
            $display("unknown bits: free %b, held %b", seen_free, seen_held);
        // report a wrong search without stopping, since cal_sar_tb counts every search
        if (out_free[21] !== 1'b1 || out_held[21] !== 1'b1 ||
            out_free[6:0] !== TRUTH || out_held[6:0] !== TRUTH)
            $display("cal_sar_reset_tb: a search did not end on code %0d", TRUTH);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
