# athwart: two-way interleaved 8-bit SAR ADC macro

athwart is a two-way time-interleaved 8-bit SAR ADC hard macro for IHP
SG13G2 at 1.2 V, sampling at 80 MS/s. It is the eye and adaptation monitor of
an optical-link receiver, sleeps between monitoring bursts and gives trusted
codes from the fourth sample after it wakes. Full scale is 2.0 Vpp
differential, and the DAC references come from outside the macro.

One bootstrapped master switch, clocked by the 80 MHz phase `clks`, sets every
sampling instant. Behind it two bootstrapped slaves per polarity share one
boost capacitor and hand each sample to a hold capacitor Cs. Each channel
passes its sample to the top plate of its own 8-bit binary CDAC by 1:1 charge
sharing, and a StrongARM comparator with an SR latch resolves it in eight
400 MHz ticks. Because every slave opens after the master, slave skew never
reaches the output (master-slave sampling with passively shared
sub-sampling, after Zhu et al., "A 0.19 mm2 10 b 2.3 GS/s 12-Way
Time-Interleaved Pipelined-SAR ADC in 65-nm CMOS", IEEE TCAS-I 2018,
Sections II and III).

```
            clks                  slave_a, share_a          reset_a, dac_a[7:0]   clk, cmpen_a
             |                          |                          |                  |
 inp --50R--[master_switch]--mp--+--[slave A]--hold_a--[share A]--top_a--[cdac A]--[comparator A]--cmp_a
 inn --50R--[  (2 pol.)   ]--mn--|  [slave B]--hold_b--[share B]--top_b--[cdac B]--[comparator B]--cmp_b
                                 +--(one shared boost capacitor per polarity)
                                      slave_pair
 athwart_seq (SystemVerilog, co-simulated): clk, clks, pd, cmp_a, cmp_b -> phases, codes, cmpen, pd_ana,
                                            code[7:0], valid, chan
```

## 1. Results

The figures below come from the CI run of `signoff run signoff/athwart.toml`
and `signoff run signoff/sampler.toml` on 2026-12-20, on transistors. The
last column says whether a figure comes from the schematic or from the
extracted layout. Only the sampling network is drawn, and the converter's
benches still simulate its schematic (see section 2). "Seeds" are signoff's
fixed mismatch samples of each corner.

| row | limit | result | corners | source |
|---|---|---|---|---|
| SNDR, 64-sample sine, offsets subtracted (sndr_typ) | at least 44 dB | 49.1 dB | typ | transistors, schematic |
| SNDR at every corner, two seeds (sndr_corners) | at least 40 dB | 47.8 dB worst (slow, seed 2), 47.8 to 50.2 dB | typ, slow, cold, fast | transistors, schematic |
| channel offset before trim, A and B | reported | 0.03 and 0.00 LSB, up to 4.9 LSB on a seed (fast) | all four | transistors, schematic |
| analog power, vdda, vrefp and vrefn (analog_power) | at most 2 mW | 0.394 mW | typ | transistors, schematic |
| fourth sample after power-down release (wake_error) | at most 1 LSB | 0 LSB (codes 238 to 240 at 0.85 V) | all four | transistors, schematic |
| first valid word after release, worst release phase (wake_first_valid, own row) | 4th instant | 4th | all four | transistors, schematic |
| power-down current of the analog blocks (pd_current) | at most 5 uA | 2.15 uA | fast | transistors, schematic |
| sampling THD at the top plates (sampling_thd) | at most -52 dBc | -67.4 dBc worst (fast), -70.1 at typ | all four | schematic |
| image spur, slave_a 50 ps late, 8 seeds (image_spur) | at most -50 dBc (stretch -58) | -69.2 dBc worst of 8 seeds | slow | schematic |
| bootstrap device stress (sampler_stress, own row) | at most 1.32 V | 1.436 V (fast), 1.423 V (cold), 1.374 V (typ), 1.351 V (slow), not met | all four | schematic |
| comparator decision at 2 mV (comparator_decision, own row) | at most 1.25 ns | 0.36 (fast) to 0.88 ns (cold) | all four | schematic |
| decisions lost in reset or of wrong sign (own rows) | 0 | 0 and 0 | all four | schematic |
| comparator offset, 8 seeds (comparator_offset, own row) | at most 3 LSB | 1.46 LSB worst | typ | schematic |
| CDAC settling to 0.25 LSB (cdac_settling, own row) | at most 0.46 ns | 0.23 (fast) to 0.44 ns (cold) | all four | schematic |
| channel gain mismatch of the drawn sampling network, ideal equal loads (gain_mismatch, own row) | at most 0.2% | 0.085% worst (slow), 0.004% at typ | all four | extracted |
| DRC (kit's KLayout deck) and LVS of the drawn sampling network | clean, match | clean, match | | drawn layout |
| sampling THD on the extracted network (outside CI) | at most -52 dBc | -39.1 dBc (cold), -42.7 (fast), -50.8 (slow), not met | slow, cold, fast | extracted |
| model against transistors (model_agreement) | within 1.5 dB | not built | typ | |
| sequencer bench, reset test, route, setup, hold (seq_*) | 0 failures, 0 unknowns, 0 violations, slack 0 | not built | | |

The sampling THD and image rows are specified on the extracted sampling
network. The network is drawn and its own configuration passes, but on its
extraction the THD misses the row at slow, cold and fast (section 2), so
the THD and image figures above come from the schematic and
sampler_extracted stays on the pending list.

The spectrum of the typical run (`doc/spectrum_typ.png`, written by
`scripts/plot_spectrum.py` from that run's codes) is shown below.

![spectrum of the 64-sample sine at typ](doc/spectrum_typ.png)

Every row of the specification that is not met yet, and every part not
built yet, is listed in `signoff/pending`, which `make check` prints last.

## 2. Drawn sampling network

The sampling network (master switch, slave pair, boost and hold
capacitors) is drawn by one Magic script, `layout/sampler.tcl`, from the
kit's device generators. The p half sits in the top row and the n half is
its mirror image in the bottom row, with one routing channel between them.
Every drain, source, gate and body rises straight into the channel and
lands on its net's Metal3 track, and multi-finger devices strap their
strips first. Both slave switches of a polarity are one device with
interdigitated fingers (A B B A). The hold capacitors of A and B are two
units each in a common centroid (A over B, B over A) beside the two boost
capacitors, and the hold tracks of A and B run over the same extent
between vss shields. `make layouts` writes `build/gds/sampler.gds`, and
`scripts/plot_layout.py` drew the picture below from it.

![drawn sampling network](doc/sampler_layout.png)

The table below gives the drawn cell's figures from `signoff run
signoff/sampler.toml` in the CI run of 2026-12-20.

| figure | value |
|---|---|
| area (bounding box) | 45,420 um2 (377.8 x 120.2 um) |
| wiring capacitance, all nets (Magic, capacitance only) | 2,761 fF |
| hold node wiring, A and B | 128 and 126 fF, 86 fF of it to the vss shields |
| devices | 172 MOS, 12 MIM capacitors |

The drawn network needs more margin than the schematic gave it. Its
first extraction lost channel A's sample at cold, and the fix is in the
circuit as well as the drawing: the shared slave boost capacitor is now
24 um square (870 fF) against the 16 um of the schematic-only design
(`doc/failures.rst`, notes 19 to 22). Its sampling THD on the extraction
is still short of the row at slow, cold and fast, because 30 to 80 fF of
wiring on the control nets slow the small gates of the bootstrap logic
(note 23). The converter's benches therefore simulate the schematic until
the extracted network meets sampling_thd.

## 3. Run time

Each ngspice run uses one thread. The table below gives the CPU time of
every run of the CI run of 2026-12-20 (ngspice's analysis time, with up to
eight runs sharing eight cores) and their sum, from which the time on a
smaller machine can be read off.

| configuration | bench | runs | CPU-min per run | CPU-min |
|---|---|---|---|---|
| athwart | adc_sine | 9 | 7.2 to 8.5 (8.5 at typ) | 69.5 |
| athwart | sampler | 12 | 4.6 to 5.2 | 59.2 |
| athwart | comparator_offset | 8 | 0.9 to 1.2 | 8.2 |
| athwart | adc_wake (two transients) | 4 | 0.9 to 1.1 | 3.8 |
| athwart | comparator | 4 | 0.8 to 0.9 | 3.4 |
| athwart | cdac_settle | 4 | 0.2 to 0.3 | 1.1 |
| athwart | adc_pd | 1 | 0.3 | 0.3 |
| athwart | planted fault (adc_pd at fast) | 1 | 0.5 | 0.5 |
| sampler | sampler_gain (extracted network) | 4 | 0.8 to 0.9 | 3.4 |
| total | | 47 | | 149.4 |

The CPU total is 149.4 CPU-minutes, under the budget of 200 (and the
220 that the plan set), and each whole-converter run took at most 8.5
CPU-minutes against its 12. The sampler configuration's DRC, LVS,
extraction and the LVS of its planted fault took about half a minute of
wall time besides its simulations. The whole CI run took 26 minutes on 8
cores. The previous landing's CI runs of the same benches took 284 and
327 CPU-minutes; the sampler bench now runs at reltol 2e-4 (failure note
17) and saves fewer nodes, which accounts for about a fifth of its time,
and the rest of the difference comes from the machine that ran them. A
2-core machine would need about 75 minutes for the benches.

## 4. Quick start

Two commands do all the set-up on a fresh machine of this kind (IHP SG13G2
PDK under `$PDK_ROOT`, ngspice, xschem, Verilator and `signoff` on the path).

| command | what it does |
|---|---|
| `make demo` | builds the cell netlists and the co-simulated sequencer, runs the whole converter on the 64-sample sine at the typical corner, prints its SNDR and writes the spectrum to `build/demo/spectrum_typ.png` |
| `make check` | builds everything from source, runs the project's own tests (`pytest`), runs `signoff run` whole on each configuration in `signoff/`, then prints the pending list |

`.ci/run` installs the packages it uses and calls `make check`. Two longer
runs stay outside CI, and their results are recorded in
`doc/corner_runs.rst`.

| command | what it does |
|---|---|
| `make crossed` | the block benches at the crossed corners of `corners/crossed.toml` (fast MOS at 1.08 V and 105 C, slow MOS at 1.32 V and 0 C, skewed MOS, passives against transistors) |
| `make wake-sweep` | adc_wake at typ with the power-down release at each of the five clk edges of a sampling period |

## 5. Pins

The macro's pins are listed in the table below. The analog blocks and the
sequencer share clk, and the sequencer's outputs drive the analog blocks
inside the macro.

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input, 2.0 Vpp full scale around 0.6 V |
| clk | in | 400 MHz SAR clock; its rising edges fire the comparators |
| clks | in | 80 MHz sampling phase, high for two clk periods; its falling edge, on a rising clk edge, is the sampling instant |
| rst_n | in | asynchronous reset, active low; the macro starts powered down |
| pd | in | power-down request, sampled on the rising clk edge; it must not change from 0.5 ns before to 0.4 ns after that edge |
| code[7:0], valid, chan | out | output word, one valid strobe a sample, and its channel (0 for A) |
| vrefp, vrefn | in | DAC references, 0.8725 V and 0.3275 V for 2.0 Vpp |
| vdda, vddd, vss | supply | analog and logic supplies (1.08 to 1.32 V) and ground |

The word of the fourth sampling instant after pd falls at the pin is the
first with valid high, at every release phase outside pd's window. The
first instant counted is the one on the clk edge that first samples the
release. A release inside the window is counted from that edge or the next
one, so its first valid word is that of the fourth or the fifth instant.
The window is the setup and hold of sg13g2_dfrbpq_1 from the kit's Liberty
with the spread of a two-level clock tree at the slow and fast corners, and
the sequencer's flow will confirm it.

## 6. Sign-off

The project needs `signoff`, the sign-off command installed on these
machines, which simulates every bench of `signoff/athwart.toml` at the
typical, slow, cold and fast corners (with fixed mismatch seeds where a row
asks for them) and holds each figure to the locked limits of
`signoff/athwart.limits.toml`. `signoff/sampler.toml` holds the drawn
sampling network to the kit's DRC deck, to LVS against its schematic and
to its own gain row on the extraction, and plants a layout fault that LVS
must catch. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the pending list. The project writes no check of its own for what
`signoff` judges. While designing, one bench at one corner runs with
`signoff sim signoff/athwart.toml BENCH --corner typ`.

## 7. Contents

The source tree is laid out as follows.

| path | contents |
|---|---|
| `cells/` | xschem leaf cells: `master_switch`, `slave_pair`, `cdac` (written by `scripts/gen_cdac.py`), `comparator` |
| `layout/` | Magic script of the drawn sampling network |
| `spice/` | hand-written levels above: `sampler.spice` (the drawn cell's top, holding both children), `athwart_core.spice` |
| `rtl/` | sequencer `athwart_seq.sv`, its channel `athwart_sar.sv` and the d_cosim wrapper |
| `benches/` | ngspice testbenches and the shared harness of the whole converter |
| `scripts/` | measurement code (capture, spectrum, stress) and bench post-processing |
| `tests/` | tests of the measurement code, their cases, and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `corners/` | crossed-corner configuration for runs outside CI |
| `doc/` | design review, design failures log and the runs outside CI |

## 8. Notes

The whole-converter decks use the trapezoidal method with `xtrtol=7` and
`xmu=0.49`, a 0.1 ns maximum step and 1 ps bridge edges. Failure note 7 in
`doc/failures.rst` records that they change no word by more than 1 LSB
against the gear run that the first landing used.

The sequencer's delay in the co-simulation is the kit's Liberty sum from
the clk pin through an inverter, two clock-tree buffers and
sg13g2_dfrbpq_1, with a 5% derate (0.63, 0.41 and 0.27 ns at 1.08, 1.20
and 1.32 V), and a transistor-level sg13g2_buf_2 follows it. The sequencer's
OpenROAD flow, its own benches and the real-number model are not built yet
and stand on the pending list.
