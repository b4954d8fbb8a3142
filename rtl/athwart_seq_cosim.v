// ----------------------------------------------------------------------------
// athwart_seq_cosim.v  one-vector wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------

// vlnggen reorders the ports of a module with many, so the co-simulation
// sees the sequencer through one input vector and two output vectors. The
// d_cosim shim builds its bit masks from a 32-bit int, so no vector may be
// wider than 32 bits: the 35 outputs are split into the analog drives and
// the output word.
module athwart_seq_cosim (
    input  wire [5:0]  din,
    output wire [24:0] drive,
    output wire [9:0]  word
);

    wire       slave_a, slave_b, share_a, share_b, reset_a, reset_b;
    wire [7:0] dac_a, dac_b, code;
    wire       cmpen_a, cmpen_b, pd_ana, valid, chan;

    athwart_seq sequencer (
        .clk     (din[5]),
        .rst_n   (din[4]),
        .clks    (din[3]),
        .pd      (din[2]),
        .cmp_a   (din[1]),
        .cmp_b   (din[0]),
        .slave_a (slave_a),
        .slave_b (slave_b),
        .share_a (share_a),
        .share_b (share_b),
        .reset_a (reset_a),
        .reset_b (reset_b),
        .dac_a   (dac_a),
        .dac_b   (dac_b),
        .cmpen_a (cmpen_a),
        .cmpen_b (cmpen_b),
        .pd_ana  (pd_ana),
        .code    (code),
        .valid   (valid),
        .chan    (chan)
    );

    assign drive = {slave_a, slave_b, share_a, share_b, reset_a, reset_b,
                    dac_a, dac_b, cmpen_a, cmpen_b, pd_ana};
    assign word  = {code, valid, chan};

endmodule
