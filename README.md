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

The figures below come from the runs named in the last column, on
transistors with the leaf cells as schematics (no layout yet). The CPU time is
that of one ngspice thread for one run.

RESULTS_TABLE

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
