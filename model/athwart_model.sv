// ----------------------------------------------------------------------------
// athwart_model.sv  real-number model of the macro
// ----------------------------------------------------------------------------

// The sequencer is the macro's own RTL; athwart_analog stands in for the
// transistors. vin is the differential input in volts, as the source
// drives it through its 50 ohm per side.

`timescale 1ps / 1fs

module athwart_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clks,
    input  logic       pd,
    input  real        vin,
    output logic [7:0] code,
    output logic       valid,
    output logic       chan,
    output logic       pd_ana
);

    logic       slave_a, slave_b, share_a, share_b, reset_a, reset_b;
    logic [7:0] dac_a, dac_b;
    logic       cmpen_a, cmpen_b, cmp_a, cmp_b;
    real        held_a, held_b;

    athwart_seq sequencer (
        .clk, .rst_n, .clks, .pd, .cmp_a, .cmp_b,
        .slave_a, .slave_b, .share_a, .share_b, .reset_a, .reset_b,
        .dac_a, .dac_b, .cmpen_a, .cmpen_b, .pd_ana,
        .code, .valid, .chan
    );

    athwart_analog analog (
        .clk, .clks, .pd_ana,
        .slave_a, .slave_b, .share_a, .share_b, .reset_a, .reset_b,
        .dac_a, .dac_b, .cmpen_a, .cmpen_b, .vin,
        .cmp_a, .cmp_b, .held_a, .held_b
    );

endmodule
