// ----------------------------------------------------------------------------
// seq_bench.sv  self-checking bench of the sequencer on the model
// ----------------------------------------------------------------------------

// Expected outputs follow from the bench's own count of clk edges and its
// own pd and rst_n, never from the sequencer's state. The one exception is
// the channel that takes the first instant after a reset, which is read
// from share. Outputs are sampled a quarter tick after each clk edge.

`timescale 1ps / 1fs

module seq_bench;

    // ------------------------------------------------------------------------
    // Timing, input and limits
    // ------------------------------------------------------------------------

    localparam longint FIRST_EDGE = 1025;
    localparam longint TICK       = 2500;
    localparam longint HALF       = 1250;
    localparam longint QUARTER    = 625;
    localparam longint APERTURE   = 50;
    localparam longint NEVER      = 64'h3FFF_FFFF_FFFF_FFFF;
    localparam int     EDGE_LIMIT = 20000;

    localparam real    LSB        = 4.0e-3;
    localparam real    HELD_LIMIT = 2.0e-3;
    localparam real    TIE        = 1.0e-6;
    localparam real    RAMP_LOW   = -0.561;
    localparam real    RAMP_HIGH  =  0.561;
    localparam real    DC_SPAN    =  0.55;

    localparam logic [7:0] MID_CODE = 8'h80;

    localparam int RAMP_INSTANTS  = 600;
    localparam int DC_LEVELS      = 16;
    localparam int RESET_CASES    = 20;
    localparam int MIN_CHECKS     = 300000;
    localparam int MIN_WORDS      = 1200;
    localparam int FAILURES_SHOWN = 1000;

    // ------------------------------------------------------------------------
    // Sequencer and analog model
    // ------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       clks  = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd    = 1'b0;
    real        vin   = 0.0;

    logic       slave_a, slave_b, share_a, share_b, reset_a, reset_b;
    logic [7:0] dac_a, dac_b, code;
    logic       cmpen_a, cmpen_b, cmp_a, cmp_b, pd_ana, valid, chan;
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

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    function automatic void fail(string what);
        failures++;
        if (failures <= FAILURES_SHOWN)
            $display("FAIL %0.3f ns  %s", $realtime / 1000.0, what);
        else if (failures == FAILURES_SHOWN + 1)
            $display("FAIL further failures are counted, not printed");
    endfunction

    function automatic void expect_bit(string name, logic got, logic wanted);
        checks++;
        if (got !== wanted)
            fail($sformatf("%s expected %b, got %b", name, wanted, got));
    endfunction

    function automatic void expect_code(string name, logic [7:0] got, logic [7:0] wanted);
        checks++;
        if (got !== wanted)
            fail($sformatf("%s expected %b, got %b", name, wanted, got));
    endfunction

    function automatic void expect_true(bit ok, string what);
        checks++;
        if (!ok)
            fail(what);
    endfunction

    // ------------------------------------------------------------------------
    // Expected state
    // ------------------------------------------------------------------------

    // first_valid_release and first_valid_lock hold the edge of the fourth
    // counted instant after a pd release and after the lock that follows a
    // reset.
    longint edge_index          = -1;
    bit     locked              = 1'b0;
    bit     idle                = 1'b1;
    bit     idle_before         = 1'b1;
    bit     pd_sampled          = 1'b1;
    bit     seen_clks_high      = 1'b0;
    longint lock_edge           = -1;
    longint lock_instant        = -1;
    longint first_valid_release = NEVER;
    longint first_valid_lock    = NEVER;
    bit     channel_known       = 1'b0;
    int     a_phase             = 0;
    bit     word_due            = 1'b0;
    longint last_clks_fall      = -1;
    longint last_reset_change   = -1;
    bit     reset_seen          = 1'b0;

    real        vin_at_instant [32];
    logic [7:0] trial_a, trial_b;
    logic [7:0] dac_a_before, dac_b_before;
    bit         dac_before_known = 1'b0;

    int     words          = 0;
    int     ties           = 0;
    longint last_word_edge = -1;
    logic   last_word_chan;
    real    worst_held_error = 0.0;
    int     power_cycles     = 0;
    int     last_entry_tick  = -1;
    int     reset_cycles     = 0;
    int     locks_to_b       = 0;
    bit code_seen [256];

    event tick_started;

    function automatic bit is_instant(longint n);
        return n >= 5 && n % 5 == 0;
    endfunction

    function automatic int tick_of_a(longint n);
        return int'(((n - a_phase) % 10 + 10) % 10);
    endfunction

    // the instant edges of the frame are ticks 0 (channel A) and 5 (B)
    function automatic bit channel_of(longint instant);
        return tick_of_a(instant) == 5;
    endfunction

    function automatic longint first_instant_from(longint n);
        return ((n + 4) / 5) * 5;
    endfunction

    task automatic clear_state();
        locked           = 1'b0;
        idle             = 1'b1;
        idle_before      = 1'b1;
        pd_sampled       = 1'b1;
        seen_clks_high   = 1'b0;
        lock_edge        = -1;
        lock_instant     = -1;
        first_valid_lock = NEVER;
        channel_known    = 1'b0;
        dac_before_known = 1'b0;
        word_due         = 1'b0;
    endtask

    // Called on each rising clk edge with pd and rst_n as the sequencer
    // samples them; the bench never moves either near an edge.
    task automatic update_state();
        bit locked_now;
        longint n = edge_index;

        if (!rst_n) begin
            clear_state();
            return;
        end

        locked_now  = locked || (n == lock_edge);
        idle_before = idle;
        idle        = pd_sampled || !locked_now;
        if (idle && !idle_before)
            last_entry_tick = tick_of_a(n);

        if (pd_sampled && !pd)
            first_valid_release = first_instant_from(n) + 15;
        pd_sampled = pd;

        if (n == lock_edge)
            first_valid_lock = lock_instant + 15;
        locked = locked_now;

        if (is_instant(n) && !locked && lock_edge < 0 && seen_clks_high) begin
            lock_edge    = n + 1;
            lock_instant = n;
        end

        word_due = is_instant(n) && n >= 10 && !idle
                && n - 10 >= first_valid_release && n - 10 >= first_valid_lock;
    endtask

    // ------------------------------------------------------------------------
    // Frame table
    // ------------------------------------------------------------------------

    function automatic bit slave_wanted(int t, bit h);
        return t >= 7 || (t == 0 && !h);
    endfunction

    function automatic bit reset_wanted(int t, bit h);
        return t == 0 && !h;
    endfunction

    function automatic bit share_wanted(int t, bit h);
        return t == 1 && !h;
    endfunction

    function automatic bit cmpen_wanted(int t, bit h);
        return (t == 1 && h) || (t >= 2 && t <= 8) || (t == 9 && !h);
    endfunction

    function automatic bit dac_at_mid(int t, bit h);
        return (t == 9 && h) || t == 0 || t == 1 || (t == 2 && !h);
    endfunction

    // The code between decisions holds the decided bits, the bit on trial
    // set and every lower bit clear. The decided bits must not move.
    task automatic check_channel(bit b, int t, bit h);
        string      name     = b ? "B" : "A";
        logic [7:0] dac      = b ? dac_b : dac_a;
        logic [7:0] previous = b ? dac_b_before : dac_a_before;
        int         latched, trial_bit, low_mask, high_mask;

        expect_bit({"slave_", name}, b ? slave_b : slave_a, slave_wanted(t, h));
        expect_bit({"reset_", name}, b ? reset_b : reset_a, reset_wanted(t, h));
        expect_bit({"share_", name}, b ? share_b : share_a, share_wanted(t, h));
        expect_bit({"cmpen_", name}, b ? cmpen_b : cmpen_a, cmpen_wanted(t, h));

        if (dac_at_mid(t, h)) begin
            expect_code({"dac_", name}, dac, MID_CODE);
            return;
        end

        latched   = h ? t : t - 1;
        trial_bit = 8 - latched;
        low_mask  = (1 << (trial_bit + 1)) - 1;
        high_mask = 8'hFF & ~((1 << (trial_bit + 2)) - 1);

        checks++;
        if ($isunknown(dac) || (int'(dac) & low_mask) != (1 << trial_bit))
            fail($sformatf("dac_%s in tick %0d.%0d expected trial bit %0d set and lower bits clear, got %b",
                           name, t, h ? 5 : 0, trial_bit, dac));

        if (h && latched >= 3 && dac_before_known) begin
            checks++;
            if ((int'(dac) & high_mask) != (int'(previous) & high_mask))
                fail($sformatf("dac_%s in tick %0d.5 changed a decided bit, %b after %b",
                               name, t, dac, previous));
        end
    endtask

    task automatic check_idle_analog(bit full);
        expect_bit("slave_A", slave_a, 1'b0);
        expect_bit("slave_B", slave_b, 1'b0);
        expect_bit("share_A", share_a, 1'b0);
        expect_bit("share_B", share_b, 1'b0);
        if (full) begin
            expect_bit("reset_A", reset_a, 1'b1);
            expect_bit("reset_B", reset_b, 1'b1);
            expect_bit("cmpen_A", cmpen_a, 1'b0);
            expect_bit("cmpen_B", cmpen_b, 1'b0);
            expect_code("dac_A", dac_a, MID_CODE);
            expect_code("dac_B", dac_b, MID_CODE);
        end
    endtask

    task automatic check_reset_values(string when);
        expect_bit({"pd_ana ", when}, pd_ana, 1'b1);
        expect_bit({"reset_A ", when}, reset_a, 1'b1);
        expect_bit({"reset_B ", when}, reset_b, 1'b1);
        expect_bit({"slave_A ", when}, slave_a, 1'b0);
        expect_bit({"slave_B ", when}, slave_b, 1'b0);
        expect_bit({"share_A ", when}, share_a, 1'b0);
        expect_bit({"share_B ", when}, share_b, 1'b0);
        expect_bit({"cmpen_A ", when}, cmpen_a, 1'b0);
        expect_bit({"cmpen_B ", when}, cmpen_b, 1'b0);
        expect_code({"dac_A ", when}, dac_a, MID_CODE);
        expect_code({"dac_B ", when}, dac_b, MID_CODE);
        expect_code({"code ", when}, code, MID_CODE);
        expect_bit({"valid ", when}, valid, 1'b0);
        expect_bit({"chan ", when}, chan, 1'b0);
    endtask

    // ------------------------------------------------------------------------
    // Output word
    // ------------------------------------------------------------------------

    function automatic int clamp_code(int value);
        return value < 0 ? 0 : value > 255 ? 255 : value;
    endfunction

    // A sample within TIE of a code edge may take either code, because the
    // model's DAC sum rounds.
    task automatic check_word(longint n);
        longint     instant = n - 10;
        bit         b       = channel_of(instant);
        string      name    = b ? "B" : "A";
        real        held    = b ? held_b : held_a;
        real        input_v = vin_at_instant[instant % 32];
        logic [7:0] trial   = b ? trial_b : trial_a;
        real        steps   = held / LSB;
        real        below   = $floor(steps);
        int         wanted  = clamp_code(128 + int'(below));
        bit         ok;

        words++;
        expect_bit("chan", chan, b);
        if (n - last_word_edge == 5)
            expect_true(chan !== last_word_chan, "chan expected to alternate between consecutive words");
        last_word_edge = n;
        last_word_chan = chan;

        if (steps - below < TIE || below + 1.0 - steps < TIE) begin
            ties++;
            ok = code === 8'(clamp_code(128 + int'($floor(steps + 0.5))))
              || code === 8'(clamp_code(127 + int'($floor(steps + 0.5))));
        end else begin
            ok = code === 8'(wanted);
        end
        checks++;
        if (!ok)
            fail($sformatf("code of channel %s, sample %0.6f V, expected %0d, got %0d",
                           name, held, wanted, code));
        if (!$isunknown(code))
            code_seen[code] = 1'b1;

        if (held - input_v > worst_held_error) worst_held_error = held - input_v;
        if (input_v - held > worst_held_error) worst_held_error = input_v - held;
        expect_true(held - input_v <= HELD_LIMIT && input_v - held <= HELD_LIMIT,
                    $sformatf("sample of channel %s expected within %0.1f mV of the input %0.6f V at the instant, got %0.6f V",
                              name, HELD_LIMIT * 1.0e3, input_v, held));
        expect_true(code[7:1] == trial[7:1],
                    $sformatf("code of channel %s expected the decided bits %b of its last trial, got %b",
                              name, trial[7:1], code[7:1]));
    endtask

    // ------------------------------------------------------------------------
    // Half-tick checks
    // ------------------------------------------------------------------------

    // In the first half of a tick the falling-edge registers still hold
    // the state of the tick before (idle_before), in the second half every
    // register follows idle.
    task automatic check_half(bit h);
        longint n = edge_index;
        int     ta, tb;

        if (!rst_n) begin
            if (reset_seen)
                check_reset_values("in reset");
            return;
        end

        if (!h && n == lock_edge) begin
            checks++;
            if (share_a && !share_b)
                a_phase = int'(lock_instant % 10);
            else if (share_b && !share_a) begin
                a_phase = int'((lock_instant + 5) % 10);
                locks_to_b++;
            end
            else
                fail("share of exactly one channel expected in the tick after the lock instant");
            channel_known = 1'b1;
        end

        expect_bit("pd_ana", pd_ana, idle);
        expect_bit("valid", valid, word_due);
        if (!h && word_due)
            check_word(n);

        if (!channel_known)
            return;

        ta = tick_of_a(n);
        tb = (ta + 5) % 10;

        if (idle) begin
            check_idle_analog(h || idle_before);
        end else if (!h && idle_before) begin
            expect_bit("slave_A", slave_a, slave_wanted(ta, 1'b0));
            expect_bit("slave_B", slave_b, slave_wanted(tb, 1'b0));
            expect_bit("reset_A", reset_a, reset_wanted(ta, 1'b0));
            expect_bit("reset_B", reset_b, reset_wanted(tb, 1'b0));
            expect_bit("share_A", share_a, share_wanted(ta, 1'b0));
            expect_bit("share_B", share_b, share_wanted(tb, 1'b0));
            expect_bit("cmpen_A", cmpen_a, 1'b0);
            expect_bit("cmpen_B", cmpen_b, 1'b0);
            expect_code("dac_A", dac_a, MID_CODE);
            expect_code("dac_B", dac_b, MID_CODE);
        end else begin
            check_channel(1'b0, ta, h);
            check_channel(1'b1, tb, h);
        end

        if (!h && !idle && ta == 9) trial_a = dac_a;
        if (!h && !idle && tb == 9) trial_b = dac_b;
        dac_a_before     = dac_a;
        dac_b_before     = dac_b;
        dac_before_known = !idle;
    endtask

    // ------------------------------------------------------------------------
    // Output edges
    // ------------------------------------------------------------------------

    // Every output moves on a clk edge of its own kind (DAC codes and
    // cmpen on falling edges, the word and pd_ana on rising ones), or on a
    // reset edge, and never twice at one instant of time.
    localparam int ANY_EDGE = 0, RISING = 1, FALLING = 2;

    string  output_names [14] = '{"slave_a", "slave_b", "share_a", "share_b",
                                  "reset_a", "reset_b", "dac_a", "dac_b",
                                  "cmpen_a", "cmpen_b", "pd_ana", "code",
                                  "valid", "chan"};
    int     output_edges [14] = '{ANY_EDGE, ANY_EDGE, ANY_EDGE, ANY_EDGE,
                                  ANY_EDGE, ANY_EDGE, FALLING, FALLING,
                                  FALLING, FALLING, RISING, RISING,
                                  RISING, RISING};
    longint last_change  [14];

    initial
        foreach (last_change[index])
            last_change[index] = -1;

    function automatic void output_moved(int index);
        longint now   = $time;
        longint phase = (now - FIRST_EDGE) % TICK;
        bit     ok;

        if (!reset_seen || now == last_reset_change)
            return;
        case (output_edges[index])
            RISING:  ok = phase == 0;
            FALLING: ok = phase == HALF;
            default: ok = phase == 0 || phase == HALF;
        endcase
        checks++;
        if (!ok)
            fail($sformatf("%s moved off its clk edge (%s edge expected)", output_names[index],
                           output_edges[index] == RISING ? "rising" :
                           output_edges[index] == FALLING ? "falling" : "a"));
        checks++;
        if (now == last_change[index])
            fail($sformatf("%s moved twice at one time", output_names[index]));
        last_change[index] = now;
    endfunction

    always @(slave_a) output_moved(0);
    always @(slave_b) output_moved(1);
    always @(share_a) output_moved(2);
    always @(share_b) output_moved(3);
    always @(reset_a) output_moved(4);
    always @(reset_b) output_moved(5);
    always @(dac_a)   output_moved(6);
    always @(dac_b)   output_moved(7);
    always @(cmpen_a) output_moved(8);
    always @(cmpen_b) output_moved(9);
    always @(pd_ana)  output_moved(10);
    always @(code)    output_moved(11);
    always @(valid)   output_moved(12);
    always @(chan)    output_moved(13);

    // a slave opens half a tick after the master, never before
    function automatic void slave_opened(bit b);
        if (!rst_n || idle || !channel_known)
            return;
        expect_true(clks == 1'b0 && $time - last_clks_fall == HALF,
                    $sformatf("slave_%s expected to open %0d ps after the clks fall, opened %0d ps after it",
                              b ? "B" : "A", HALF, $time - last_clks_fall));
    endfunction

    always @(negedge slave_a) slave_opened(1'b0);
    always @(negedge slave_b) slave_opened(1'b1);

    // ------------------------------------------------------------------------
    // Summary
    // ------------------------------------------------------------------------

    task automatic finish_run(string why);
        int codes = 0;
        foreach (code_seen[value])
            codes += code_seen[value];

        if (why != "")
            fail(why);
        if (checks < MIN_CHECKS)
            fail($sformatf("at least %0d checks expected, %0d made", MIN_CHECKS, checks));
        if (words < MIN_WORDS)
            fail($sformatf("at least %0d words expected, %0d checked", MIN_WORDS, words));
        if (power_cycles != 100 || reset_cycles != RESET_CASES)
            fail($sformatf("100 power cycles and %0d resets expected, %0d and %0d run",
                           RESET_CASES, power_cycles, reset_cycles));
        if (locks_to_b == 0 || locks_to_b == reset_cycles + 1)
            fail($sformatf("channel B expected to take the first instant after some resets, not all, took it after %0d of %0d",
                           locks_to_b, reset_cycles + 1));
        if (codes != 256)
            fail($sformatf("every code expected in a valid word, %0d seen", codes));

        $display("power cycles %0d, resets %0d (channel B first after %0d), codes seen %0d, ties accepted either way %0d",
                 power_cycles, reset_cycles, locks_to_b, codes, ties);
        $display("largest sample error against the input %0.3f mV", worst_held_error * 1.0e3);
        $display("words = %0d", words);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    endtask

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------


    int edge_limit = EDGE_LIMIT;

    // clks is high for ticks 3 and 4 of every five, so both its edges fall
    // on rising clk edges.

    initial begin
        void'($value$plusargs("edge_limit=%d", edge_limit));
        #(FIRST_EDGE);
        forever begin
            edge_index++;
            clk = 1'b1;
            if (edge_index % 5 == 3)
                clks = 1'b1;
            else if (is_instant(edge_index)) begin
                clks = 1'b0;
                last_clks_fall = $time;
            end
            update_state();
            -> tick_started;

            #(APERTURE);
            if (is_instant(edge_index))
                vin_at_instant[edge_index % 32] = vin;
            #(QUARTER - APERTURE);
            check_half(1'b0);

            #(QUARTER);
            clk = 1'b0;
            if (!rst_n)
                seen_clks_high = 1'b0;
            else if (clks)
                seen_clks_high = 1'b1;

            #(QUARTER);
            check_half(1'b1);
            #(QUARTER);

            if (edge_index >= edge_limit)
                finish_run($sformatf("bench did not finish within %0d clk edges", edge_limit));
        end
    end

    // ------------------------------------------------------------------------
    // Input
    // ------------------------------------------------------------------------

    // The model steps on a 5 ps grid, so the input is written half a step
    // early with the value of the step that reads it.
    real    level      = RAMP_LOW;
    bit     ramping    = 1'b1;
    real    ramp_start = 15.0e3;
    real    ramp_stop  = 15.0e3 + RAMP_INSTANTS * 5.0 * TICK;

    function automatic real input_at(real time_ps);
        if (!ramping)
            return level;
        if (time_ps <= ramp_start)
            return RAMP_LOW;
        if (time_ps >= ramp_stop)
            return RAMP_HIGH;
        return RAMP_LOW + (RAMP_HIGH - RAMP_LOW) * (time_ps - ramp_start) / (ramp_stop - ramp_start);
    endfunction

    initial begin
        vin = input_at(0.0);
        #2.5;
        forever begin
            vin = input_at($realtime + 2.5);
            #5;
        end
    end

    // xorshift32 with a fixed seed, the same in every simulator
    logic [31:0] random_state = 32'h2545F491;

    function automatic real random_level();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return DC_SPAN * (2.0 * real'(random_state) / 4294967296.0 - 1.0);
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus steps
    // ------------------------------------------------------------------------

    task automatic wait_tick(int t);
        do @(tick_started); while (tick_of_a(edge_index) != t);
    endtask

    task automatic wait_edge(longint n);
        while (edge_index < n)
            @(tick_started);
    endtask

    // level changes just after an instant, so the next instant sees it settled
    task automatic next_level();
        do @(tick_started); while (!is_instant(edge_index));
        #300;
        level   = random_level();
        ramping = 1'b0;
    endtask

    task automatic assert_reset();
        last_reset_change = $time;
        rst_n      = 1'b0;
        reset_seen = 1'b1;
        clear_state();
        #1;
        check_reset_values("after reset");
    endtask

    task automatic release_reset();
        last_reset_change = $time;
        rst_n = 1'b1;
    endtask

    // Power-down whose first synchronised tick is tick entry_tick of channel
    // A and whose release is first sampled on the edge of tick release_tick.
    task automatic power_cycle(int entry_tick, int release_tick, int edges_high, longint offset);
        next_level();
        wait_tick((entry_tick + 8) % 10);
        #(offset);
        pd = 1'b1;
        repeat (edges_high) @(tick_started);
        #(offset);
        pd = 1'b0;
        @(tick_started);
        expect_true(last_entry_tick == entry_tick && tick_of_a(edge_index) == release_tick,
                    $sformatf("power cycle expected to enter on tick %0d and release on %0d, entered on %0d and released on %0d",
                              entry_tick, release_tick, last_entry_tick, tick_of_a(edge_index)));
        wait_edge(first_valid_release + 10 + 10);
        power_cycles++;
    endtask

    // Reset asserted in tick t (first or second half), held for a few
    // ticks and released in the tick that starts release_phase edges after
    // an instant; release_phase 0 makes channel B take the lock instant.
    task automatic reset_cycle(int t, bit h, int ticks_held, int release_phase);
        next_level();
        wait_tick(t);
        #(h ? HALF + 300 : 300);
        assert_reset();
        repeat (ticks_held) @(tick_started);
        do @(tick_started); while (edge_index % 5 != release_phase);
        #1300;
        release_reset();
        wait (first_valid_lock != NEVER);
        wait_edge(first_valid_lock + 10 + 10);
        reset_cycles++;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        int edges_high;

        #200;
        assert_reset();
        #(3025 - 201);
        release_reset();

        // ramp over full scale, then random levels
        #(ramp_stop + 50.0e3 - $realtime);
        for (int index = 0; index < DC_LEVELS; index++) begin
            next_level();
            repeat (6 * 5) @(tick_started);
        end

        // power-down entered and released at every tick of the frame
        for (int entry_tick = 0; entry_tick < 10; entry_tick++)
            for (int release_tick = 0; release_tick < 10; release_tick++) begin
                edges_high = (release_tick - entry_tick + 11) % 10;
                if (edges_high == 0)
                    edges_high = 10;
                if ((entry_tick + release_tick) % 2 == 1)
                    edges_high += 10;
                power_cycle(entry_tick, release_tick, edges_high, 300 + 400 * ((entry_tick + release_tick) % 5));
            end

        // reset in mid-conversion
        for (int index = 0; index < RESET_CASES; index++)
            reset_cycle(index % 10, index / 10, 1 + index % 3, index % 5);

        repeat (40) @(tick_started);
        finish_run("");
    end

endmodule
