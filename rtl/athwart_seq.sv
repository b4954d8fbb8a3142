// ----------------------------------------------------------------------------
// athwart_seq.sv  frame, SAR and power-down sequencer
// ----------------------------------------------------------------------------

module athwart_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clks,
    input  logic       pd,
    input  logic       cmp_a,
    input  logic       cmp_b,
    output logic       slave_a,
    output logic       slave_b,
    output logic       share_a,
    output logic       share_b,
    output logic       reset_a,
    output logic       reset_b,
    output logic [7:0] dac_a,
    output logic [7:0] dac_b,
    output logic       cmpen_a,
    output logic       cmpen_b,
    output logic       pd_ana,
    output logic [7:0] code,
    output logic       valid,
    output logic       chan
);

    // ------------------------------------------------------------------------
    // Frame alignment
    // ------------------------------------------------------------------------

    // clks falls on a rising clk edge, so it is sampled on the falling one.
    // tick counts channel A's frame; a clks fall seen in tick 0 or 5 keeps it,
    // any other realigns it with channel A taking the instant. The next
    // tick, as a count and one-hot (next_at), and whether the frame is
    // locked, are settled at that falling edge too, so that the rising-edge
    // logic takes them from registers within its half tick.
    logic       clks_now, clks_fell, fell_now;
    logic [3:0] tick, tick_next, following;
    logic [9:0] next_at;
    logic       locked, locked_next;

    assign fell_now  = clks_now & ~clks;
    assign following = fell_now ? ((tick == 4'd5) ? 4'd6 : 4'd1)
                                : ((tick == 4'd9) ? 4'd0 : tick + 4'd1);

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            clks_now    <= 1'b0;
            clks_fell   <= 1'b0;
            tick_next   <= 4'd1;
            next_at     <= 10'b00_0000_0010;
            locked_next <= 1'b0;
        end else begin
            clks_now    <= clks;
            clks_fell   <= fell_now;
            locked_next <= locked | fell_now;
            tick_next   <= following;
            for (int k = 0; k < 10; k++)
                next_at[k] <= (following == 4'(k));
        end

    // ------------------------------------------------------------------------
    // Power-down synchroniser
    // ------------------------------------------------------------------------

    // pd_meta and idle are the two synchroniser stages

    logic pd_meta;
    logic idle, idle_next;

    assign idle_next = pd_meta | ~locked_next;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pd_meta <= 1'b1;
            tick    <= 4'd0;
            locked  <= 1'b0;
            idle    <= 1'b1;
        end else begin
            pd_meta <= pd;
            tick    <= tick_next;
            locked  <= locked_next;
            idle    <= idle_next;
        end

    assign pd_ana = idle;

    // ------------------------------------------------------------------------
    // Sampling instants since wake
    // ------------------------------------------------------------------------

    // A word is valid from the fourth sampling instant after a release at
    // the pin. The first instant counted is the one on the clk edge that
    // first samples the release, one edge before idle falls; clks_fell tells
    // whether that edge was an instant.
    logic [2:0] instants;
    logic       instant_next, settled_next, waking;

    assign instant_next = next_at[0] | next_at[5];
    assign settled_next = (instants >= 3'd3);
    assign waking       = idle & ~idle_next;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            instants <= 3'd0;
        else if (idle_next)
            instants <= 3'd0;
        else if (waking)
            instants <= (clks_fell || instant_next) ? 3'd1 : 3'd0;
        else if (instant_next && instants != 3'd4)
            instants <= instants + 3'd1;

    // ------------------------------------------------------------------------
    // Channels
    // ------------------------------------------------------------------------

    logic [3:0] tick_b;
    logic [9:0] next_at_b;
    logic [7:0] word_a, word_b;
    logic       good_a, good_b;

    assign tick_b      = (tick >= 4'd5) ? tick - 4'd5 : tick + 4'd5;
    assign next_at_b   = {next_at[4:0], next_at[9:5]};

    athwart_sar channel_a (
        .clk, .rst_n, .idle, .idle_next, .settled_next,
        .tick (tick), .next_at (next_at), .cmp (cmp_a),
        .slave (slave_a), .share (share_a), .reset (reset_a),
        .dac (dac_a), .cmpen (cmpen_a), .word (word_a), .good (good_a)
    );

    athwart_sar channel_b (
        .clk, .rst_n, .idle, .idle_next, .settled_next,
        .tick (tick_b), .next_at (next_at_b), .cmp (cmp_b),
        .slave (slave_b), .share (share_b), .reset (reset_b),
        .dac (dac_b), .cmpen (cmpen_b), .word (word_b), .good (good_b)
    );

    // ------------------------------------------------------------------------
    // Output word
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code  <= 8'h80;
            valid <= 1'b0;
            chan  <= 1'b0;
        end else if (next_at[0]) begin
            code  <= word_a;
            chan  <= 1'b0;
            valid <= good_a & ~idle_next;
        end else if (next_at[5]) begin
            code  <= word_b;
            chan  <= 1'b1;
            valid <= good_b & ~idle_next;
        end else begin
            valid <= 1'b0;
        end

endmodule
