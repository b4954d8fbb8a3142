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
and `signoff run signoff/sampler.toml` on 2026-12-21 (commit 4f0a0a7,
section 4). Every row of the table that the CI run of 2026-12-20 also
gave reads the same there, compared one by one. The extracted THD and top-plate move and the
loaded run come from `signoff sim` runs outside CI, named in section 2. The
last column says whether a figure comes from transistors on the schematic,
from the extracted layout, from the real-number model or from the routed
sequencer. Only the sampling network is drawn, and the converter's benches
still simulate its schematic (see section 2). "Seeds" are signoff's fixed
mismatch samples of each corner. `doc/datasheet.rst` gives every figure
with its conditions.

| row | limit | result | corners | source |
|---|---|---|---|---|
| SNDR, 64-sample sine, offsets subtracted (sndr_typ) | at least 44 dB | 48.6 dB on the schematic sampling network; fails with the drawn network in place | typ | transistors, schematic |
| SNDR at every corner, two seeds (sndr_corners) | at least 40 dB | 46.3 dB worst (fast, seed 1), 46.3 to 50.0 dB on the schematic sampling network; with the drawn network in place it fails at cold and fast, and the 1.8 Vpp tone clips at fast | typ, slow, cold, fast | transistors, schematic |
| channel offset before trim, A and B | reported | 0.03 and 0.03 LSB, up to 4.9 LSB on a seed (fast) | all four | transistors, schematic |
| analog power, vdda, vrefp and vrefn (analog_power) | at most 2 mW | 0.394 mW | typ | transistors, schematic |
| fourth sample after power-down release (wake_error) | at most 1 LSB | 0 LSB | all four | transistors, schematic |
| first valid word after release, worst release phase (wake_first_valid, own row) | 4th instant | 4th | all four | transistors, schematic |
| power-down current of the analog blocks (pd_current) | at most 5 uA | 2.15 uA | fast | transistors, schematic |
| sampling THD at the top plates (sampling_thd) | at most -52 dBc | -67.4 dBc worst (fast), -70.1 at typ | all four | schematic |
| image spur, slave_a 50 ps late, 8 seeds (image_spur) | at most -50 dBc (stretch -58) | -69.2 dBc worst of 8 seeds on the schematic; on the drawn network the image spur meets -50 dBc and fails the -58 dBc stretch | slow | schematic |
| model against transistors, same tone (model_agreement) | within 1.5 dB | 1.27 dB (49.86 against 48.59 dB), words within 1 LSB | typ | model and transistors |
| model SNDR, 4096 points at 39.82 MHz (model_sndr4096, stretch) | at least 47 dB | 48.7 dB | typ | model |
| model SNDR against the plan's 46 dB target (model_sndr_floor, own row) | at least 46 dB | 48.7 dB | typ | model |
| sequencer bench around the model (seq_bench) | 0 failures | 0 of 345,417 checks | | RTL |
| reset test in Icarus (seq_reset) | 0 unknown outputs | 0 of 127 checks | | RTL |
| routed sequencer: violations, hold slack (seq_route, seq_hold) | 0, at least 0 | 0, 0.137 ns | slow, fast | routed |
| routed sequencer: setup slack (seq_setup) | at least 0 | -0.083 ns at slow, not met | slow, fast | routed |
| clk pin to DAC code at slow (seq_dac_delay, own row) | at most 0.63 ns | 0.544 ns | slow | routed |
| bootstrap device stress (sampler_stress, own row) | at most 1.32 V | 1.436 V (fast), 1.423 V (cold), 1.373 V (typ), 1.351 V (slow), not met | all four | schematic |
| comparator decision at 2 mV (comparator_decision, own row) | at most 1.25 ns | 0.36 (fast) to 0.88 ns (cold) | all four | schematic |
| decisions lost in reset or of wrong sign (own rows) | 0 | 0 and 0 | all four | schematic |
| comparator offset, 8 seeds (comparator_offset, own row) | at most 3 LSB | 1.46 LSB worst | typ | schematic |
| CDAC settling to 0.25 LSB (cdac_settling, own row) | at most 0.46 ns | 0.23 (fast) to 0.44 ns (cold) | all four | schematic |
| channel gain mismatch of the drawn sampling network, ideal equal loads (gain_mismatch, own row) | at most 0.2% | 0.054% worst (cold), 0.024 to 0.038% elsewhere | all four | extracted |
| top plates' differential move from t2.0 to t9.5, codes static, hold re-tracking (top_disturbance, own row) | at most 0.25 LSB | 0.189 LSB worst (fast), 0.037 to 0.053 elsewhere | all four | schematic |
| bootstrap device stress against the kit's gate rating (sampler_stress_rating, own row) | at most 1.65 V | 1.436 V (fast) | all four | schematic |
| DRC (kit's KLayout deck) and LVS of the drawn sampling network | clean, match | clean, match | | drawn layout |
| sampling THD and top-plate move on the extracted network (outside CI) | at most -52 dBc, 0.25 LSB | -38.99 dBc and 5.98 LSB, not met (image -61.79 dBc) | cold | extracted |
| sampling THD with 100 fF on every control net (outside CI) | within 1 dB of the schematic | -37.95 against -69.09 dBc, not met | cold | schematic, loaded |

The sampling THD and image rows are specified on the extracted sampling
network. The network is drawn and its own configuration passes, but on its
extraction the THD misses the row at slow, cold and fast (section 2), so
the THD and image figures above come from the schematic and
sampler_extracted stays on the pending list.

The spectrum of the typical run (`doc/spectrum_typ.png`, written by
`scripts/plot_spectrum.py` from that run's codes) and the SNDR of every
corner and seed (`doc/sndr_corners.png`, written by `scripts/plot_sndr.py`
from the run's `values.csv`) are shown below.

![spectrum of the 64-sample sine at typ](doc/spectrum_typ.png)

![SNDR at each corner and seed](doc/sndr_corners.png)

Every row of the specification that is not met yet, and every part not
built yet, is listed in `signoff/pending`, which `make check` prints last.

## 2. Drawn sampling network

The sampling network (master switch, slave pair, boost and hold
capacitors) is drawn by one Magic script, `layout/sampler.tcl`, from the
kit's device generators. The script reads every device and capacitor,
with its size and nets, from the cells' netlists, and its placement
section orders them. The p half sits in the top row and the n half is its
mirror image in the bottom row, with one routing channel between them.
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
signoff/sampler.toml` and `signoff extract` of 2026-12-20.

| figure | value |
|---|---|
| area (bounding box) | 45,420 um2 (377.8 x 120.2 um) |
| wiring capacitance, all nets (Magic, capacitance only) | 2,764 fF |
| hold node wiring, A and B (p, n) | 127.9, 131.3 and 125.5, 129.0 fF |
| boost top-plate wiring, master (387 fF) and shared slave boost (868 fF) | 34.1 to 36.6 fF (9%) and 79.4 to 85.4 fF (9 to 10%) |
| devices | 172 MOS, 12 MIM capacitors |

Every control net of the bootstraps is listed in the table below with its
extracted wiring, its driver and its slowest edge at cold.
`scripts/wiring_table.py` wrote it from the extracted netlist and the
sampler bench's waveforms of the extracted network at cold
(build/new_ext_cold, `signoff sim` with the layout key set, 2026-12-20).

| net | driver W, PMOS / NMOS (um) | gate W driven (um) | wiring (fF) | slowest rise / fall at cold, 10 to 90% (ps) |
|---|---|---|---|---|
| master_switch.delay_1 | 0.5 / 0.3 | 0.8 | 19.1 | 438 / 411 |
| master_switch.delay_2 | 0.5 / 0.3 | 3.5 | 32.1 | 806 / 701 |
| master_switch.delay_3 | 0.5 / 1 | 2.5 | 20.2 | 595 / 316 |
| master_switch.delay_4 | 2 / 0.5 | 2 | 19.9 | 172 / 336 |
| master_switch.enable | 2 / 0.3 | 6 | 20.6 | static / static |
| master_switch.hold | 6 / 3 | 17 | 69.4 | 377 / 296 |
| master_switch.hold_late | 2 / 1 | 6 | 30.7 | 541 / 360 |
| master_switch.track | 2 / 1 | 3.8 | 54.1 | 355 / 344 |
| slave_pair.active_a | 1 / 0.5 | 5 | 60.2 | 742 / 764 |
| slave_pair.active_b | 1 / 0.5 | 5 | 60.2 | 734 / 761 |
| slave_pair.apart_a | 8 / 4 | 76 | 44.6 | 308 / 219 |
| slave_pair.apart_b | 8 / 4 | 76 | 44.7 | 307 / 218 |
| slave_pair.boost | 2 / 1 | 5.3 | 72.8 | 1032 / 796 |
| slave_pair.delay_1 | 0.5 / 0.3 | 0.8 | 21.1 | 593 / 604 |
| slave_pair.delay_2 | 0.5 / 0.3 | 3.5 | 41.8 | 957 / 893 |
| slave_pair.delay_3 | 0.5 / 1 | 2.5 | 20.3 | 639 / 315 |
| slave_pair.delay_4 | 2 / 0.5 | 2 | 20.5 | 171 / 359 |
| slave_pair.enable | 2 / 0.3 | 24 | 81.5 | static / static |
| slave_pair.idle_a | 4 / 2 | 12.5 | 76.6 | 522 / 372 |
| slave_pair.idle_b | 4 / 2 | 12.5 | 79.2 | 529 / 380 |
| slave_pair.joined_a | 8 / 4 | 64 | 31.7 | 184 / 176 |
| slave_pair.joined_b | 8 / 4 | 64 | 30.2 | 181 / 176 |
| slave_pair.rest | 1 / 0.5 | 9 | 45.8 | 808 / 803 |
| slave_pair.rest_late | 2 / 1 | 4 | 35.0 | 571 / 375 |

The drawn network needs more margin than the schematic gave it. Its
first extraction lost channel A's sample at cold, and the fix is in the
circuit as well as the drawing: the shared slave boost capacitor is now
24 um square (870 fF) against the 16 um of the schematic-only design
(`doc/failures.rst`, notes 19 to 22). The extraction still misses
sampling THD, because the 19 to 79 fF on the control nets reorder the
bootstrap steps, which delay chains set (note 23). The schematic with
100 fF on every control net reads -37.95 dBc at cold against -69.09, and
the extraction moves the floating top plates by 5.98 LSB while the
hold re-tracks, against 0.039 LSB on the schematic. Three redesigns
ordered by interlock each lost THD on the schematic (notes 27 to 30), and
drawn in one row they ran 786 to 837 um long (note 31). The converter's
benches therefore simulate the schematic, and the compact floorplan and
the converter on the extraction stay on the pending list.

## 3. Model and sequencer

`model/athwart_model.sv` is a real-number SystemVerilog model of the macro
for the chip's simulations. It holds the sequencer's own RTL and a model of
the analog blocks that follows Zhu et al., Sections II and III: the
second-order RC ladder of master and slave in tracking (eq. 2), each
channel's gain and offset after the 1:1 share, kT/C noise, the binary CDAC
with its attenuation, and the comparator's threshold, regeneration and
noise. The difference of the channels' ladder delays is the only skew, and
the model prints the interleaving SNDR of eq. (1) for it. The wake latency
is the sequencer's. Its parameters come from block runs at the corner of
each run (`benches/model`, `scripts/block_runs.py`). The comparator noise
is an estimate from `.noise`, because ngspice has no periodic noise
analysis, and it is labelled so wherever it is printed.

The model bench (`scripts/model_bench.py full`) makes the block runs, runs
the model on the 64-word tone of adc_sine and on a 4096-word record, and
runs the same tone on transistors itself. The model and the transistors
take the same stimulus, sampling instants and references, and their words
differ by at most 1 LSB at typ. model_blocks (`scripts/model_bench.py
blocks`) leaves out the transistor run, and its own row holds the model's
4096-word SNDR to the plan's 46 dB target. The planted CDAC fault
(`tests/faults/cdac_bit6_sized_as_bit5.patch`) takes it to 16.2 dB.

The sequencer's testbench `tb/seq_bench.sv` runs the RTL around the model
in Verilator and checks every word, phase and enable against the frame,
power-down entry and release at every tick of the frame, and reset in
mid-conversion. `tb/seq_reset.sv` is the reset test in Icarus. The planted
logic fault (`tests/faults/wake_count_one_instant_short.patch`) gives 242
failures. `flow/seq_flow.sh` takes the sequencer through the kit's stock
OpenROAD flow and times the routed netlist at the kit's slow and fast
Liberty with a 5% derate (`flow/README.md`). Route and hold are clean and
the DAC codes leave 0.544 ns after the clk pin at slow, within the 0.63 ns
that the CDAC's settling was closed against. Setup misses by 0.083 ns at
slow, on the comparator's capture at mid-tick, and stays on the pending
list. The co-simulation takes the flow's delays at each corner.

## 4. Run time

Each ngspice run uses one thread. The table below gives the CPU time of
every run of the CI run of 2026-12-21 on commit 4f0a0a7 (ngspice's
analysis time, with up to eight runs sharing eight cores), the same runs
in the CI run of 2026-12-20 on commit 9871608, and their sums. The flow
and the digital benches are timed by the wall clock of their run folders.
The circuits, decks and settings that CI simulates are the same in both
runs.

| configuration | bench | runs | CPU-min per run, 4f0a0a7 | CPU-min, 4f0a0a7 | CPU-min, 9871608 |
|---|---|---|---|---|---|
| athwart | adc_sine | 9 | 13.5 to 16.3 (16.3 at typ) | 135.2 | 77.5 |
| athwart | sampler | 12 | 8.7 to 9.8 | 112.2 | 65.1 |
| athwart | model (block runs 3.4, transistor run 13.1) | 1 | 16.5 | 16.5 | 12.6 |
| athwart | comparator_offset | 8 | 1.6 to 1.8 | 13.5 | 8.4 |
| athwart | adc_wake (two transients) | 4 | 2.5 to 3.4 | 11.9 | 7.9 |
| athwart | comparator | 4 | 1.6 to 1.8 | 6.8 | 4.1 |
| athwart | seq_flow (OpenROAD flow and timing) | 1 | 4.9 | 4.9 | 2.1 |
| athwart | model_blocks | 1 | 3.0 | 3.0 | 2.1 |
| athwart | cdac_settle | 4 | 0.5 to 0.6 | 2.2 | 1.4 |
| athwart | adc_pd | 1 | 0.7 | 0.7 | 0.4 |
| athwart | seq_bench (Verilator build and run), seq_reset | 2 | 0.7 and 0.1 | 0.8 | 0.3 |
| athwart | planted faults (adc_pd at fast, model_blocks, seq_bench) | 3 | 0.8, 2.3, 0.7 | 3.8 | 2.9 |
| sampler | sampler_gain (extracted network) | 4 | 1.5 to 1.7 | 6.6 | 3.5 |
| total | | 54 | | 318.1 | 188.3 |

The same decks took 1.7 times the CPU time of the earlier run, so the
CPU total of 318.1 CPU-minutes misses the bound of 220, and every
whole-converter run misses its 12 CPU-minutes. The typical adc_sine run
alone on the idle machine, after CI, took 12.2 CPU-minutes (730.9 s of
analysis, build/speed_typ), against 16.3 among eight runs and 9.2 in the
earlier CI run. The machine is therefore slower by about a third on one
run, and a further third when eight runs share it. The whole CI run took
about 50 minutes on 8 cores, and a 2-core machine would need about 160
minutes for the benches. run_cost stands on the pending list again.

## 5. Quick start

Two commands do all the set-up on a fresh machine of this kind (IHP SG13G2
PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, ngspice,
xschem, Verilator, Icarus Verilog, Magic, Yosys, OpenROAD and `signoff` on
the path).

| command | what it does |
|---|---|
| `make demo` | builds the cell netlists and the co-simulated sequencer, runs the whole converter on the 64-sample sine at the typical corner, prints its SNDR and writes the spectrum to `build/demo/spectrum_typ.png` |
| `make check` | builds everything from source, runs the project's own tests (`pytest`), runs `signoff run` whole on each configuration in `signoff/`, then prints the pending list |

`.ci/run` installs the packages it uses and calls `make check`. The commands
below run parts by hand. `make crossed`, `make wake-sweep` and `make
loaded` stay outside CI, and their results are recorded in
`doc/corner_runs.rst`. `make seq` and `make flow` run the logic's benches
and flow, which CI runs through signoff.

| command | what it does |
|---|---|
| `make crossed` | the block benches at the crossed corners of `corners/crossed.toml` (fast MOS at 1.08 V and 105 C, slow MOS at 1.32 V and 0 C, skewed MOS, passives against transistors) |
| `make wake-sweep` | adc_wake at typ with the power-down release at each of the five clk edges of a sampling period |
| `make seq` | the sequencer's bench around the model and its reset test, into `build/seq` |
| `make flow` | the sequencer through the OpenROAD flow and its timing, into `build/flow` |
| `make loaded` | the sampler bench at cold with 100 fF on every control net of the bootstraps (`doc/corner_runs.rst`, section 3) |
| `make stress-nodes` | rewrites the sampler bench's save list from the cells' netlists after their inner nets change; every netlist build checks it |

## 6. Pins

The macro's pins are listed in the table below. The analog blocks and the
sequencer share clk, and the sequencer's outputs drive the analog blocks
inside the macro.

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input, 2.0 Vpp full scale around 0.6 V |
| clk | in | 400 MHz SAR clock; its rising edges fire the comparators |
| clks | in | 80 MHz sampling phase, high for two clk periods; its falling edge, on a rising clk edge, is the sampling instant |
| rst_n | in | asynchronous reset, active low; the macro starts powered down |
| pd | in | power-down request, sampled on the rising clk edge; it must be stable from 0.70 ns to 0.18 ns before that edge (routed sequencer, slow and fast corners, 5% derate) |
| code[7:0], valid, chan | out | output word, one valid strobe a sample, and its channel (0 for A) |
| vrefp, vrefn | in | DAC references, 0.8725 V and 0.3275 V for 2.0 Vpp |
| vdda, vddd, vss | supply | analog and logic supplies (1.08 to 1.32 V) and ground |

The word of the fourth sampling instant after pd falls at the pin is the
first with valid high, at every release phase outside pd's window. The
first instant counted is the one on the clk edge that first samples the
release. A release inside the window is counted from that edge or the next
one, so its first valid word is that of the fourth or the fifth instant.
The window is the setup and hold of pd at its pin on the routed
sequencer (section 3), 0.70 ns and -0.18 ns with the 5% derate.

## 7. Sign-off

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

## 8. Contents

The source tree is laid out as follows.

| path | contents |
|---|---|
| `cells/` | xschem leaf cells: `master_switch`, `slave_pair`, `cdac` (written by `scripts/gen_cdac.py`), `comparator` |
| `layout/` | Magic script of the drawn sampling network |
| `spice/` | hand-written levels above: `sampler.spice` (the drawn cell's top, holding both children), `athwart_core.spice` |
| `rtl/` | sequencer `athwart_seq.sv`, its channel `athwart_sar.sv` and the d_cosim wrapper |
| `model/` | real-number model of the macro (`athwart_model.sv`, `athwart_analog.sv`) and its tone testbench |
| `tb/` | the sequencer's self-checking bench around the model and its Icarus reset test |
| `flow/` | the sequencer's OpenROAD flow, constraints and timing script (`flow/README.md`) |
| `benches/` | ngspice testbenches, the shared harness of the whole converter, and the model's block runs (`benches/model/`) |
| `scripts/` | measurement code (capture, spectrum, stress, linearity, sampler tracking, top-plate move), the block runs and model bench, the flow's report parser, the sampler's save list and control-net loads and wiring table, and plot generators |
| `tests/` | tests of the measurement code, their cases, and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `corners/` | crossed-corner and loaded-sampler configurations for runs outside CI |
| `doc/` | datasheet, design review, design failures log, the runs outside CI, and plots |

## 9. Notes

The whole-converter decks use the trapezoidal method with `xtrtol=7` and
`xmu=0.49`, a 0.1 ns maximum step and 1 ps bridge edges. Failure note 7 in
`doc/failures.rst` records that they change no word by more than 1 LSB
against the gear run that the first landing used.

The sequencer's delays in the co-simulation come from its routed netlist
with a 5% derate (`flow/seq_flow.sh`): 0.544, 0.345 and 0.228 ns from the
clk pin to the DAC codes at 1.08, 1.20 and 1.32 V, and 0.917, 0.584 and
0.390 ns to the phases and enables, which an XSPICE buffer in the harness
adds after d_cosim's single delay. A transistor-level sg13g2_buf_2 follows
each output. The flow's fast Liberty is at -40 C, so the fast corner's
delays are optimistic at 105 C.
