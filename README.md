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
on 2026-12-19, on transistors, with the leaf cells simulated from their
schematics (no layout yet, see `signoff/pending`). "Seeds" are signoff's two
fixed mismatch samples of each corner. The time of a run is the wall time
of one single-threaded ngspice run in that CI run, with eight runs sharing
eight cores, so it stands for the CPU time of the run.

| row | limit | result | corners | CPU per run |
|---|---|---|---|---|
| SNDR, 64-sample sine, offsets subtracted (sndr_typ) | at least 44 dB | 49.8 dB | typ | 28 min (adc_sine) |
| SNDR at every corner, two seeds (sndr_corners) | at least 40 dB | 47.0 dB worst (fast, seed 2), 47.5 to 49.6 elsewhere | typ, slow, cold, fast | 28 min each |
| channel offset before trim, A and B | reported | -0.03 and 0.00 LSB (up to 7.1 LSB on a seed) | typ | (adc_sine) |
| analog power, vdda, vrefp and vrefn (analog_power) | at most 2 mW | 0.234 mW | typ | (adc_sine) |
| fourth sample after power-down release (wake_error) | at most 1 LSB | 0 LSB (codes 236 to 239 at 0.85 V) | all four | 19 to 20 min (adc_wake, two runs) |
| first valid word after release (wake_first_valid, own row) | 4th instant | 4th | all four | (adc_wake) |
| power-down current of the analog blocks (pd_current) | at most 5 uA | 0.96 uA | fast | 4.5 min (adc_pd) |
| sampling THD at the top plates (sampling_thd) | at most -52 dBc | -61.6 dBc worst (fast), -65.0 at slow | all four | 8.6 to 9.4 min (sampler) |
| image spur, slave_a 50 ps late, 8 seeds (image_spur) | at most -50 dBc (stretch -58) | -69.1 dBc worst of 8 seeds | slow | (sampler) |
| bootstrap device stress (sampler_stress, own row) | at most 1.32 V | 1.37 (slow) to 1.48 V (fast), not met | all four | (sampler) |
| comparator decision at 2 mV (comparator_decision, own row) | at most 1.25 ns | 0.31 (fast) to 0.96 ns (cold) | all four | 1.1 min (comparator) |
| decisions lost in reset or of wrong sign (own rows) | 0 | 0 and 0 | all four | (comparator) |
| CDAC settling to 0.25 LSB (cdac_settling, own row) | at most 0.9 ns | 0.37 (fast) to 0.76 ns (cold) | all four | 0.3 min (cdac_settle) |
| model against transistors (model_agreement) | within 1.5 dB | not built | typ | |
| sequencer bench, reset test, route, setup, hold (seq_*) | 0 failures, 0 unknowns, 0 violations, slack 0 | not built | | |

The sampling THD and image rows are specified on the extracted sampling
network. Their figures here are from the schematic, and the rows stay open
until the drawn network is simulated in its own configuration. The CI run
took 62 minutes in all on 8 cores (55 for the benches, 5 for the
planted fault), most of it in the nine adc_sine runs of 28 minutes each,
against a 30-minute aim.

The spectrum of the typical run (`doc/spectrum_typ.png`, written by
`scripts/plot_spectrum.py` from that run's codes) is shown below.

![spectrum of the 64-sample sine at typ](doc/spectrum_typ.png)

Every row of the specification that is not met yet, and every part not
built yet, is listed in `signoff/pending`, which `make check` prints last.

## 2. Quick start

Two commands do all the set-up on a fresh machine of this kind (IHP SG13G2
PDK under `$PDK_ROOT`, ngspice, xschem, Verilator and `signoff` on the path).

| command | what it does |
|---|---|
| `make demo` | builds the cell netlists and the co-simulated sequencer, runs the whole converter on the 64-sample sine at the typical corner, prints its SNDR and writes the spectrum to `build/demo/spectrum_typ.png` |
| `make check` | builds everything from source, runs the project's own tests (`pytest`), runs `signoff run` whole on each configuration in `signoff/`, then prints the pending list |

`.ci/run` installs the packages it uses and calls `make check`.

## 3. Sign-off

The project needs `signoff`, the sign-off command installed on these
machines, which simulates every bench of `signoff/athwart.toml` at the
typical, slow, cold and fast corners (with fixed mismatch seeds where a row
asks for them) and holds each figure to the locked limits of
`signoff/athwart.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the pending list. The project writes no check of its own for what
`signoff` judges. While designing, one bench at one corner runs with
`signoff sim signoff/athwart.toml BENCH --corner typ`.

## 4. Contents

The source tree is laid out as follows.

| path | contents |
|---|---|
| `cells/` | xschem leaf cells: `master_switch`, `slave_pair`, `cdac`, `comparator` |
| `spice/` | hand-written levels above: `sampler.spice`, `athwart_core.spice` |
| `rtl/` | sequencer `athwart_seq.sv`, its channel `athwart_sar.sv` and the d_cosim wrapper |
| `benches/` | ngspice testbenches and the shared harness of the whole converter |
| `scripts/` | measurement code (capture, spectrum, stress) and bench post-processing |
| `tests/` | tests of the measurement code, their cases, and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design failures log |

## 5. Notes

The comparator decision path is timed by simulation only: the sequencer's
OpenROAD flow, its own benches, the real-number model and the drawn sampling
network are not built yet and stand on the pending list.
