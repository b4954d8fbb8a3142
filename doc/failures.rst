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
   stress_v of 1.37 V (slow), 1.41 V (typ), 1.43 V (cold) and 1.48 V
   (fast) in the landed design, all drain-source peaks.

Cause
   Three mechanisms. At the fast corner the reset NAND's upper NMOS, still
   conducting while its lower input fell, carried delay_4 up to 1.48 V.
   Mpass and the slave selectors stayed on, held by Mpull and Mlower, while
   the boosted gates discharged, so the boost capacitors drained and their
   bottom plates went to -0.23 V, which put 1.46 V on Mpull_up and
   Mlower_up (and pulled inp down by about 30 mV at the instant). At the
   slow and cold corners the gate-relief NMOS, gate at vdda, peaked at
   1.37 and 1.43 V, because its source was pulled down before the boosted
   gate followed.

Fix
   Three attempts, each run on 120 ns cuts of the sampler deck with every
   device node written, then on full runs.

   1. Isolating the boost capacitor at the hold edge. Moving delay_2 to
      the top of the reset NAND left its stack node floating and kicked to
      -0.19 V (1.51 V on Mrest_late_na), and removing the selector's hold
      NMOS left the lower selector's midpoint near the boost level (1.44 V).
      Both were undone. Only the pass holds (Mpull) were removed, and a
      clks-driven PMOS (Mpull_fast) now lifts pull ahead of the discharge,
      which moved the master's bottom-plate minimum from -0.23 to -0.05 V.
   2. Wider relief devices. With 24 um and 16 um relief NMOS and the old
      0.5 um clamps, the clamps took about 400 ps to return the midpoints to
      vdda, the rising gates drained the shared boost into them and 1.42 V
      appeared on Mlower_kick. Clamps of 1.5 to 3 um fixed that, and the
      master's relief went to 40 um (1.27 V at cold on the cut).
   3. Cutting the slave's upper selector at opening with a 3 um Mupper_on
      and a 0.5 um Mupper_off left the upper gate near the boost level
      (1.74 V on Mgap_cut_a_p at slow). Undone.

   The design kept from these, with the slave pair's Mpull restored
   (note 16), reads 1.245 V (slow), 1.315 V (cold), 1.332 V (typ) and
   1.418 V (fast), with THD of -63.2 to -73.1 dBc. The sampling edge is
   30 to 60 ps later than before (149 ps from clks to the gate at typ),
   because the wider relief drain loads the gate.

   The row stays open, with the analysis that follows. Its bound equals
   the highest supply. At the fast corner the kit buffers that drive the
   ports overshoot to 1.36 to 1.37 V (slave_a, clks, share), so the gate
   of any device on those ports sees 1.37 V, every rail-to-rail inverter
   inside the cells overshoots by 30 to 60 mV, and Menable_p alone sees
   vdda less pd_ana. No CMOS logic on vdda gets under 1.32 V at 1.32 V.
   The peak that the circuit still owns is the slave's lower node, kicked
   as a slave opens while its selectors stay on during the gate discharge,
   which also kicks mp and mn by about 0.2 V.

Run
   ``signoff sim signoff/athwart.toml sampler --corner CORNER --samples 0``
   at every corner, ``--samples 2`` at slow, and ``signoff sim
   corners/crossed.toml sampler`` at ss_high_cold, sf_high_cold,
   fs_high_cold and ff_passive_wcs (stress_v, thd_db, image_dbc).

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
   ``.options method=trap xtrtol=7 xmu=0.49`` in the whole-converter
   decks, with the 1 ps bridge edges and the 0.1 ns maximum step kept. The
   same typical run of the landed netlists under each setting is compared
   in the table below. Words are compared at the same sampling instants,
   and the SNDR of the last two rows is over the 64 instants of their own
   record (one instant earlier, from the wake count of note 10), on which
   the gear run reads 49.79 dB as well.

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
      * - trap, xtrtol 7, 10 ps edges, 1 ns maximum step
        - 28,941
        - 656 s
        - 49.90 dB
        - 4 of 68, by 1 LSB
      * - trap, xtrtol 7, 1 ps edges, 1 ns maximum step
        - 30,412
        - 571 s
        - 49.22 dB
        - 4 of 67, by 1 LSB
      * - trap, xtrtol 7, xmu 0.49, 1 ps edges, 0.1 ns maximum step
          (taken)
        -
        - 564 s
        - 48.91 dB
        - 7 of 67, by 1 LSB

   The runs shared eight cores with six to ten other runs, so their times
   compare only roughly. An ideal 8-bit quantiser at -1 dBFS reads 47.8 to
   51.1 dB in a 64-point record as amplitude, offset and phase move by
   fractions of an LSB, so these moves are quantisation, not error. KLU
   saved 1% on a 150 ns cut and was not taken. With 10 ps edges and the
   1 ns step the fast corner stopped at 861 ns with "timestep too small",
   while 1 ps edges with the 1 ns step (30,959 points, 810 s) and 10 ps
   edges with the 0.1 ns step ran through there. Gear with xtrtol 7 took
   39,372 points at the fast corner. Once the CDAC and comparator of notes
   12 and 14 were in, the 1 ns step stopped the typical run at 199 ns with
   "timestep too small" too, while xmu 0.49 (trap damped slightly towards
   backward Euler) and the 0.1 ns step each ran past it, so both are
   taken.

Run
   ``signoff sim`` of adc_sine at typ with each setting (the last one with
   ``--at seq_delay=0.25n``, the landed sequencer delay), the codes
   compared word by word at the same strobe instants, and ``rusage all``
   for the time points. The fast corner ran with three settings the same
   way.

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
   in the landed CI run). With the output buffer the code then reaches the
   CDAC about 0.46 ns before the next rising clk edge (note 12).

12. CDAC settling over the window that the sequencer leaves
===========================================================

Symptom
   With the code reaching the CDAC about 0.8 ns after the falling clk edge
   at the slow corner (0.63 ns of sequencer and 0.16 ns of output buffer),
   the landed CDAC settled to 0.25 LSB in 0.74 ns (slow) and 0.76 ns
   (cold), against about 0.46 ns left before the comparator fires.

Cause
   At ss, 1.08 V and 0 C an inverter stage costs about 21 ps plus 17 ps per
   unit of fan-out. The n side needs an odd number of stages. The driver
   NMOS, source at vrefn, has only about 0.2 V of overdrive and turned on
   only near the top of its gate swing, so pull-downs lagged pull-ups by
   about 80 ps and the bottom plates overshot. The MSB code pin loaded its
   buf_2 with 76 to 83 fF. The 10 ohm references alone cost about 45 ps.

Fix
   Three attempts at cold: one pre-driver per side with drivers of
   0.55/0.32 um per unit (0.530 ns), split and skewed driver gates
   (0.484 ns), then an n-side pull-down assist with a 0.75 um NMOS
   (0.474 ns). The cell kept has one input inverter per bit (the only load
   on the code pin, 15 fF on the MSB), separate skewed pre-drivers for each
   driver gate, the assist, and driver NMOS at L 0.2 um, which gives more
   current per um than L 0.13 um at this overdrive (40.5 against 26.8 uA/um
   at ss and 0 C). It settles in 0.23 ns (fast) to 0.44 ns (cold). A
   reduced-swing pre-driver with its source at vrefn was tried on a deck of
   its own and took 1.42 ns, because its pull-down was as weak as the
   driver's.

Run
   ``signoff sim signoff/athwart.toml cdac_settle --corner CORNER`` at
   every corner and ``signoff sim corners/crossed.toml cdac_settle`` at
   every crossed corner (settle_ns).

13. Reference decoupling lengthening the CDAC settling
======================================================

Symptom
   A cap_cmim across vrefp and vrefn inside the CDAC lengthened settling
   at cold from 0.442 ns to 0.470 ns (0.6 pF), 0.702 ns (5.4 pF) and
   1.22 ns (33.8 pF).

Cause
   The capacitor recharges through the bench's 10 ohm source more slowly
   than the drivers settle. Its sag stays under 0.25 LSB only above about
   150 pF.

Fix
   No decoupling inside the cell.

Run
   ``signoff sim signoff/athwart.toml cdac_settle --corner cold`` with
   each capacitor.

14. Comparator offset of up to 7 LSB
====================================

Symptom
   In the first CI run a channel's offset before trim reached 7.1 LSB on
   one mismatch seed, over half of the 13 LSB left above a -1 dBFS tone.
   The new offset bench read a sigma of 12.0 mV (2.99 LSB) over eight
   seeds at typ, and up to 32.7 mV at fast.

Cause
   The input pair was of minimum length. The kit gives every instance a
   length sigma of 2 nm whatever its size, so at 0.13 um the length term
   dominates: 2 nm on one input device moved the offset by 4.45 mV. The
   cross-coupled PMOS reach the input at a gain of 0.55, because the input
   pair has a gain of only about 2 before they conduct, and the
   cross-coupled NMOS at 0.19 to 0.24. These sensitivities were found by
   deterministic length and gate-voltage steps at typ, because ``mm_ok=0``
   on one instance shifts the draws of every later one.

Fix
   Input pair 12/0.26 um, cross-coupled PMOS 4/0.15 um and NMOS 2/0.26 um,
   faster output inverters and clock gate. The sigma over the same eight
   seeds fell to 6.26 mV (1.58 LSB), largest 2.45 LSB, and the decision at
   2 mV takes 0.37 ns (fast) to 0.95 ns (cold). The input capacitance
   rose from 7.5 to 14.2 fF per plate. Sizings that missed the cold
   decision time on the way: the input pair at 8/0.26 um alone (1.051 ns),
   with cross-coupled PMOS at 0.18 um (1.177 ns), a 16 um or 4 um tail
   (1.062 and 1.092 ns), 6 um cross-coupled NMOS (1.125 ns) and a larger
   NAND latch (1.18 ns). At fast the offset is about twice that at typ
   (4.19 LSB on one seed), because the larger overdrive lowers the input
   pair's gain ahead of the latch. That stays open, and the own row
   comparator_offset holds 3 LSB at typ only.

Run
   ``signoff sim signoff/athwart.toml comparator_offset --corner typ
   --samples 8`` before and after, ``--samples 2`` at cold and fast, and
   the comparator bench at every corner and crossed corner.

15. Offset bench reading the offset of held plates
==================================================

Symptom
   With the top plates held by the ramp's switches during the decision,
   the bench read +0.4 mV of offset without mismatch, turning to -0.4 mV
   with code 0111_1111.

Cause
   The comparator's kickback meets a CDAC whose bottom plates sit on
   unlike NMOS and PMOS drivers, so the offset depends on the code. In the
   converter the plates float during the decision and see the kickback.

Fix
   The switches copy the ramp onto the plates in the clk-low half only,
   and the plates float from 0.33 ns before each rising edge.

Run
   A deck of the offset bench with and without the floating plates, no
   mismatch, at typ.

16. Near-full-scale DC input read at half its value at the cold corner
======================================================================

Symptom
   adc_wake at cold read code 179 to 182 for the 0.85 V input in both
   runs, against 238 at every other corner, after the stress changes of
   note 6. adc_sine and the sampler bench, both on a sine, still passed at
   cold.

Cause
   The slave pair's Mpull, which holds the boost capacitor's pass PMOS on
   while a slave tracks, had been removed against the stress of the gate
   discharge. With the input held near full scale, nothing pulled the pass
   gate down once the bottom plate had risen, so the shared boost gate
   stayed short of its full value at the slow, cold corner. A sine
   resets that node on every low swing, which is why only a DC input
   showed it.

Fix
   The slave pair's Mpull is back at 1 um, with Mpull_up at 0.5 um and
   Mpass_off at 2 um as before. The master switch keeps its own changes.

Run
   ``signoff sim`` of adc_wake at cold with one cell at a time swapped for
   its earlier netlist: new master with the earlier slave pair read 238,
   the earlier master with the new slave pair 179 to 182. With the slave
   pair mended, 238 in both runs.

17. Sampler run time
====================

Symptom
   A sampler run took 12.4 to 13.9 CPU-minutes in CI, and CI runs the
   bench twelve times, against about 6 CPU-minutes a run that the budget of
   220 CPU-minutes leaves for it.

Cause
   About 84% of the time points of a run are steps under the 0.1 ns
   maximum, nearly all of them in the nanosecond after each of the 16
   phase edges of a 25 ns frame. Truncation error sets those steps, and with
   second-order integration a step grows only with the cube root of the
   tolerance. Device charges under 1e-13 C limit them, because raising
   chgtol from 1e-14 to 1e-13 C removed 42% of the iterations. Those charges
   set the sampling edge, which reaches the image directly.

Fix
   Gear at reltol 2e-4 (from 1e-4), with only the device nodes of the
   stress figure and the top plates saved. It takes 18% fewer Newton
   iterations at typ and 21% fewer at slow. The table below compares it
   with reltol 1e-4 and with a run at halved tolerances (reltol 5e-5,
   abstol 5e-13 A, vntol 0.5 uV, chgtol 5e-15 C), on the same netlists.

   .. list-table::
      :header-rows: 1

      * - settings
        - corner
        - iterations
        - CPU time
        - THD
        - image
        - stress
      * - gear, reltol 1e-4
        - typ
        - 146,714
        - 447 s
        - -73.13 dBc
        - -84.84 dBc
        - 1.3320 V
      * - halved tolerances
        - typ
        - 206,423
        - 738 s
        - -72.65 dBc
        - -87.14 dBc
        - 1.3337 V
      * - gear, reltol 2e-4 (taken)
        - typ
        - 120,402
        - 417 s
        - -73.56 dBc
        - -84.20 dBc
        - 1.3310 V
      * - gear, reltol 1e-4
        - slow, seed 1
        - 139,531
        - 428 s
        - -68.75 dBc
        - -78.09 dBc
        - 1.2493 V
      * - halved tolerances
        - slow, seed 1
        - 200,648
        - 718 s
        - -68.89 dBc
        - -77.16 dBc
        - 1.2503 V
      * - gear, reltol 2e-4 (taken)
        - slow, seed 1
        - 110,795
        - 378 s
        - -69.70 dBc
        - -78.08 dBc
        - 1.2482 V
      * - gear, reltol 1e-4
        - slow, seed 2
        - 139,528
        - 457 s
        - -68.31 dBc
        - -69.71 dBc
        - 1.2451 V
      * - halved tolerances
        - slow, seed 2
        - 200,883
        - 663 s
        - -68.59 dBc
        - -70.08 dBc
        - 1.2474 V
      * - gear, reltol 2e-4 (taken)
        - slow, seed 2
        - 111,050
        - 373 s
        - -68.33 dBc
        - -69.23 dBc
        - 1.2439 V
      * - gear, reltol 2e-4 (taken)
        - cold
        - 121,429
        - 444 s
        - -62.93 dBc
        - -84.89 dBc
        - 1.3140 V
      * - gear, reltol 2e-4 (taken)
        - fast
        - 115,375
        - 439 s
        - -67.34 dBc
        - -93.65 dBc
        - 1.4187 V

   Against reltol 1e-4 the taken setting moves THD by at most 0.95 dB,
   the image by at most 0.64 dB and the stress by at most 1.2 mV, and
   seed 2, the worst image of the eight CI seeds, by 0.02 dB, 0.48 dB and
   1.2 mV. At cold the CI run of reltol 1e-4 read -63.2 dBc and 1.315 V.
   Against the halved run it moves the typical image by 2.9 dB, where
   reltol 1e-4 itself moves it by 2.3 dB. An image of -85 dBc is about
   25 uV at the top plates, at the floor of step error, and the row is
   judged at slow, where every setting above agrees within 1 dB.

   The cut falls short of 6 CPU-minutes. From the iteration counts, a CI
   run under the load of the last one should take 10 to 11.5 CPU-minutes.
   Settings that cut more moved a figure too far, as listed below at typ.

   .. list-table::
      :header-rows: 1

      * - settings
        - iterations
        - THD
        - image
        - stress
        - why not taken
      * - gear, reltol 1e-4, chgtol 1e-13
        - 85,369
        - -70.40 dBc
        - -72.55 dBc
        - 1.3278 V
        - image 12 dB up
      * - trap, reltol 1e-4, chgtol 1e-13
        - 69,628
        - -75.37 dBc
        - -63.14 dBc
        - 1.3262 V
        - image 22 dB up
      * - trap, reltol 2e-4
        - 91,225
        - -75.83 dBc
        - -87.21 dBc
        - 1.3272 V
        - THD 3.2 dB from the halved run, stress 4.8 mV down
      * - trap, reltol 1e-3, trtol 1.4
        - 87,792
        - -75.80 dBc
        - -86.08 dBc
        - 1.3273 V
        - as trap at reltol 2e-4
      * - trap, reltol 2e-4, 1 ns maximum step
        - 79,079
        - -75.28 dBc
        - -84.41 dBc
        - 1.3272 V
        - THD 2.6 dB from the halved run, stress 4.8 mV down
      * - trap, reltol 1e-4
        - 112,731
        - -73.97 dBc
        - -87.26 dBc
        - 1.3331 V
        - THD 1.3 dB from the halved run
      * - gear, reltol 1e-4, KLU, 1 ns maximum step
        - 136,498
        - -74.29 dBc
        - -85.82 dBc
        - 1.3320 V
        - 7% fewer iterations, no less CPU time, THD 1.2 dB
      * - gear, reltol 1e-4, maxord 3
        - 146,714
        - -73.13 dBc
        - -84.84 dBc
        - 1.3320 V
        - the same run as maxord 2

   Trap at reltol 1e-4 took 23% fewer iterations and stayed within
   0.7 dB and 2.3 mV of both references at slow (seeds 1 and 2), and
   read -62.64 dBc at cold. It was not taken because of its typical THD.

Run
   ``signoff sim`` of the sampler bench under each setting at typ, at slow
   with ``--samples 2`` (seeds 1 and 2), and the taken setting and trap at
   reltol 1e-4 at cold and fast. Iterations are ngspice's "Total
   iterations" and CPU time its "Total analysis time". Between 4 and 11
   runs shared the eight cores, so the iteration counts compare better
   than the times.

18. Whole-converter words moved by a larger xtrtol
==================================================

Symptom
   With xtrtol raised from 7 to 10, adc_sine took 7% fewer time points at
   typ and 11% fewer at fast, but 7 words at typ and 16 at fast differed
   by 1 LSB from the run at xtrtol 7. At xtrtol 14 (with KLU) 18 words
   differed at fast and the SNDR there fell from 47.94 to 46.90 dB.

Cause
   xtrtol scales the truncation tolerance as trtol does, so it moves the
   held samples at the top plates. Against a run at xtrtol 3.5, xtrtol 7
   differs in 6 words at typ and 12 at fast, xtrtol 10 in 11 and 28, and
   xtrtol 14 in 5 and 24. At fast, xtrtol 10 and 14 differ from the
   tighter run in twice as many words as xtrtol 7, which is itself not
   settled there to within a few words.

Fix
   None. adc_sine keeps xtrtol 7. The runs are listed in the table below,
   every differing word by exactly 1 LSB.

   .. list-table::
      :header-rows: 1

      * - settings
        - corner
        - time points
        - CPU time
        - SNDR
        - words differing from xtrtol 7
      * - xtrtol 7 (kept)
        - typ
        - 27,239
        - 613 s
        - 48.88 dB
        - (reference)
      * - xtrtol 3.5
        - typ
        - 36,502
        - 863 s
        - 48.43 dB
        - 6
      * - xtrtol 10
        - typ
        - 25,274
        - 586 s
        - 47.95 dB
        - 7
      * - xtrtol 14, KLU
        - typ
        - 21,857
        - 468 s
        - 48.73 dB
        - 3
      * - xtrtol 7 (kept)
        - fast
        - 29,171
        - 637 s
        - 47.94 dB
        - (reference)
      * - xtrtol 3.5
        - fast
        - 37,293
        - 875 s
        - 48.16 dB
        - 12
      * - xtrtol 10
        - fast
        - 25,891
        - 545 s
        - 48.30 dB
        - 16
      * - xtrtol 14, KLU
        - fast
        - 23,447
        - 588 s
        - 46.90 dB
        - 18

   xtrtol 10 also ran through at slow (21,252 points, 49.06 dB) and cold
   (21,234 points, 48.89 dB) without "timestep too small".

Run
   ``signoff sim`` of adc_sine under each setting at typ and fast, and
   xtrtol 10 at slow and cold, with trap, xmu 0.49 and reltol 1e-3 as in
   the deck. The 64 recorded words were compared at the same strobe
   instants. Between 4 and 11 runs shared the eight cores.

19. Drawn devices four to ten times too wide
============================================

Symptom
   The first LVS of the drawn sampler matched every net and failed on
   size: XMswitch_p drawn at W = 64 um against 16 um, XMrelief_p at
   400 um against 40 um.

Cause
   The kit's MOS generator takes ``w`` as the width of one finger. The
   layout script passed the device's total width with its finger count.

Fix
   The script's device table keeps total widths and divides by the finger
   count before it calls the generator.

Run
   ``signoff run signoff/sampler.toml --only drawn`` before and after.

20. Hold units shorted to ground by a Metal5 column
===================================================

Symptom
   LVS found 6 capacitors where the schematic has 8, with four hold
   nets merged into vss and four hold units with both plates on vss.

Cause
   The column of each upper hold unit drops beside the lower unit. The
   search for a free column position, which keeps clear of the Metal4
   drain and source columns below, moved it sideways onto the merged
   Metal5 bottom plate of the hold units.

Fix
   The side columns search outwards only, away from the array.

Run
   ``signoff run signoff/sampler.toml --only drawn`` and the extracted
   netlist from ``signoff extract signoff/sampler.toml sampler``.

21. Channel A lost its sample at the cold corner once drawn
===========================================================

Symptom
   On the extracted network the gain of channel A at cold fell to 0.26
   to 0.34 against 0.51 on the schematic (sampler_gain, 29% to 75% gain
   mismatch). Its slave gate reached 1.05 V where channel B's reached
   1.52 V, and its selector stayed half on, with the upper PMOS gate at
   0.95 V under a 1.49 V boost.

Cause
   The wiring loaded the bootstrapped nodes far beyond the schematic's
   estimates. Every drain and source strip rose to its track on its own
   Metal4 column, so multi-finger devices ran drain and source columns side
   by side for up to 30 um (48 fF between hold_a and top_a, 27 fF between
   gate_a and mp), and analog tracks ran beside each other at minimum
   space (7.7 fF between upper_a and the boost bottom plate, which kicks
   the selector off as the input rises). The shared boost of 16 um kept
   too little of vdda on the slave gate against 50 to 110 fF of gate
   wiring. A schematic run with 40 fF on each slave gate, 60 fF on the
   boost top and 15 to 20 fF on the selector nodes failed at cold the same
   way, and passed with the boost capacitor at 24 um.

Fix
   Multi-finger devices strap their drain and their source strips with
   two Metal4 bars and send one column per net. Analog tracks have an
   empty row on each side. The shared slave boost is 24 um square
   (870 fF), which raises the schematic's bootstrap stress to 1.35 to
   1.44 V (sampler_stress, still on the pending list). Channel logic and
   the boost NAND sit next to the slaves on both sides, so idle_a and
   idle_b reach the NAND alike. At 16 um the drawn network still read
   0.80% (slow) and 1.77% (cold) gain mismatch with every wiring change
   below in place.

Run
   ``signoff run signoff/sampler.toml --only spec`` after each step:
   cold gain of channel A 0.26, 0.34, 0.22, then 0.518 with channel B at
   0.518; the schematic runs with added capacitance in build/exp.

22. Channel gain mismatch of 0.3 to 5% in the drawn network
===========================================================

Symptom
   With both channels sampling, sampler_gain read 0.23 to 5.1% between
   the channels' gains at typ and fast, against the plan's 0.2%.

Cause
   The two hold nodes carried unequal wiring. hold_a's track ran two rows
   from mp over a longer stretch than hold_b's (11 fF against 6 fF), a
   boosted gate track ran beside one hold track, and the boost top plate
   coupled 4 fF more into hold_b. A difference of 5 fF in total hold
   capacitance alone moves a channel's gain by about 0.4%.

Fix
   The slave's gates, mp and both hold nets take the rows next to the
   devices, in that order, so the gate and mp columns stop before the hold
   columns go on. Both hold tracks run over the same extent, and each lies
   between two vss shield tracks joined to vss by one Metal4 jumper.

Run
   ``signoff run signoff/sampler.toml --only spec`` after each step:
   5.1%, 1.25%, 0.58%, 0.48%, 0.31% and 0.51% worst, then 0.004% (typ),
   0.085% (slow), 0.03% (cold) and 0.05% (fast).

23. Sampling THD of the drawn network at -39 dBc
================================================

Symptom
   On the extracted network the sampler bench read THD -58.2 dBc at typ,
   -50.9 at slow, -38.9 at cold and -42.4 at fast, against -63.2 to -73.1
   dBc on the schematic and the row's -52 dBc. The image stayed at -54.9
   to -61.7 dBc, inside its -50 dBc.

Cause
   The control nets that run the length of the channel carry 30 to 80 fF
   of wiring (boost 77 fF, idle_a 79 fF, the master's hold 70 fF), and
   the delay chains 20 to 45 fF, against 1 to 5 fF of gate load that their
   0.3 to 2 um devices were sized for. At cold the slave boost's rest_late
   fell 2.25 ns later than on the schematic, after the boost gate had
   risen, so the bottom-plate switches overlapped and pulled mp to 0.09 V,
   and the slave gate reached its boosted level 4 ns late. At fast the
   hold node after the slave opens differed from the schematic by up to
   50 mV from sample to sample.

Fix
   Not found in this landing. The logic's own nets moved to rows next to
   the bottom row (delay nets 20 to 45 fF down to 6 to 21 fF), with no
   change in THD (-39.1 at cold, -42.7 at fast). Drivers of the long
   control nets at two to three times their width gave -39.9 dBc at cold
   and -51.7 at fast. The converter's benches keep simulating the
   schematic, and sampler_extracted stays on the pending list.

Run
   ``signoff sim signoff/athwart.toml sampler --corner typ,slow,cold,fast``
   with the layout key set, in build/exp/sampler_ext3 and sampler_ext4,
   and the upsized drivers in a copy (build/exp/up1 there), on
   2026-12-20; a 200 ns cut of the bench at fast with the inner nodes
   written, schematic against extraction.

24. Two whole-converter seeds stopped with "timestep too small"
===============================================================

Symptom
   In the CI run of 2026-12-20 that first had the two-unit hold
   capacitors and the 24 um slave boost, adc_sine stopped at cold, seed 2,
   on its initial time point, and at typ, seed 2, at 466 ns, both with
   "timestep too small". The other seven runs converted (49.1 dB at typ).

Cause
   Splitting the hold capacitors adds mismatch draws, so seed 2 draws a
   new set of values. The bootstrap's boost, hold and selector nodes have
   no DC path, which the sampler bench already met at cold. Gear with the
   same tolerances stopped at the same initial point at cold.

Fix
   The deck gives every node a 1 Gohm leak (``rshunt=1e9``), as the
   sampler bench does. It moves a held sample by about 20 uV a period.

Run
   ``signoff sim`` of adc_sine at typ and cold with two seeds, in
   build/exp/ts: with the leak, 49.1 dB (typ, seed 2) and 49.9 dB (cold,
   seed 2), and the nominal runs unchanged (49.094 dB at typ); with gear,
   cold seed 2 stopped again.

25. The model converted 8% too large a tone
===========================================

Symptom
   The first model of the typical corner read the 64-word tone with an
   amplitude of 108.0 LSB against the transistors' 117.4 LSB. Its words
   differed by up to 13 LSB near the peaks, at the same phase (-19.67
   against -19.68 degrees), so the sampling instant was right and the
   scale was not.

Cause
   The CDAC's weights came from a block run of the sub-DACs and
   comparators alone. In the converter the top plates also carry the
   sampler's share switches and their wiring, which take about 8% off
   every weight: 3.676 mV against 4.005 mV for bit 0 at typ.

Fix
   The weight run (benches/model/cdac_weights.sp) takes the whole core. A
   zero sample is shared onto each sub-DAC, as in a conversion, and the
   bits are then stepped on the floating plates. With those weights the
   model's words differ from the transistors' by at most 1 LSB.

Run
   ``signoff sim signoff/athwart.toml model_blocks --corner typ`` and the
   block runs in build/exp/cb and build/exp/cb2 on 2026-12-20, against the
   words of adc_sine at typ from the CI run of that day.

26. The routed sequencer missed setup at the slow corner
========================================================

Symptom
   The first run of the sequencer through the OpenROAD flow read -0.485 ns
   of setup slack at the slow corner on 63 endpoints. Route and hold were
   clean, and the fast corner met.

Cause
   Every failing path was a half-tick path, from a rising-edge register to
   a falling-edge one or back. Synthesis built the decodes of the tick
   count, of the clks fall and of the bit on trial as if every input
   arrived at once, so the comparator's decision, late in its half tick,
   and the clks fall, sampled on the falling edge, met four to six gates
   and their buffers before the next edge.

Fix
   The RTL registers the next tick (as a count and one-hot), the lock and
   the clks fall at mid-tick, and the bit on trial on the rising edge, so
   that each half-tick path starts from a register. The behaviour is
   unchanged (seq_bench and seq_reset clean). Setup then read -0.083 ns on
   five endpoints, all of them the comparator's capture into the DAC
   registers, which the 0.63 ns DAC bound leaves no room to fix by clock
   latency. seq_setup stays on the pending list (flow/README.md, section
   4).

Run
   ``bash flow/seq_flow.sh`` in build/flow, six recorded attempts on
   2026-12-20, and the CI run of that day (setup_slack_ns -0.0831).

27. Bootstraps lost with 100 fF on every control net
====================================================

Symptom
   With 100 fF to vss on each of the 24 control nets of master_switch and
   slave_pair, the sampler bench read THD -37.95 dBc and image -51.03 dBc
   at cold, against -69.09 and -81.39 dBc on the clean schematic.

Cause
   The order of every bootstrap step is set by counts of inverter delays.
   With the loads, the master's hold_late did not fall during tracking, so
   its switch gate rose only to 1.19 V and mp crept towards the input. The
   drawn layout puts 31 to 79 fF on the same nets, which is why its
   extraction misses THD (note 23).

Fix
   None landed. The three redesigns of notes 28 to 30 were each worse on
   the schematic than the landed cells, so the landed cells stay and
   sampler_extracted stays on the pending list.

Run
   ``make loaded`` (build/loaded) and ``signoff sim signoff/athwart.toml
   sampler --corner cold --samples 0`` (build/base_cold) on 2026-12-20.

28. Master switch ordered by interlock lost 6 to 16 dB of THD
=============================================================

Symptom
   A master switch whose steps wait for sensed nodes read THD -62.95 dBc
   (cold), -58.86 (fast), -53.68 (typ) and -58.49 (slow) at the top plates
   with the landed slave pair, against -69.09, -67.40, -70.05 and -69.75
   dBc for the landed master.

Cause
   Not found. The design grounds the bottom plate only once the switch
   gate is sensed low, through an NMOS whose gate is at vdda, and starts
   the boost only after the bottom plate is released and the relief
   midpoint is back at vdda. bottom_gnd and bottom_in never conducted
   together (the landed master overlaps them by about 70 ps at each
   edge), the gate-to-input voltage at the instant rose from 0.84-0.91 to
   0.92-0.98 V at cold, and with only its own control nets at 100 fF THD
   moved by 1.1 dB. The master's own sample read better at cold (-67.1
   against -63.6 dBc at mp) and worse at fast (-59.3 against -68.2). The
   boost completes about 0.5 ns later, and the clks pin load grew from
   about 9 to 44 fF, both untested. The drivers sized for 80 fF of wire
   (a 14.5 um hold NAND) added about 0.1 mW.

Fix
   Not kept.

Run
   ``signoff sim signoff/athwart.toml sampler --corner cold,fast`` and
   ``--corner typ,slow`` with ``--samples 0`` on the redesigned cell,
   2026-12-20.

29. Slave pair ordered by interlock slowed under load
=====================================================

Symptom
   A slave pair with sensed steps kept its shared boost at 1.0800 V at
   every phase start at cold (1.0606 to 1.0658 V landed) and recharged it
   with a time constant of 0.25 ns (0.96 ns landed). It read THD -67.06 dBc
   at cold, -71.95 at typ and -71.39 at fast, against -69.09, -70.05 and
   -67.40 dBc, and -63.38 dBc at cold with its own control nets at 100 fF,
   3.7 dB down. With 60 fF on its control nets, 20% of the boost on its
   top plates and 126 fF on each hold node it read -55.62 dBc.

Cause
   The selector's latch is sensed on each slave's relief node, which rises
   only to vdda less a threshold (0.58 V at cold). With 60 to 100 fF there
   the latch took 2.0 to 2.5 ns, and the bottom plate rose 3.0 to 3.8 ns
   after the phase edge, so the slave was not yet boosted when the master
   started to track. The cell grew from 130 to 184 MOS.

Fix
   Not kept. A sense of the slave gate through a limiter into a local node
   would take the relief node's load off the latch.

Run
   ``signoff sim signoff/athwart.toml sampler --corner cold|typ|fast
   --samples 0`` on the redesigned cell, and copies with the loads above,
   2026-12-20.

30. Bootstrapped T-switch share leaked at the fast corner
=========================================================

Symptom
   A share of two NMOS in series per side, with a bootstrapped gate
   referred to the grounded midpoint, had no dead band and kept the top
   plates within 0.19 mV a side while the hold re-tracked at cold. It read
   THD -65.19 dBc at cold and -57.21 at fast, against -69.09 and -67.40 dBc
   with the landed transmission gate. With the landed master and the
   redesigned slave pair of note 29 the sampler read -67.70 dBc at typ and
   -64.52 at cold, and the top plates moved by 0.33 LSB at cold; with all
   three redesigned cells, -56.59 and -61.92 dBc.

Cause
   At turn-off the channel charge lowered the top plates' common mode by
   37 mV and pulled the floating midpoint below the lower plate, so the
   top switch conducted again. At 105 C the off switch leaks from the top
   plate into the grounded midpoint (61 nA for 14 um at 0.5 V), 2.5 mV by
   t9.5. The cell has 114 MOS and eight MIM capacitors.

Fix
   Not kept. A midpoint held near the top plates' common mode would cut
   the leakage.

Run
   ``signoff sim signoff/athwart.toml sampler`` at cold and fast with
   ``--samples 0`` on the new cell, and at typ and cold with the landed
   master, 2026-12-20.

31. The redesigned cells drawn 786 to 837 um long
=================================================

Symptom
   The layout script, reading the redesigned cells of notes 28 to 30,
   drew 344 devices DRC and LVS clean in one row 786 to 837 um long,
   against 378 um for the landed 172. The extraction put up to 224 fF on
   a control net (the slave's ground), 213 fF (25%) on a boost top plate,
   and 61 to 236 fF on each hold node depending on the order of the
   groups.

Cause
   One row of devices facing one channel grows with the device count, and
   the redesigns doubled it. Nets shared by both channels of the slave
   pair then run the row's length.

Fix
   None. The redesigned cells were not kept, and a compact floorplan in
   two dimensions, each bootstrap around its own boost capacitor, stays
   on the pending list.

Run
   ``make layouts`` and ``signoff run signoff/sampler.toml --only drawn``
   on the merged cells, and ``signoff extract`` for the wiring, 2026-12-20.

32. Top-plate move read as 6.4 LSB on the schematic
===================================================

Symptom
   The first form of the sampler's top-plate figure, each side alone,
   read 6.39 LSB at cold on the schematic.

Cause
   The other channel's reset and share kick both sides of a channel's top
   plates alike, by up to 12 mV for about 0.1 ns, through the shared 10
   ohm references. The comparator rejects that common mode. The coupling
   that matters, from the hold node re-tracking through the drawn wiring,
   is differential.

Fix
   The figure is taken on the difference of the two sides: 0.039 LSB on
   the schematic and 5.96 LSB on the landed extraction at cold (5.98 LSB
   with the redrawn tracks). The largest move of one side is still
   printed beside it.

Run
   ``signoff sim signoff/athwart.toml sampler --corner cold --samples 0``
   on the schematic (build/base_cold) and with the layout key set
   (build/old_ext_cold), 2026-12-20.

33. Converter rows given as met on the schematic sampling network
=================================================================

Symptom
   The README and the datasheet gave sndr_typ and sndr_corners as met,
   and gave the full scale, the analog power and the image spur, from
   runs that simulate the schematic sampling network. With the drawn
   network extracted and in place, the converter fails sndr_typ at typ
   and sndr_corners at cold and fast, the 1.8 Vpp tone clips at fast,
   the full scale shrinks, the analog power rises, and the image spur
   meets -50 dBc but fails the -58 dBc stretch.

Cause
   Each hold node couples to its own floating top plate through its
   drawn wiring (design review, section 7, finding 24), so the channel's
   next acquisition moves the top plates while bits 1 and 0 are decided.
   The hold nodes' wiring to vss adds to the hold capacitor in the 1:1
   share, which raises the gain to the top plates and so shrinks the
   full scale. Every converter bench of the project simulates the
   schematic sampling network, so no run of the project showed the
   converter's rows with the drawn network.

Fix
   The documents now say, at each of these rows and in the model's
   section, that its figures are the schematic's and that the drawn
   network fails or changes them. The circuit fix is that of
   sampler_extracted on the pending list, not built.

Run
   The whole converter on transistors at typ, slow, cold and fast, with
   the sampling network extracted from layout/sampler.tcl with
   capacitance only (as signoff/sampler.toml extracts it), the CDACs and
   comparators on their schematics and the sequencer co-simulated with
   its routed delays, 2026-12-21. No bench of the project makes this
   run, and its figures are not recorded here.
