=============================
athwart: design failures log
=============================

Each failure met while the macro was built is kept here with its symptom,
cause, fix and the run that showed it.

1. Sequencer phases scrambled in co-simulation
==============================================

Symptom
   In the first whole-converter run (``signoff sim signoff/athwart.toml
   adc_sine --corner typ``) slave_a never rose, share_a was high for a whole
   sampling period and the SNDR read -11.6 dB. The same RTL gave the planned
   phase table in an Icarus simulation.

Cause
   The sequencer left ngspice through one 35-bit output vector. The d_cosim
   shim that vlnggen compiles builds each bit mask as ``1 << i`` on a 32-bit
   int, so bits 32 to 34 (slave_a, slave_b, share_a) and the bits read
   through them were wrong.

Fix
   The wrapper has two output vectors of at most 32 bits (``word`` and
   ``drive``). The d_cosim node list follows the order of Verilator's
   header, which the Makefile checks after every build.

Run
   ``signoff sim signoff/athwart.toml adc_sine --corner typ`` before and
   after the fix, and a stub deck that printed the edges of every phase.

2. CDAC settling of 2.1 ns at the slow corner
=============================================

Symptom
   A code step settled to 0.25 LSB only 2.1 ns after the code input
   switched, against 0.9 ns.

Cause
   The NMOS drivers (0.03 um per unit) had only vddd less vrefn of gate
   drive, with body effect, and coupled bottom plates overshot to about
   1.0 V.

Fix
   Drivers of 0.16 um (NMOS) and 0.14 um (PMOS) per unit: 0.74 ns.

Run
   ``signoff sim signoff/athwart.toml cdac_settle --corner slow`` (settle_ns).

3. StrongARM decision of 0.97 ns at the cold corner
===================================================

Symptom
   With the NOR latch on the StrongARM outputs the decision took 0.91 to
   0.97 ns at the cold corner, against a 0.8 ns target and capture at
   1.25 ns, and one +2 mV decision at the fast corner came out low.

Cause
   At 1.08 V on the ss corner the supply is about two thresholds, so the
   cross-coupled pair regenerates slowly. The NOR inputs sat on the
   regenerating nodes and loaded them according to the held state.

Fix
   An inverter on each StrongARM output ahead of a NAND SR latch keeps the
   latch off the regenerating nodes. The decision takes 0.31 ns (fast) to
   0.96 ns (cold), inside the 1.25 ns capture. A double-tail comparator
   reached 0.73 ns but was not kept, because the block is specified as a
   StrongARM. The 0.8 ns target is missed at the cold corner, which leaves
   0.29 ns of margin to the capture edge.

Run
   ``signoff sim signoff/athwart.toml comparator --corner cold`` and
   ``--corner fast`` (decision_ns, wrong_decisions).

4. Share switch unable to finish sharing at the slow corner
===========================================================

Symptom
   THD of -30.6 dBc at the slow corner; the p-side top plate stopped near
   0.44 V.

Cause
   With 4 um devices at 1.08 V and 105 C, both devices of the transmission
   gate sit at threshold near 0.5 V.

Fix
   32 um NMOS and 32 um PMOS with stronger phase drivers: -64.9 dBc.

Run
   ``signoff sim signoff/athwart.toml sampler --corner slow`` (thd_db).

5. Operating point failure of the sampler at the cold corner
============================================================

Symptom
   "Transient op failed, timestep too small" in the sampler bench.

Cause
   The boost, hold and selector nodes have no DC path.

Fix
   ``rshunt=1e12`` in the sampler deck.

Run
   ``signoff sim signoff/athwart.toml sampler --corner cold``.

6. Device stress of the bootstraps above 1.32 V (open)
======================================================

Symptom
   stress_v of 1.37 V (slow) to 1.48 V (fast), all drain-source peaks.

Cause
   The gate-relief NMOS, whose gate sits at vdda, conducts only once its
   source is below vdda less a threshold while the boosted gate starts at up
   to vin plus the boost, and the smallest delay inverters are kicked above
   vdda by the NAND they drive. A bottom-plate reset released as the boost
   capacitor started charging the gate took the bottom plate to -0.30 V
   (1.59 V on one device) until the reset was retimed by two delayed copies.

Fix
   Open. The row sampler_stress is on the pending list with its figure.

Run
   ``signoff sim signoff/athwart.toml sampler --corner fast`` (stress_v).

7. Whole-converter run time
===========================

Symptom
   One adc_sine run took 25 to 28 CPU-minutes against a budget of 8, and
   CI took 62 minutes on 8 cores.

Cause
   ngspice reduces trtol to 1 for any circuit with XSPICE devices (the
   bridges and d_cosim), so about 400 PSP transistors were evaluated at
   87,000 time points. Device evaluation takes 90% of the time, so neither
   the solver nor a larger maximum step alone helps much.

Fix
   ``.options method=trap xtrtol=7`` in the whole-converter decks, 10 ps
   dac_bridge edges (50 ps stopped a run with "timestep too small") and a
   1 ns maximum step. The same typical run, landed netlists and sequencer,
   under each setting:

   .. list-table::
      :header-rows: 1

      * - settings
        - time points
        - CPU time
        - SNDR
        - words differing from gear
      * - gear, trtol 1, 1 ps edges, 0.1 ns maximum step
        - 87,010
        - 1,587 s
        - 49.79 dB
        - (reference)
      * - trap, xtrtol 7, 1 ps edges, 0.1 ns maximum step
        - 31,983
        - 684 s
        - 50.08 dB
        - 2 of 68, by 1 LSB
      * - trap, xtrtol 7, 10 ps edges, 1 ns maximum step (taken)
        - 28,941
        - 656 s
        - 49.90 dB
        - 4 of 68, by 1 LSB

   The three ran together with eight other runs on eight cores. An ideal
   8-bit quantiser at -1 dBFS reads 47.8 to 51.1 dB in a 64-point record
   as amplitude, offset and phase move by fractions of an LSB, so these
   moves are quantisation, not error. KLU saved 1% on a 150 ns cut and was
   not taken.

Run
   ``signoff sim`` of adc_sine at typ with each setting, the codes of the
   three runs compared word by word at the same strobe instants, and
   ``rusage all`` for the time points. Every corner and seed then ran with
   the taken settings in CI.

8. Full scale short of 2.0 Vpp and clipping at the fast corner
==============================================================

Symptom
   In the first CI run of signoff the 1.8 Vpp sine spanned codes 5 to 250
   at typ, and at the fast corner with mismatch seed 1 (channel offsets of
   7.2 and 3.8 LSB) it clipped at 255 and the SNDR fell to 41.2 dB.

Cause
   The references (0.512 V apart) were set from the sampler bench's gain
   alone. The whole converter reads 1.88 Vpp full scale with them, and the
   untrimmed comparator offset of the mismatch seeds pushes the peak code
   past full scale.

Fix
   0.545 V between the references (vrefp 0.8725 V, vrefn 0.3275 V) for
   2.0 Vpp.

Run
   ``signoff run signoff/athwart.toml`` in CI, items sndr_corners at fast
   and sndr_typ (codes.txt of each run).

9. Sampler operating point failing at the cold corner in CI
===========================================================

Symptom
   The first CI run of signoff stopped the sampler bench at the cold
   corner with "Transient op failed, timestep too small" (trouble with node
   vrefp), so sampling_thd had no figure there.

Cause
   The 1 Tohm leak on every node (failure 5) did not bring the operating
   point of the undriven boost, hold and selector nodes to convergence at
   0 C on the ss corner.

Fix
   A 1 Gohm leak (``rshunt=1e9``), which moves a held sample by about 20 uV
   in a sampling period. An operating point alone converged with it and
   failed with the old value at the same corner.

Run
   ``signoff run signoff/athwart.toml`` in CI (sampler at cold), then
   ``signoff sim signoff/athwart.toml sampler --corner cold``.

10. First valid word depending on the release phase
===================================================

Symptom
   With pd released at 325.3 ns instead of 320.3 ns at typ (0.7 ns before
   a sampling instant), adc_wake read 0 LSB of error but wake_valid = 0
   and first_valid_instant = 5.

Cause
   The sequencer counted sampling instants from its synchronised pd, two
   clk edges after the pin. A release less than one tick before an instant
   lost that instant from the count, although its conversion and the word
   of the fourth instant came out right.

Fix
   The count starts at the clk edge that first samples the release, one
   edge before idle falls. clks_fell, already synchronised, tells whether
   that edge was an instant. The word of the fourth instant after the
   release at the pin is now valid at every phase outside pd's setup and
   hold window.

Run
   An Icarus run of the sequencer alone with the release stepped by 0.5 ns
   over a whole sampling period: the first valid word was that of the fifth
   instant for the five releases in the 2.5 ns before an instant with the
   old count, and of the fourth everywhere with the new one. adc_wake now
   releases pd 0.7 ns before an instant in CI, and ``make wake-sweep`` runs
   the five ticks before it (doc/corner_runs.rst).

11. DAC update path faster in co-simulation than the kit's gates
================================================================

Symptom
   The co-simulation gave the sequencer 0.30 ns from the clk pin to its
   outputs at 1.08 V, while the kit's Liberty gives about 0.63 ns for an
   inverter, two clock-tree buffers and sg13g2_dfrbpq_1 at the slow corner
   with a 5% derate, before the output buffer.

Cause
   The delay was set from the settling budget of the CDAC rather than from
   the gates that the sequencer is built from. The library has only
   rising-edge flip-flops, so the falling-edge SAR registers need the
   inverted clock and a tree.

Fix
   benches/harness.spice takes each supply's Liberty sum: 0.63 ns at
   1.08 V, 0.41 ns at 1.20 V and 0.27 ns at 1.32 V, with the kit's
   sg13g2_buf_2 simulated after it.

Run
   ``signoff sim signoff/athwart.toml adc_sine --corner slow --samples 0``
   with the landed CDAC and 0.63 ns: 47.3 dB (47.5 to 49.4 dB with 0.30 ns
   in the landed CI run), the code reaching the CDAC about 0.47 ns before
   the next rising clk edge.
