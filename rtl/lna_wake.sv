// ============================================================================
// lna_wake.sv  --  wake-up sequencer for kerf-lna power-down
// ============================================================================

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

    // Every flop is set or cleared at once by the request, so pd asserts
    // with the clock stopped. Nothing from clk reaches an output through logic.
    logic req_n;
    assign req_n = rst_n & ~pd_req;

    // release synchroniser
    logic [1:0] sync;
    always_ff @(posedge clk or negedge req_n) begin
        if (!req_n) sync <= 2'b11;
        else        sync <= {sync[0], 1'b0};
    end
    assign pd = sync[1];

    // settle and ready counter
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
