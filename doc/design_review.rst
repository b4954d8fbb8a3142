==========================
athwart: design review
==========================

1. Scope
========

The plan of the macro (blocks, ports, timing and budgets) was reviewed
before design work by reviewers who had no part in it and were given only
the requirements and the plan. Each finding below is a concrete failing case
worked through the plan. Section 3 holds the cases of a second reading of the plan against the
specification. Figures marked "in CI" come from the CI run of ``signoff run
signoff/athwart.toml`` on 2026-12-19, and the others from ``signoff sim
signoff/athwart.toml BENCH --corner CORNER``.

2. Findings of the plan review
==============================

The findings are listed in the table below with their fix and the test or
run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - 1
     - Channel A's codes returned to mid code at t0, inside channel B's
       bit-4 decision, and kicked the shared 10 ohm references by 1 to 6 LSB
       at B's top plates.
     - major
     - Codes return to mid code at t9.5 with the latch of bit 0. The reset at
       t0 only grounds the top plates.
     - adc_sine in CI: 49.8 dB at typ (sndr_typ) and 47.0 dB worst over
       every corner and seed (sndr_corners) with this timing.
   * - 2
     - The shared boost node reaches about 2.3 V at the fast corner while
       the idle slave's gate sits at vss, so a single selector PMOS sees
       2.3 V.
     - major
     - Two stacked selector PMOS per slave gate, the midpoint clamped to
       vdda while that slave is idle.
     - sampler prints stress_v at every corner; the own row sampler_stress
       holds it to 1.32 V. Open: 1.37 V (slow) to 1.48 V (fast), drain-source peaks; the row is on the pending list.
   * - 3
     - ngspice defaults d_cosim and bridge delays to 1 ns and dac_bridge's
       high level to 1.0 V; with a logic-made comparator clock the decision
       would be captured 0.1 ns after the comparator fires.
     - major
     - Every XSPICE delay and level is set in benches/harness.spice; the
       comparator gates clk with cmpen inside the cell.
     - adc_sine converts at every corner in CI (47.0 dB worst); the harness
       sets rise, fall and output delays, out_high = vddd and thresholds at
       vddd/2.
   * - 4
     - A PMOS-input StrongARM resets its outputs low, so a NAND latch on
       them is forced every reset half and holds nothing.
     - minor
     - An inverter on each StrongARM output ahead of a NAND SR latch.
     - comparator bench at all four corners: held_errors 0,
       wrong_decisions 0, decision 0.31 ns (fast) to 0.96 ns (cold).
   * - 5
     - sndr_corners had two samples and no corners, so 40 dB would only be
       measured at typ.
     - blocking
     - The locked row lists typ, slow, cold and fast with two seeds each.
     - sndr_corners items at every corner in each CI run of signoff.
   * - 6
     - The CPU budget left out the model, logic, build, drawn block and
       faults, and a fault had no binding row to fail.
     - major
     - Every run is counted; faults aim at pd_current, model_agreement,
       LVS of the drawn block and seq_bench.
     - The CPU time of every bench run is in the README. The pd_current
       fault is in place; the others wait for their parts (pending).
   * - 7
     - At default tolerances ngspice leaves about 2 mV per step at the top
       plates, more than the image and THD limits, and the two channels take
       different steps.
     - major
     - The sampler deck sets gear at reltol 2e-4 and takes its phases from
       bench sources through kit buffers.
     - sampler at slow with reltol halved to 5e-5: THD moved 0.21 dB
       (-64.89 to -65.10 dBc) and the image 0.46 dB (-87.46 to -87.00 dBc).
       At reltol 2e-4, against halved tolerances at slow on seed 2, THD
       moved 0.26 dB and the image 0.85 dB (doc/failures.rst, note 17).
   * - 8
     - pd_ana did not reach the CDAC and the frame kept running in
       power-down, about 26 uA from vrefp into vrefn.
     - major
     - From the first synchronised power-down tick the sequencer holds both
       resets high, every slave, share and cmpen low and both codes at mid
       code.
     - adc_pd at fast in CI: 0.96 uA (pd_current, limit 5 uA). The planted
       fault of finding 10, whose comparator clock gate ignores cmpen,
       reads 201.3 uA.
   * - 9
     - Counting the fourth sample in output words lets any wake latency
       pass.
     - minor
     - Samples count by clks falling edges after the pd release.
     - adc_wake in CI, 0.85 V input: 0 LSB at every corner (codes 236 to
       239 in both runs).

3. Cases of the second reading
==============================

Each case of the second reading is listed in the table below with what was
run for it and its state.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 24 28

   * - No.
     - Case
     - State
     - Fix or reason
     - Test or run
   * - 1
     - The sampler bench loads the schematic sampling network, so THD and
       image can pass on it while drawn routing loads hold_a and hold_b
       unequally (1.5% gives an image near -49 dBc).
     - held, open
     - The sampler rows are met only on the schematic. Both rows must be
       rerun on the extracted sampling network in the kind analog
       configuration, which fails when the extraction is absent. Until then
       the drawn network stands on the pending list.
     - sampler at every corner (schematic figures); pending key
       sampler_extracted.
   * - 2
     - Nothing constrains the half-tick loop from the comparator through the
       sequencer to the CDAC. Settling needs 0.9 ns of the 1.25 ns after the
       falling clk edge, so clk pin to DAC code must stay within 0.35 ns at
       the slow corner, tree, flip-flop and buffer included.
     - superseded, open
     - The delay and bound of this case were replaced by the Liberty sums
       of finding 13 in section 4 (0.63 ns at slow), against which the
       CDAC now settles in 0.44 ns. The flow, with cmp arrival and that
       bound at the slow corner, is not built yet.
     - cdac_settle in CI: 0.74 ns at slow, 0.76 ns at cold (own row
       cdac_settling, 0.9 ns); adc_sine at slow and cold 47.5 to 49.4 dB;
       pending key seq_flow_loop.
   * - 3
     - valid is undefined around power-down, so the user can take words of
       instants before the release, or the word of an aborted conversion.
     - fixed
     - valid is held low from the first synchronised power-down tick until
       the word of the fourth sampling instant after the release, and a
       conversion cut by power-down never strobes.
     - adc_wake prints first_valid_instant, held to exactly 4 by the own row
       wake_first_valid; 4 at every corner in CI. The check at every tick of the frame
       belongs to seq_bench (pending).

4. Findings of the review of the changes
========================================

The changes after the first landing were read once more before any of
them was built. Its findings 10, 11, 13 and 14 are covered, each as listed
in the table below. Finding 12 is covered on the schematic only, because
the converter's benches do not simulate the drawn network yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - 10
     - Once the sampler is simulated from its layout, the planted
       power-down fault in master_switch.sch no longer changes what is
       simulated, so pd_current would pass with the fault in place.
     - blocking
     - The fault patches the comparator, which stays a schematic. Its
       clock gate takes vdda in place of cmpen (Mgp2 and Mgn2), so both
       StrongARMs fire on every clk edge in power-down.
     - ``signoff sim signoff/athwart.toml adc_pd --corner fast --samples 0``
       on 2026-12-20, in a copy with the patch and without it: 201.3 uA
       against 2.15 uA (pd_current, limit 5 uA).
   * - 11
     - The budget counted adc_sine at 10 CPU-minutes where the measured run
       took 12.9, and a fault on a bench with a transistor run would add
       its whole length after every other check.
     - major
     - The settings of failure note 7 (trap, xtrtol 7, 1 ns maximum step),
       shorter adc_wake and adc_pd runs, and faults aimed at short
       benches. The README's run table gives the CPU minutes of every run
       and their sum.
     - README run table from the CI run of 2026-12-20: adc_sine 7.2 to
       8.5 CPU-minutes a run, 149.4 in all (455 at the first landing, 284
       and 327 in the previous landing's CI runs).
   * - 12
     - ``.ic`` on inner sampler nets from the harness would not reach the
       extracted netlist, so every adc_wake run would be void.
     - major
     - adc_wake starts the woken run in power-down from reset and sets no
       ``.ic``, because every channel shares and re-tracks before the
       fourth instant.
     - adc_wake in the CI run of 2026-12-20, no ``.ic``: 0 LSB and the
       fourth instant first valid at every corner, 1.6 to 2.2 CPU-minutes
       a run. Not yet run on the extraction, which misses sampling_thd and
       is not simulated by the converter's benches (sampler_extracted on
       the pending list). The sampler bench's inner probes were run on the
       extraction: its post reads the flattened names (v(xdut.x1_n)) when
       the hierarchical ones are absent.
   * - 13
     - The kit's flip-flops, the inverted clock and the tree make the clk
       pin to DAC code path about 0.6 ns at slow, not the 0.3 ns simulated.
     - major
     - The co-simulation takes the Liberty sum per supply (0.63, 0.41 and
       0.27 ns), the CDAC settles within what remains, and the own row
       cdac_settling is 0.46 ns. The flow will constrain the same path.
     - CI run of 2026-12-20 with the Liberty delays: cdac_settle 0.23 to
       0.44 ns, adc_sine 47.8 to 50.2 dB at every corner and seed. Pending
       key seq_flow_loop for the flow.
   * - 14
     - A common centroid splits each hold capacitor into units, which the
       schematic's single 19.02 um capacitor cannot match in LVS.
     - minor
     - The schematic holds each hold capacitor as two separate units of
       13.43 um, which keep its 545.7 fF and take their own mismatch. The
       layout draws the same units, A over B and B over A.
     - lvs of ``signoff run signoff/sampler.toml``: match, 8 capacitors as
       in the schematic (parallel units as one); the planted tab fault
       leaves four units floating and fails it.

5. Cases of the review of the first landing
===========================================

The first landing was reviewed against its CI run. The cases below were
worked in this landing, each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 24 28

   * - No.
     - Case
     - State
     - Fix or reason
     - Test or run
   * - 1
     - Run cost: one adc_sine run took 28 CPU-minutes and CI 62 minutes on
       8 cores, so a 2-core machine would need about 4 hours.
     - fixed
     - Settings of failure note 7, recorded word by word against the
       landed ones. adc_wake ends both runs at the fourth instant's word.
     - Note 7 of doc/failures.rst (564 s against 1,587 s, no word moved by
       more than 1 LSB) and the README run table: at most 8.5 CPU-minutes
       a run and 149.4 in all in the CI run of 2026-12-20.
   * - 2
     - sampler_stress (1.32 V) was unmet at 1.37 to 1.48 V.
     - open, out of reach
     - Three attempts (failure note 6). The bound equals the highest
       supply, and the port buffers overshoot to 1.37 V at fast. The
       shared slave boost grew to 24 um for the drawn network (note 21),
       which took slow and cold over the bound as well.
     - sampler in the CI run of 2026-12-20: 1.351 V (slow) to 1.436 V
       (fast); sampler_stress on the pending list.
   * - 3
     - A release 0.7 ns before an instant gave first_valid_instant = 5.
     - fixed
     - The count starts at the clk edge that first samples the release
       (failure note 10).
     - adc_wake in the CI run of 2026-12-20 at the worst phase;
       ``make wake-sweep``, first_valid_instant 4 and 0 LSB at
       all five phases (doc/corner_runs.rst).
   * - 4
     - The DAC update path was simulated faster than the kit's gates allow.
     - fixed
     - Liberty-based sequencer delays and a faster CDAC (failure notes 11
       and 12).
     - CI run of 2026-12-20: cdac_settling 0.23 to 0.44 ns (row 0.46 ns),
       sndr_corners 47.8 dB worst.
   * - 5
     - The comparator's minimum-length input pair gave up to 7.1 LSB of
       channel offset, half the code range left above a -1 dBFS tone.
     - improved, open at fast
     - The offset bench prints each seed's offset. Input pair 12/0.26 um
       and longer latch devices halve the sigma (failure note 14). At
       fast one seed still reads 4.19 LSB.
     - comparator_offset in the CI run of 2026-12-20: 1.46 LSB worst of 8
       seeds at typ. Channel offsets in adc_sine up to 4.9 LSB (fast,
       seed 2), against 7.1 LSB before; the split hold capacitors add
       mismatch draws, so each seed of the converter draws anew.

6. Cases of the model, sequencer and flow work
==============================================

Building the model, the sequencer's benches and its flow turned up the
cases of the following table. Figures come from the CI run of 2026-12-20
on the commit that carries them, unless the table names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - 1
     - The comparator's input-referred noise, estimated from ``.noise``
       over its 118 ps integration window, is 0.83 mV at typ (0.71 at
       cold to 1.05 mV at fast, referred through the sampler's 0.48 V/V).
       With kT/C the total reads 0.88 mV at typ, over the plan's 0.8 mV
       budget for both.
     - minor
     - None. A wider input pair or a longer integration slows the
       decision, which already takes 0.88 ns of the 1.25 ns half tick at
       cold. The model carries the noise, and its 4096-word SNDR stays
       1.7 dB over the plan's 46 dB target.
     - model_blocks prints noise_uv and cmp_noise_uv; model_sndr_floor
       (own row, 46 dB) reads 48.7 dB at typ.
   * - 2
     - The model's first CDAC weights came from the sub-DACs alone and
       converted 8% too large a tone.
     - major
     - Weights are taken in the whole core (failure note 25).
     - model bench at typ: word_diff_max_lsb 1, sndr_gap_db 1.27
       (model_agreement, limit 1.5 dB).
   * - 3
     - Three half-tick paths of the sequencer missed setup at the slow
       corner by up to 0.485 ns in the stock flow, because synthesis
       builds every decode as if all inputs arrived at once.
     - major
     - The next tick (count, one-hot) and the lock are registered at
       mid-tick and the bit on trial on the rising edge, behaviour
       unchanged. The comparator's capture still misses by 0.083 ns:
       0.88 ns of decision leave too little of the half tick while the
       0.63 ns DAC bound caps the DAC registers' clock latency. The
       architecture's fallback (the latch gating each bit's driver) is
       not built.
     - seq_flow: setup_slack_ns -0.083 (seq_setup, pending), route and
       hold clean; seq_bench 0 failures on the changed RTL.
   * - 4
     - d_cosim gives every output one delay, while the routed sequencer's
       phases and enables leave 0.37 ns after its DAC codes at slow.
     - minor
     - The harness delays the phases and enables by the difference with
       an XSPICE buffer, so the converter runs with the flow's delays at
       each corner.
     - adc_sine, adc_wake and adc_pd in the CI run with the flow's
       delays.
   * - 5
     - When power-down is entered in a channel's tick 1, that channel's
       reset rises half a tick after the first synchronised tick.
     - note
     - The cut of the t0 phases is a falling-edge register that still
       holds from t0.5, so reset follows it half a tick later. The
       datasheet states it. No analog block is hurt, because share and
       slave are already low and the top plates only float for that
       half tick.
     - seq_bench enters power-down at every tick of the frame.

7. Cases of the review of the drawn sampling network
====================================================

A review run of the landed network, schematic against extraction at
cold, and a whole-converter run on the extraction at typ found the cases
below. The table also carries the findings of the plan's third review
that concern the sampler, numbered as the plan numbers them. Figures come
from ``signoff sim`` runs of 2026-12-20 named in each row, and the rows
that CI holds are named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, figure
   * - 1
     - The shared slave boost starts each phase at 0.89 V on the
       extraction (0.83 to 0.93 V, following the signal) against 1.06 V
       on the schematic. It recharges with a 1.7 ns time constant, and
       the precharge of the selector nodes drains it.
     - major
     - None landed. A slave pair with sensed steps held 1.0800 V at
       every phase start and recharged in 0.25 ns, but slowed under load
       and lost THD (failure note 29).
     - sampler bench on the extraction at cold (outside CI): THD -39.03
       dBc; sampler_extracted on the pending list.
   * - 2
     - With 128 fF of wiring on each hold node the shared level reaches
       0.51 V a side, inside the share gate's dead band at 1.08 V and
       cold, so the share stops 24 mV short at the top of the range.
     - major
     - None landed. A bootstrapped T-switch share had no dead band but
       leaked at fast (failure note 30).
     - as case 1.
   * - 3
     - The order of every bootstrap step is set by inverter chains, and
       wiring reorders it: the slave's bottom-plate release came 0.76 ns
       after its boost when drawn, 46 ps before it on the schematic.
     - major
     - None landed. With 100 fF on every control net the schematic reads
       -37.95 dBc against -69.09 at cold, the robustness record that a
       redesign must pass. Two redesigns ordered by interlock were tried
       (failure notes 28 and 29).
     - ``make loaded`` (doc/corner_runs.rst, section 3), outside CI.
   * - 4
     - The master's hold_late trails its gate by 1.5 ns when drawn, and
       mp reads -51.7 dBc at the instant against -69.5 on the schematic.
     - major
     - None landed. A master that grounds its bottom plate only once the
       gate is sensed low lost 6 to 16 dB on the schematic (failure note
       28).
     - as case 3.
   * - 5
     - With the drawn network in place the converter fails sndr_typ and
       sndr_corners, which the documents gave as met.
     - blocking
     - Documents say so at each row; circuit fix pending
       (sampler_extracted).
     - Converter run on the extraction, outside the project's benches.
   * - 15
     - The extraction costs about 1.26 times the schematic's time in the
       sampler bench, so the converter on the extraction would take the
       CPU sum to 220 to 240 CPU-minutes.
     - major
     - The converter stays on the schematic while the extraction misses
       THD, so the sum is unchanged. The layout fix must come with
       shorter nets, which also cut the coupling capacitors.
     - README's run table in each CI run.
   * - 24
     - Each hold node couples to its own top plate through about 27.5 fF
       of drawn wiring, and the next acquisition moves the floating top
       plates by up to 8.8 LSB before bit 0. The sampler bench held its
       codes and read once after the share, so it could not see this.
     - blocking
     - The sampler bench prints the top plates' differential move from
       t2.0 to t9.5 of each frame, codes static, while the hold
       re-tracks, and an own row holds it to 0.25 LSB. The schematic
       meets it, and the landed extraction reads 5.96 LSB at cold, so
       the converter stays on the schematic.
     - top_disturbance (own row, every corner, in CI): 0.037 to 0.189
       LSB on the schematic; 5.96 LSB on the extraction at cold, 5.98
       with the redrawn tracks (outside CI).
