// ----------------------------------------------------------------------------
// seq_reset.sv  sequencer outputs under reset with unknown inputs
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module seq_reset;

    localparam int TICK           = 2500;
    localparam int QUARTER        = 625;
    localparam int TICKS_HELD     = 12;
    localparam int CHECKS_WANTED  = 2 + 5 * (1 + 2 * TICKS_HELD);

    // every input starts unknown
    logic       clk, rst_n, clks, pd, cmp_a, cmp_b;

    logic       slave_a, slave_b, share_a, share_b, reset_a, reset_b;
    logic [7:0] dac_a, dac_b, code;
    logic       cmpen_a, cmpen_b, pd_ana, valid, chan;

    athwart_seq sequencer (
        .clk, .rst_n, .clks, .pd, .cmp_a, .cmp_b,
        .slave_a, .slave_b, .share_a, .share_b, .reset_a, .reset_b,
        .dac_a, .dac_b, .cmpen_a, .cmpen_b, .pd_ana,
        .code, .valid, .chan
    );

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------

    int checks          = 0;
    int unknown_outputs = 0;

    function automatic void count_port(string name, logic [7:0] value, int width, string when);
        int unknown = 0;
        for (int index = 0; index < width; index++)
            if (value[index] === 1'bx || value[index] === 1'bz)
                unknown++;
        if (unknown > 0 && width == 1)
            $display("UNKNOWN %0.3f ns  %s  %s is %b", $realtime / 1000.0, when, name, value[0]);
        else if (unknown > 0)
            $display("UNKNOWN %0.3f ns  %s  %s has %0d unknown bits, %b",
                     $realtime / 1000.0, when, name, unknown, value);
        unknown_outputs += unknown;
    endfunction

    function automatic void check_outputs(string when);
        checks++;
        count_port("slave_a", slave_a, 1, when);
        count_port("slave_b", slave_b, 1, when);
        count_port("share_a", share_a, 1, when);
        count_port("share_b", share_b, 1, when);
        count_port("reset_a", reset_a, 1, when);
        count_port("reset_b", reset_b, 1, when);
        count_port("dac_a",   dac_a,   8, when);
        count_port("dac_b",   dac_b,   8, when);
        count_port("cmpen_a", cmpen_a, 1, when);
        count_port("cmpen_b", cmpen_b, 1, when);
        count_port("pd_ana",  pd_ana,  1, when);
        count_port("code",    code,    8, when);
        count_port("valid",   valid,   1, when);
        count_port("chan",    chan,    1, when);
    endfunction

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------

    // xorshift32 with a fixed seed
    logic [31:0] random_state = 32'h6C8E9CF5;

    function automatic logic random_bit();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state[16];
    endfunction

    bit clock_running = 1'b0;
    bit drive_inputs  = 1'b0;
    int edge_index    = 0;

    // clks as in the converter's harness: high for ticks 3 and 4 of five
    initial begin
        wait (clock_running);
        forever begin
            clk = 1'b1;
            if (drive_inputs) begin
                clks  = (edge_index % 5 == 3 || edge_index % 5 == 4);
                cmp_a = random_bit();
                cmp_b = random_bit();
            end
            edge_index++;
            #(TICK / 2);
            clk = 1'b0;
            if (drive_inputs) begin
                cmp_a = random_bit();
                cmp_b = random_bit();
            end
            #(TICK / 2);
        end
    end

    task automatic unknown_inputs();
        drive_inputs = 1'b0;
        clks  = 1'bx;
        pd    = 1'bx;
        cmp_a = 1'bx;
        cmp_b = 1'bx;
    endtask

    // reset asserted just after a rising edge, checked at once and in both
    // halves of every tick it is held
    task automatic hold_reset(string when);
        rst_n = 1'b0;
        #1;
        check_outputs({when, ", at assertion"});
        for (int tick = 0; tick < TICKS_HELD; tick++) begin
            #(QUARTER - 1);
            check_outputs(when);
            #(TICK / 2);
            check_outputs(when);
            #(QUARTER + 1);
        end
    endtask

    task automatic to_quarter();
        @(posedge clk);
        #(QUARTER / 2);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        #1000;
        rst_n = 1'b0;
        #1;
        check_outputs("clock and inputs unknown, at assertion");
        #2000;
        check_outputs("clock and inputs unknown");
        rst_n = 1'bx;
        #1000;

        // clk running, other inputs unknown
        clk = 1'b0;
        clock_running = 1'b1;
        to_quarter();
        hold_reset("clk running, inputs unknown");

        // every input driven
        pd = 1'b0;
        drive_inputs = 1'b1;
        to_quarter();
        hold_reset("inputs driven");

        // released, converting, then inputs lost before the next reset
        rst_n = 1'b1;
        repeat (40) @(posedge clk);
        unknown_inputs();
        repeat (3) @(posedge clk);
        #(QUARTER / 2);
        hold_reset("after conversion with inputs unknown");

        // released, converting, reset in mid-frame with inputs driven
        pd = 1'b0;
        drive_inputs = 1'b1;
        rst_n = 1'b1;
        repeat (37) @(posedge clk);
        #(QUARTER / 2);
        pd = 1'bx;
        hold_reset("in mid-frame with pd unknown");

        // pd toggling through reset and release
        drive_inputs = 1'b1;
        pd = 1'b1;
        rst_n = 1'b1;
        repeat (23) @(posedge clk);
        pd = 1'b0;
        repeat (21) @(posedge clk);
        #(QUARTER / 2);
        hold_reset("in mid-frame after a power-down");

        if (checks != CHECKS_WANTED) begin
            $display("seq_reset: %0d checks made, %0d expected", checks, CHECKS_WANTED);
            $fatal(1);
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
