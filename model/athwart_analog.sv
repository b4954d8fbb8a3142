// ----------------------------------------------------------------------------
// athwart_analog.sv  real-number model of the sampler, CDACs and comparators
// ----------------------------------------------------------------------------

// The sampling network follows Zhu et al., "A 0.19 mm2 10 b 2.3 GS/s 12-Way
// Time-Interleaved Pipelined-SAR ADC in 65-nm CMOS", IEEE TCAS-I 2018,
// Section II: in tracking, the master and the active slave form the
// second-order RC ladder of its eq. (2), source and master resistance into
// the master node, slave resistance into the hold capacitor. The ladder is
// written with three time constants, all from the sampler's block run:
//
//   tau_master  R1 C1   source and master switch into the master node
//   tau_cross   R1 C2   the same resistance into the hold capacitor
//   tau_slave   R2 C2   slave switch into the hold capacitor
//
//   dv1/dt = (vin - v1) / tau_master - (tau_cross / tau_slave) (v1 - v2) / tau_master
//   dv2/dt = (v1 - v2) / tau_slave
//
// The master samples aperture_s after the falling clks edge at the pin.
// Each channel has its own slave, so a difference in tau_cross + tau_slave
// between the channels is a skew (Section II, eq. (1)); the master sets the
// instant of both, so no other skew term is modelled.
//
// After the slave opens, sharing onto the reset CDAC gives the top plates
// gain * v2 + offset (Section III, 1:1 passive sharing), with kT/C noise of
// the hold and of the share. The comparator decides on the rising clk edge
// while cmpen is set:
//
//   cmp = top - vdac(code) - threshold + noise > 0
//   vdac(code) = sum over bits k of weight_k (code_k - mid_k), mid = 1000_0000
//
// and its output settles cmp_delay + cmp_regen ln(2 mV / |input|) later,
// so an input too small to resolve by mid-tick leaves the SR latch's old
// decision for the sequencer to capture.
//
// The comparator noise is an estimate from .noise, because ngspice has no
// periodic noise analysis. Every parameter is a plusarg (+name=value, SI
// units); the defaults give an ideal converter with 4 mV top-plate LSB and
// unity gain.

`timescale 1ps / 1fs

module athwart_analog (
    input  logic       clk,
    input  logic       clks,
    input  logic       pd_ana,
    input  logic       slave_a,
    input  logic       slave_b,
    input  logic       share_a,
    input  logic       share_b,
    input  logic       reset_a,
    input  logic       reset_b,
    input  logic [7:0] dac_a,
    input  logic [7:0] dac_b,
    input  logic       cmpen_a,
    input  logic       cmpen_b,
    input  real        vin,
    output logic       cmp_a,
    output logic       cmp_b,
    output real        held_a,
    output real        held_b
);

    localparam real STEP_PS   = 5.0;
    localparam real PS        = 1.0e-12;
    localparam real REGEN_REF = 2.0e-3;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    real tau_master   = 10.0e-12;
    real tau_cross_a  = 50.0e-12,  tau_cross_b  = 50.0e-12;
    real tau_slave_a  = 50.0e-12,  tau_slave_b  = 50.0e-12;
    real aperture     = 50.0e-12;
    real gain_a       = 1.0,       gain_b       = 1.0;
    real offset_a     = 0.0,       offset_b     = 0.0;
    real ktc_hold     = 0.0;
    real ktc_share    = 0.0;
    real threshold_a  = 0.0,       threshold_b  = 0.0;
    real cmp_noise    = 0.0;
    real cmp_delay    = 400.0e-12;
    real cmp_regen    = 0.0;
    real weight_a [8];
    real weight_b [8];
    int  seed         = 1;

    // xorshift64 and Box-Muller, so that Icarus and Verilator draw the same
    // sequence from the same seed
    logic [63:0] noise_state;

    function automatic real plusarg(string name, real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    initial begin
        for (int k = 0; k < 8; k++) begin
            weight_a[k] = 4.0e-3 * (2.0 ** k);
            weight_b[k] = 4.0e-3 * (2.0 ** k);
        end

        tau_master  = plusarg("tau_master",  tau_master);
        tau_cross_a = plusarg("tau_cross_a", tau_cross_a);
        tau_cross_b = plusarg("tau_cross_b", tau_cross_b);
        tau_slave_a = plusarg("tau_slave_a", tau_slave_a);
        tau_slave_b = plusarg("tau_slave_b", tau_slave_b);
        aperture    = plusarg("aperture",    aperture);
        gain_a      = plusarg("gain_a",      gain_a);
        gain_b      = plusarg("gain_b",      gain_b);
        offset_a    = plusarg("offset_a",    offset_a);
        offset_b    = plusarg("offset_b",    offset_b);
        ktc_hold    = plusarg("ktc_hold",    ktc_hold);
        ktc_share   = plusarg("ktc_share",   ktc_share);
        threshold_a = plusarg("threshold_a", threshold_a);
        threshold_b = plusarg("threshold_b", threshold_b);
        cmp_noise   = plusarg("cmp_noise",   cmp_noise);
        cmp_delay   = plusarg("cmp_delay",   cmp_delay);
        cmp_regen   = plusarg("cmp_regen",   cmp_regen);
        for (int k = 0; k < 8; k++) begin
            weight_a[k] = plusarg($sformatf("weight_a_%0d", k), weight_a[k]);
            weight_b[k] = plusarg($sformatf("weight_b_%0d", k), weight_b[k]);
        end
        void'($value$plusargs("seed=%d", seed));
        if (seed == 0)
            seed = 1;
        noise_state = 64'(seed) * 64'h9E3779B97F4A7C15;
    end

    // ------------------------------------------------------------------------
    // Gaussian noise, seeded
    // ------------------------------------------------------------------------

    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 7;
        noise_state ^= noise_state << 17;
        return (real'(noise_state[63:11]) + 0.5) / (2.0 ** 53);
    endfunction

    function automatic real gaussian(real sigma);
        real u1, u2;
        if (sigma == 0.0)
            return 0.0;
        u1 = uniform();
        u2 = uniform();
        return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // ------------------------------------------------------------------------
    // Master switch
    // ------------------------------------------------------------------------

    // clks is gated by pd_ana at the master's first gate
    logic master_on = 1'b0;

    always @(clks or pd_ana)
        master_on <= #(aperture / PS) clks & ~pd_ana;

    // ------------------------------------------------------------------------
    // Tracking ladder
    // ------------------------------------------------------------------------

    real vin_before = 0.0;
    real v_master   = 0.0;
    real v_hold_a   = 0.0;
    real v_hold_b   = 0.0;

    // One trapezoidal step of the ladder with the given slave joined:
    // x' = A x + b u, solved for the new state with a 2 x 2 inverse.
    task automatic ladder_step(input real u0, input real u1, input logic joined,
                               input real tau_cross, input real tau_slave,
                               inout real v1, inout real v2);
        real h, a11, a12, a21, a22, b1, r1, r2, m11, m12, m21, m22, det;
        h   = STEP_PS * PS;
        b1  = master_on ? 1.0 / tau_master : 0.0;
        a12 = joined ? tau_cross / tau_slave / tau_master : 0.0;
        a11 = -b1 - a12;
        a21 = joined ? 1.0 / tau_slave : 0.0;
        a22 = -a21;

        r1 = v1 + 0.5 * h * (a11 * v1 + a12 * v2 + b1 * (u0 + u1));
        r2 = v2 + 0.5 * h * (a21 * v1 + a22 * v2);

        m11 = 1.0 - 0.5 * h * a11;
        m12 = -0.5 * h * a12;
        m21 = -0.5 * h * a21;
        m22 = 1.0 - 0.5 * h * a22;
        det = m11 * m22 - m12 * m21;

        v1 = (m22 * r1 - m12 * r2) / det;
        v2 = (m11 * r2 - m21 * r1) / det;
    endtask

    always #(STEP_PS) begin
        if (slave_a)
            ladder_step(vin_before, vin, 1'b1, tau_cross_a, tau_slave_a, v_master, v_hold_a);
        else if (slave_b)
            ladder_step(vin_before, vin, 1'b1, tau_cross_b, tau_slave_b, v_master, v_hold_b);
        else if (master_on)
            ladder_step(vin_before, vin, 1'b0, 1.0, 1.0, v_master, v_hold_a);
        vin_before = vin;
    end

    // ------------------------------------------------------------------------
    // Hold, reset and share
    // ------------------------------------------------------------------------

    real top_a = 0.0;
    real top_b = 0.0;

    // A phase counts as ended only after it was seen high, because a
    // four-state simulator also calls the step from x to 0 at reset a
    // falling edge, and a noise draw there would shift every later one.
    logic tracking_a = 1'b0, tracking_b = 1'b0;
    logic sharing_a  = 1'b0, sharing_b  = 1'b0;

    always @(posedge slave_a) tracking_a = 1'b1;
    always @(posedge slave_b) tracking_b = 1'b1;
    always @(posedge share_a) sharing_a  = 1'b1;
    always @(posedge share_b) sharing_b  = 1'b1;

    always @(negedge slave_a)
        if (tracking_a) begin
            tracking_a = 1'b0;
            v_hold_a   = v_hold_a + gaussian(ktc_hold);
            held_a     = v_hold_a;
        end

    always @(negedge slave_b)
        if (tracking_b) begin
            tracking_b = 1'b0;
            v_hold_b   = v_hold_b + gaussian(ktc_hold);
            held_b     = v_hold_b;
        end

    // The hold capacitor keeps the shared charge, from which the next
    // tracking phase starts.
    always @(posedge reset_a) top_a = 0.0;
    always @(posedge reset_b) top_b = 0.0;

    always @(negedge share_a)
        if (sharing_a) begin
            sharing_a = 1'b0;
            top_a     = gain_a * v_hold_a + offset_a + gaussian(ktc_share);
            v_hold_a  = gain_a * v_hold_a;
        end

    always @(negedge share_b)
        if (sharing_b) begin
            sharing_b = 1'b0;
            top_b     = gain_b * v_hold_b + offset_b + gaussian(ktc_share);
            v_hold_b  = gain_b * v_hold_b;
        end

    // ------------------------------------------------------------------------
    // CDAC and comparator
    // ------------------------------------------------------------------------

    function automatic real dac_voltage(input logic [7:0] code, input logic channel_b);
        real sum = 0.0;
        for (int k = 0; k < 8; k++)
            sum += (channel_b ? weight_b[k] : weight_a[k])
                 * (real'(code[k]) - (k == 7 ? 1.0 : 0.0));
        return sum;
    endfunction

    function automatic real settle_ps(real input_v);
        real delay = cmp_delay;
        if (cmp_regen > 0.0 && input_v != 0.0)
            delay += cmp_regen * $ln(REGEN_REF / (input_v < 0.0 ? -input_v : input_v));
        if (delay < 0.5 * cmp_delay)
            delay = 0.5 * cmp_delay;
        return delay / PS;
    endfunction

    initial begin
        cmp_a = 1'b0;
        cmp_b = 1'b0;
    end

    real input_a, input_b;

    always @(posedge clk) begin
        if (cmpen_a && !pd_ana) begin
            input_a = top_a - dac_voltage(dac_a, 1'b0) - threshold_a + gaussian(cmp_noise);
            cmp_a <= #(settle_ps(input_a)) input_a > 0.0;
        end
        if (cmpen_b && !pd_ana) begin
            input_b = top_b - dac_voltage(dac_b, 1'b1) - threshold_b + gaussian(cmp_noise);
            cmp_b <= #(settle_ps(input_b)) input_b > 0.0;
        end
    end

endmodule
