// ----------------------------------------------------------------------------
// athwart_sar.sv  phases and SAR register of one channel
// ----------------------------------------------------------------------------

module athwart_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       idle,
    input  logic       idle_next,
    input  logic       settled_next,
    input  logic [3:0] tick,
    input  logic [9:0] next_at,
    input  logic       cmp,
    output logic       slave,
    output logic       share,
    output logic       reset,
    output logic [7:0] dac,
    output logic       cmpen,
    output logic [7:0] word,
    output logic       good
);

    localparam logic [7:0] MID_CODE = 8'h80;

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------

    // Each phase rises with a rising-edge register and is cut half a tick
    // later by a falling-edge register, so both of its edges come from clk.
    logic slave_rise, reset_rise, share_rise;
    logic cut_t0, cut_t1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            slave_rise <= 1'b0;
            reset_rise <= 1'b1;
            share_rise <= 1'b0;
        end else begin
            slave_rise <= ~idle_next & (|next_at[9:7] | next_at[0]);
            reset_rise <=  idle_next | next_at[0];
            share_rise <= ~idle_next & next_at[1];
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            cut_t0 <= 1'b0;
            cut_t1 <= 1'b0;
        end else begin
            cut_t0 <= ~idle & (tick == 4'd0);
            cut_t1 <= ~idle & (tick == 4'd1);
        end

    assign slave = slave_rise & ~cut_t0;
    assign reset = reset_rise & ~cut_t0;
    assign share = share_rise & ~cut_t1;

    // ------------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------------

    // decisions at the rising edges of ticks 2 to 9, latched at mid-tick;
    // the code returns to mid code with the last latch
    logic       frame_good;

    // The bit on trial is registered on the rising edge, so that cmp, which
    // arrives late in the half tick, passes one multiplexer to its register.
    // decide[k] falls in tick 9 - k, decide[0] with the word.
    logic [7:0] decide;
    logic       enable;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            decide <= 8'h00;
            enable <= 1'b0;
        end else begin
            for (int k = 0; k < 8; k++)
                decide[k] <= ~idle_next & next_at[9 - k];
            enable <= ~idle_next & (|next_at[8:1]);
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            dac   <= MID_CODE;
            cmpen <= 1'b0;
            word  <= MID_CODE;
            good  <= 1'b0;
        end else if (idle) begin
            dac   <= MID_CODE;
            cmpen <= 1'b0;
            good  <= 1'b0;
        end else begin
            cmpen <= enable;
            if (decide[0]) begin
                word <= {dac[7:1], cmp};
                good <= frame_good;
                dac  <= MID_CODE;
            end else begin
                for (int k = 7; k >= 1; k--)
                    if (decide[k]) begin
                        dac[k]     <= cmp;
                        dac[k - 1] <= 1'b1;
                    end
            end
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            frame_good <= 1'b0;
        else if (idle_next)
            frame_good <= 1'b0;
        else if (next_at[0])
            frame_good <= settled_next;

endmodule
