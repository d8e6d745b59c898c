// -----------------------------------------------------------------------------
// routed_sequencer.sv      Parameter shell around the routed netlist
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The routed netlist has no parameters, so this shell takes the bench's and
// stops on any value other than the synthesised one. The netlist's module is
// renamed sequencer_routed in its run-time copy.
module sequencer #(
    parameter int FORCE_CLOCKS = 500,
    parameter int WAIT_CLOCKS  = 100,
    parameter int LIMIT_CLOCKS = 1000
) (
    input  logic clk,
    input  logic reset_n,
    input  logic tm_en,
    input  logic tm_cmp,
    output logic tm_discharge,
    output logic tm_force,
    output logic hold_off,
    output logic cmp_pin,
    output logic pass,
    output logic done
);

    initial begin
        if (FORCE_CLOCKS != 500 || WAIT_CLOCKS != 100 || LIMIT_CLOCKS != 1000)
            $fatal(1, "routed sequencer was built with 500, 100 and 1000 clocks");
    end

    sequencer_routed routed (
        .clk         (clk),
        .reset_n     (reset_n),
        .tm_en       (tm_en),
        .tm_cmp      (tm_cmp),
        .tm_discharge(tm_discharge),
        .tm_force    (tm_force),
        .hold_off    (hold_off),
        .cmp_pin     (cmp_pin),
        .pass        (pass),
        .done        (done)
    );

endmodule
