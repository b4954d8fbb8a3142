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
