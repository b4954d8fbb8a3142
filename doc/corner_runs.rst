=================================
athwart: runs outside the CI run
=================================

The block benches were run at the crossings of process, supply and
temperature that the specified ranges allow, and adc_wake at every release
phase of the frame, and the sampler with a load on every control net. None
of these runs in CI. Each section names the make
target that repeats it and the design that it ran on.

1. Crossed corners
==================

``make crossed`` runs the shortest bench of each block once, without
mismatch, at the corners of corners/crossed.toml. Fast MOS are run at the
low supply and hot, slow MOS at the high supply and cold, both skewed
processes at both ends, and the passives at their worst case against the
transistors. The binding corners (typ, slow, cold and fast) stay those of
the locked limits.

The corners are listed in the table below.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - supply
     - temperature
     - resistors and capacitors
   * - ff_low_hot
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - ss_high_cold
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - sf_low_hot, fs_low_hot
     - sf, fs
     - 1.08 V
     - 105 C
     - typical
   * - sf_high_cold, fs_high_cold
     - sf, fs
     - 1.32 V
     - 0 C
     - typical
   * - ff_passive_wcs
     - ff
     - 1.32 V
     - 105 C
     - wcs
   * - ss_passive_bcs
     - ss
     - 1.08 V
     - 105 C
     - bcs

The crossed corners were run on 2026-12-20 on the cells of this revision,
with the results in the table below. ``make crossed`` ran the first four
sampler corners, and the same ``signoff sim`` command, split in two to use
more cores, ran the rest. The limits are those of the binding
rows and the own rows (sampling THD -52 dBc, image -50 dBc, device stress
1.32 V, decision 1.25 ns, settling 0.46 ns, power-down current 5 uA). The
image is that of one run without mismatch, with slave_a 50 ps late.

.. list-table::
   :header-rows: 1

   * - corner
     - THD (dBc)
     - image (dBc)
     - stress (V)
     - decision (ns)
     - held, wrong
     - settling (ns)
     - power-down (uA)
   * - ff_low_hot
     - -68.4
     - -93.5
     - 1.165
     - 0.517
     - 0, 0
     - 0.290
     - 1.766
   * - ss_high_cold
     - -70.9
     - -90.3
     - 1.472 (missed)
     - 0.494
     - 0, 0
     - 0.333
     - 0.029
   * - sf_low_hot
     - -69.3
     - -87.2
     - 1.220
     - 0.628
     - 0, 0
     - 0.356
     - 0.623
   * - sf_high_cold
     - -72.0
     - -85.8
     - 1.458 (missed)
     - 0.399
     - 0, 0
     - 0.241
     - 0.031
   * - fs_low_hot
     - -70.2
     - -93.5
     - 1.181
     - 0.671
     - 0, 0
     - 0.355
     - 0.308
   * - fs_high_cold
     - -65.6
     - -91.8
     - 1.459 (missed)
     - 0.417
     - 0, 0
     - 0.273
     - 0.029
   * - ff_passive_wcs
     - -68.2
     - -95.1
     - 1.420 (missed)
     - 0.358
     - 0, 0
     - 0.242
     - 2.148
   * - ss_passive_bcs
     - -64.7
     - -84.6
     - 1.204
     - 0.831
     - 0, 0
     - 0.418
     - 0.115

Every block works at every crossed corner, and every figure meets its row
except the device stress, which is missed at the three corners with a
1.32 V supply and the cold or skewed transistors (ss_high_cold,
sf_high_cold, fs_high_cold) and at ff_passive_wcs, as at the binding fast
corner (1.418 V). The peak is the drain-source voltage of the slave pair's
lower selector Mlower_up, kicked as a slave opens (doc/failures.rst,
note 6). The row stays on the pending list, and no crossed corner was made
a row of its own, because the binding fast corner already fails it in CI.

2. Power-down release phase
===========================

The sequencer samples pd on the rising clk edge, and the first sampling
instant counted after a release is the one on the edge that first samples
it. ``make wake-sweep`` runs adc_wake at typ with the release 0.7 ns ahead
of each of the five clk edges up to and including the counted instant at
51.0 ns, so every tick of the sampling period is covered. CI runs the last
of them (50.3 ns), which leaves the fewest ticks before the fourth instant.

The sweep was run on 2026-12-20 on the cells and sequencer of this
revision, with the results in the table below. The reference run never
powers down, and both runs convert 0.85 V differential (code 238).

.. list-table::
   :header-rows: 1

   * - release (ns)
     - clk edge that first samples it (ns)
     - first valid word
     - code, woken and reference
     - error (LSB)
   * - 40.3
     - 41.0
     - instant 4 (88.5 ns)
     - 238, 238
     - 0
   * - 42.8
     - 43.5
     - instant 4 (88.5 ns)
     - 238, 238
     - 0
   * - 45.3
     - 46.0
     - instant 4 (88.5 ns)
     - 238, 238
     - 0
   * - 47.8
     - 48.5
     - instant 4 (88.5 ns)
     - 238, 238
     - 0
   * - 50.3
     - 51.0
     - instant 4 (88.5 ns)
     - 238, 238
     - 0

Before the wake count was mended (doc/failures.rst, note 10), an Icarus
run of the sequencer alone put the first valid word at the fifth instant
for every release in the 2.5 ns before an instant, which is the case of the
last row.

3. Control nets loaded with 100 fF
==================================

``make loaded`` writes a copy of the sampler's netlist with 100 fF to vss
on every output of a static CMOS gate inside master_switch and slave_pair
(scripts/load_controls.py, 24 nets) and runs the sampler bench at cold on
it (corners/loaded.toml). The cells themselves carry no such load, because
LVS refuses ideal elements. The drawn layout puts 19 to 79 fF of wiring on
the same nets.

The landed cells fail it, as the table below shows for the run of
2026-12-20 against the clean schematic of the same day.

.. list-table::
   :header-rows: 1

   * - netlist
     - THD
     - image
     - stress
   * - schematic (build/base_cold)
     - -69.09 dBc
     - -81.39 dBc
     - 1.423 V
   * - 100 fF on every control net (build/loaded)
     - -37.95 dBc
     - -51.03 dBc
     - 1.430 V

The requirement is THD within 1 dB of the clean schematic. The three
redesigns that were tried against it, and why none was kept, are notes 27
to 30 of doc/failures.rst. ``make crossed`` was not rerun, because the
converter's benches still simulate the sampler's schematic.
