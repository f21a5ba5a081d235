// ============================================================================
// lna_wake_shell.sv  --  parameter shell around the routed lna_wake
// ============================================================================

`timescale 1ns/1ps

// The routed netlist is built with the default counts and has no parameters,
// so the testbench's overrides land here and must equal those defaults.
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

    initial if (SETTLE_CYCLES != 8 || READY_CYCLES != 4)
        $fatal(1, "the routed lna_wake holds SETTLE_CYCLES = 8 and READY_CYCLES = 4");

    lna_wake_routed routed (.clk, .rst_n, .pd_req, .pd, .fs, .ready);

endmodule
