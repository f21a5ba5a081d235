// lna_wake -- wake-up sequencer for the kerf-lna power-down control.
//
// Power-down request: pd_req high OR rst_n low.
//   request rises : pd = 1, fs = 1, ready = 0 at once, no clock needed
//                   (every flop is set/reset asynchronously by req_n).
//   request falls : pd falls on the 2nd clk rising edge (two-flop
//                   synchroniser), fs falls SETTLE_CYCLES edges after pd,
//                   ready rises READY_CYCLES edges after fs.
// Every output is a flop output. The only path into the asynchronous pins
// is req_n = rst_n & ~pd_req; clk reaches no output through logic.
// SETTLE_CYCLES below 1 is taken as 1 (fs can fall at the earliest one
// edge after pd, as pd itself is a flop); READY_CYCLES may be 0.
// Clock in use: 32 MHz.

`timescale 1ns/1ps

module lna_wake #(
    parameter int SETTLE_CYCLES = 8,
    parameter int READY_CYCLES  = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd_req,
    output logic pd,
    output logic fs,
    output logic ready
);

    localparam int S  = (SETTLE_CYCLES < 1) ? 1 : SETTLE_CYCLES;
    localparam int R  = (READY_CYCLES < 0) ? 0 : READY_CYCLES;
    localparam int CW = (S + R < 2) ? 1 : $clog2(S + R);

    // Active-low asynchronous power-down request.
    logic req_n;
    assign req_n = rst_n & ~pd_req;

    // Two-flop release synchroniser: set at once, cleared by 2 clk edges.
    logic [1:0] sync;
    always_ff @(posedge clk or negedge req_n) begin
        if (!req_n) sync <= 2'b11;
        else        sync <= {sync[0], 1'b0};
    end
    assign pd = sync[1];

    // Cycles counted since pd fell: before edge j after pd's edge it holds j-1.
    logic [CW-1:0] cnt;
    always_ff @(posedge clk or negedge req_n) begin
        if (!req_n) begin
            cnt   <= '0;
            fs    <= 1'b1;
            ready <= 1'b0;
        end else if (!sync[1] && !ready) begin
            cnt <= cnt + 1'b1;
            if (cnt == CW'(S - 1))     fs    <= 1'b0;
            if (cnt == CW'(S + R - 1)) ready <= 1'b1;
        end
    end

endmodule
