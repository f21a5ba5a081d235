// ============================================================================
// lna_wake_tb.sv  --  self-checking sequencer testbench and reset test
// ============================================================================

`timescale 1ns/1ps

module lna_wake_tb;
    localparam int    S = 8, R = 4;
    localparam real   HALF = 15.625;          // 32 MHz

    logic clk = 0, clk_en = 0, rst_n = 1, pd_req = 0;
    logic pd, fs, ready;
    logic [2:0] outs;      // $isunknown({a,b,c}) is wrong in Icarus 13: test a vector
    assign outs = {pd, fs, ready};
    int   passed = 0, failed = 0, unknown = 0;
    bit   was_reset = 0;

    lna_wake #(.SETTLE_CYCLES(S), .READY_CYCLES(R)) dut (.*);

    initial forever begin #HALF; if (clk_en) clk = ~clk; end

    // no X or Z once reset has acted
    always @(outs) if (was_reset && $isunknown(outs)) unknown++;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin failed++; $display("FAIL at %0.3f ns: %s (pd=%b fs=%b ready=%b)",
                                      $realtime, what, pd, fs, ready); end
    endtask

    task automatic asserted(input string what);
        check(outs === 3'b110, what);
    endtask

    task automatic stop_clock; @(negedge clk); clk_en = 0; endtask

    // release just after an edge, count edges to each change
    task automatic release_and_count(input bit by_rst, input string what);
        int e_pd = -1, e_fs = -1, e_rdy = -1;
        @(posedge clk); #1;
        if (by_rst) rst_n = 1; else pd_req = 0;
        for (int e = 1; e <= S + R + 8; e++) begin
            @(posedge clk); #1;
            if (e_pd  < 0 && pd === 1'b0)    e_pd  = e;
            if (e_fs  < 0 && fs === 1'b0)    e_fs  = e;
            if (e_rdy < 0 && ready === 1'b1) e_rdy = e;
        end
        check(e_pd == 2,            {what, ": pd falls on the 2nd edge"});
        check(e_fs - e_pd == S,     {what, ": fs high SETTLE_CYCLES after pd"});
        check(e_rdy - e_fs == R,    {what, ": ready READY_CYCLES after fs"});
        check(outs === 3'b001, {what, ": settled state"});
    endtask

    initial begin
        // reset with the clock stopped
        #2 rst_n = 0;
        #0.1 asserted("rst_n low, clock stopped");
        check(!$isunknown(outs), "outputs known after reset");
        was_reset = 1;
        #200 asserted("rst_n low held, clock stopped");
        clk_en = 1;
        repeat (3) @(posedge clk);
        #1 asserted("rst_n low, clock running");
        release_and_count(1, "rst_n release");

        // request with the clock stopped
        stop_clock();
        #3 pd_req = 1;
        #0.1 asserted("pd_req high, clock stopped");
        #300 asserted("pd_req held, clock stopped");
        clk_en = 1;
        release_and_count(0, "pd_req release");

        // requests mid-cycle and during settling
        @(posedge clk); #7 pd_req = 1;
        #0.1 asserted("pd_req mid-cycle");
        release_and_count(0, "pd_req re-release");
        repeat (4) @(posedge clk); #5 pd_req = 1;
        #0.1 asserted("pd_req during settling");
        #0.1 pd_req = 0;
        repeat (S + R + 4) @(posedge clk); #1
        check(outs === 3'b001, "short pulse: full sequence again");

        // rst_n mid-cycle
        @(posedge clk); #11 rst_n = 0;
        #0.1 asserted("rst_n low mid-cycle");
        release_and_count(1, "rst_n re-release");

        check(unknown == 0, "no X/Z output after reset");
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
