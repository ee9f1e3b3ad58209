// Calibration search with its decisions printed

`timescale 1ns / 1ps

module cal_sar_watch (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [6:0] code,
    output logic [6:0] code_n,
    output logic       settle,
    output logic       settle_n,
    output logic       straight,
    output logic       straight_n,
    output logic       crossed,
    output logic       crossed_n,
    output logic       cmp_clk,
    output logic       done
);

    localparam int      BITS      = 7;
    localparam realtime MILESTONE = 10e6;

    int      trial = 0;
    realtime decided_at;
    realtime done_at;
    realtime next_milestone = MILESTONE;

    cal_sar search (.*);

    // print each line at once
    // ngspice's output goes to a log or a pipe, where stdout would hold the
    // lines until the end of the run.
    task automatic show(input string line);
        $display("cal_sar_watch: %s", line);
        $fflush();
    endtask

    // restart the count at reset release
    always @(posedge rst_n) begin
        trial = 0;
        show($sformatf("reset released at %.3f ms, first trial after the 64-cycle wait",
                       $realtime / 1e6));
    end

    // report a decision when its compare pulse ends
    // The code is read 1 ns after the pulse, once the decision's flops have
    // settled. The logic only advances on an input edge, so the line may come up
    // to half a clock period later, stamped with the decision's time.
    always @(negedge cmp_clk) begin
        if (rst_n && trial < BITS) begin
            decided_at = $realtime;
            trial = trial + 1;
            #1 show(decision(trial, decided_at));
        end
    end

    // report done after the last decision's line
    always @(posedge done) begin
        if (rst_n) begin
            done_at = $realtime;
            while (next_milestone <= done_at) next_milestone = next_milestone + MILESTONE;
            #2 show($sformatf("done rose at %.3f ms, code %0d", done_at / 1e6, code));
        end
    end

    // mark the transient's progress after the search
    always @(posedge clk) begin
        if (done === 1'b1 && $realtime >= next_milestone) begin
            show($sformatf("transient at %.0f ms, code %0d held", $realtime / 1e6, code));
            next_milestone = next_milestone + MILESTONE;
        end
    end

    function automatic string decision(input int number, input realtime at);
        int    bit_index = BITS - number;
        string decided = "";
        string verdict = code[bit_index] ? "kept" : "cleared";

        for (int position = BITS - 1; position >= 0; position--) begin
            if (position < bit_index) decided = {decided, "-"};
            else if (code[position])  decided = {decided, "1"};
            else                      decided = {decided, "0"};
        end
        return $sformatf("trial %0d of %0d at %.3f ms: bit %0d %s, code so far %s",
                         number, BITS, at / 1e6, bit_index, verdict, decided);
    endfunction

endmodule
