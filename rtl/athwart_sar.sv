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
    input  logic [3:0] tick_next,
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
            slave_rise <= ~idle_next & (tick_next >= 4'd7 || tick_next == 4'd0);
            reset_rise <=  idle_next | (tick_next == 4'd0);
            share_rise <= ~idle_next & (tick_next == 4'd1);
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
    logic [2:0] bit_index;
    logic       frame_good;

    assign bit_index = 3'(4'd9 - tick);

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
            cmpen <= (tick >= 4'd1 && tick <= 4'd8);
            if (tick == 4'd9) begin
                word <= {dac[7:1], cmp};
                good <= frame_good;
                dac  <= MID_CODE;
            end else if (tick >= 4'd2) begin
                dac[bit_index]        <= cmp;
                dac[bit_index - 3'd1] <= 1'b1;
            end
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            frame_good <= 1'b0;
        else if (idle_next)
            frame_good <= 1'b0;
        else if (tick_next == 4'd0)
            frame_good <= settled_next;

endmodule
