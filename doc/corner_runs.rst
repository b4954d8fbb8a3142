=================================
athwart: runs outside the CI run
=================================

The block benches were run at the crossings of process, supply and
temperature that the specified ranges allow, and adc_wake at every release
phase of the frame. Neither set runs in CI. Each section names the make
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

CROSSED_RESULTS

2. Power-down release phase
===========================

The sequencer samples pd on the rising clk edge, and the first sampling
instant counted after a release is the one on the edge that first samples
it. ``make wake-sweep`` runs adc_wake at typ with the release 0.7 ns ahead
of each of the five clk edges up to and including the counted instant at
51.0 ns, so every tick of the sampling period is covered. CI runs the last
of them (50.3 ns), which leaves the fewest ticks before the fourth instant.

WAKE_RESULTS
