==========================================================
athwart: two-way interleaved 8-bit SAR ADC, 80 MS/s
==========================================================

1. Description
==============

athwart is a two-way time-interleaved 8-bit SAR ADC hard macro for IHP
SG13G2 at 1.2 V, sampling at 80 MS/s. It serves as the eye and adaptation
monitor of an optical-link receiver. It sleeps between monitoring bursts
and gives trusted codes from the fourth sampling instant after it wakes.
Full scale is 2.0 Vpp differential around 0.6 V, and the DAC references
come from outside the macro.

One bootstrapped master switch, clocked by the 80 MHz phase clks, sets
every sampling instant. Behind it two bootstrapped slave switches per
polarity share one boost capacitor, and each hands its held sample to the
top plate of its own binary CDAC by 1:1 charge sharing. A StrongARM
comparator with an SR latch resolves each sample in eight ticks of the
400 MHz clock clk. Because every slave opens after the master, skew of the
slave phases never reaches the output (master-slave sampling with
passively shared sub-sampling, after Zhu et al., "A 0.19 mm2 10 b 2.3 GS/s
12-Way Time-Interleaved Pipelined-SAR ADC in 65-nm CMOS", IEEE TCAS-I
2018, Sections II and III).

The macro has no feedback amplifier and no self-biased block. The
comparator is clocked and the switches are bootstrapped from the supply,
so no stability or start-up figure applies. The charge that the bootstrap
capacitors keep through power-down is judged by the wake figure of
section 5.2.

2. Block diagram
================

The analog blocks are xschem leaf cells, the levels above them are SPICE,
and the sequencer is SystemVerilog built from sg13g2_stdcell.

::

          clks                    slave_a, share_a        reset_a, dac_a[7:0]   clk, cmpen_a
           |                            |                        |                  |
  inp ---[master_switch]--mp--+--[slave A]--hold_a--[share]--top_a--[cdac A]--[comparator A]--cmp_a
  inn ---[  (2 pol.)   ]--mn--|  [slave B]--hold_b--[share]--top_b--[cdac B]--[comparator B]--cmp_b
                              +--(one shared boost capacitor per polarity)
                                   slave_pair
  athwart_seq: clk, clks, pd, rst_n, cmp_a, cmp_b -> phases, dac_a, dac_b, cmpen, pd_ana,
               code[7:0], valid, chan

3. Pins
=======

The macro's pins are listed in the following table. The supplies may lie
anywhere from 1.08 to 1.32 V.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - differential input, 2.0 Vpp full scale around 0.6 V; the benches
       drive it through 50 ohm per side
   * - clk
     - in
     - 400 MHz SAR clock; its rising edges fire the comparators
   * - clks
     - in
     - 80 MHz sampling phase, high for two clk periods; its falling edge,
       on a rising clk edge, is the sampling instant
   * - rst_n
     - in
     - asynchronous reset, active low; the macro leaves reset powered down
       until the first clks fall
   * - pd
     - in
     - power-down request, sampled on the rising clk edge; it must be
       stable from 0.70 ns to 0.18 ns before that edge (section 4.2)
   * - code[7:0], valid, chan
     - out
     - output word, one valid strobe a sample, and its channel (0 for A),
       at most 1.5 ns after the rising clk edge
   * - vrefp, vrefn
     - in
     - DAC references, 0.8725 V and 0.3275 V for 2.0 Vpp full scale
   * - vdda, vddd, vss
     - supply
     - analog and logic supplies and ground

4. Timing
=========

4.1 Frame
---------

A channel frame is ten ticks of 2.5 ns. Tick t0 starts at the rising clk
edge on which clks falls (channel A's sampling instant), and channel B runs
the same frame five ticks later. The phases of channel A are given in the
following table and drawn below it, where "bit" marks the bit on trial at
each decision.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Phase (channel A)
     - High
     - Purpose
   * - clks (input)
     - t8.0 to t10.0
     - master tracks; its fall is the sampling instant
   * - slave_a
     - t7.0 to t10.5
     - hold capacitor tracks through master and slave
   * - reset_a
     - t0.0 to t0.5
     - CDAC top plates to vss at mid code
   * - share_a
     - t1.0 to t1.5
     - hold capacitor shares with the CDAC top plates
   * - cmpen_a
     - t1.5 to t9.5
     - comparator fires on the rising clk edges of t2 to t9
   * - dac_a
     - changes at t2.5 to t9.5
     - trial codes, MSB first, back to mid code at t9.5
   * - code, valid, chan
     - t10
     - word of the sample, chan = 0

::

  tick   8     9     0     1     2     3     4     5     6     7     8     9     0
  clk    ^^^___^^^___^^^___^^^___^^^___^^^___^^^___^^^___^^^___^^^___^^^___^^^___^^^___
  clks   ^^^^^^^^^^^^________________________________________________^^^^^^^^^^^^______
  slave  ^^^^^^^^^^^^^^^_______________________________________^^^^^^^^^^^^^^^^^^^^^^^^
  reset  ____________^^^_______________________________________________________________
  share  __________________^^^_________________________________________________________
  cmpen  _____________________^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^_________
  bit                            7     6     5     4     3     2     1     0

The sequencer's outputs leave later than the clk edge that launches them.
From the routed sequencer (section 8), the DAC codes leave 0.544 ns after
the clk pin edge at the slow corner (0.345 ns typical, 0.228 ns fast), and
the phases and enables 0.917 ns (0.584 and 0.390 ns). The whole-converter
benches take these delays.

4.2 Power-down and wake
-----------------------

pd is synchronised in two stages on the rising clk edge. From the first
synchronised tick the sequencer holds reset_a and reset_b high, every
slave and share low and valid low, and raises pd_ana, which gates clks at
the master switch. cmpen falls and both codes return to mid code on the
falling edge inside that tick. When the entry falls in a channel's tick 1,
that channel's reset rises half a tick later, at t1.5, because the
register that ends the t0 phases on the falling edge still holds until
then. The bootstrap capacitors keep their charge, so conversions resume at
the first sampling instant after the release.

The word of the fourth sampling instant after pd falls at the pin is the
first with valid high, at every release phase outside pd's window. The
first instant counted is the one on the clk edge that first samples the
release. A release inside the window is counted from that edge or the next
one, so its first valid word is that of the fourth or the fifth instant.
The window is the setup and hold of pd at its pin from the routed
sequencer, 0.70 ns and -0.18 ns at the slow and fast corners with the 5%
derate, so pd must be stable from 0.70 ns to 0.18 ns before the edge.

5. Electrical characteristics
=============================

5.1 Conditions
--------------

Every figure is taken at the corners of the following table, with the
kit's models at the stated process corner. "Seeds" are fixed mismatch
samples of a corner.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 14 42

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - typ
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - 105 C
     - worst case
   * - cold
     - ss
     - 1.08 V
     - 0 C
     - worst case
   * - fast
     - ff
     - 1.32 V
     - 105 C
     - best case

5.2 Converter
-------------

The figures of the following table come from the CI run of 2026-12-20
(``signoff run signoff/athwart.toml``, build/signoff/athwart), on
transistors with the sequencer co-simulated. Min and max are taken over
the corners and seeds named in the last column. With the drawn sampling
network in place, the converter fails sndr_typ at typ and sndr_corners at
cold and fast, and the 1.8 Vpp tone clips at fast. The figures given are
those of the schematic sampling network (section 9).

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 7 36

   * - Characteristic
     - Min
     - Typ
     - Max
     - Unit
     - Conditions, limit
   * - SNDR, 64-word sine, 38.75 MHz, 1.8 Vpp, offsets subtracted
     - 46.3
     - 48.6
     - 50.0
     - dB
     - typ alone and two seeds at every corner; min at fast, seed 1; at least 44 dB at typ and 40 dB at every corner; schematic sampling network, fails at typ, cold and fast with the drawn network in place
   * - full scale, from the tone's fitted amplitude
     - 
     - 1.96
     - 
     - Vpp
     - typ, 117.4 LSB for 0.9 V peak; schematic sampling network; the drawn network gives a smaller full scale
   * - fourth word after power-down release, against no power-down
     - 0
     - 0
     - 0
     - LSB
     - every corner, DC near full scale; at most 1 LSB
   * - first valid word after release, worst release phase
     - 4th
     - 4th
     - 4th
     - instant
     - every corner
   * - analog power, vdda, vrefp and vrefn, 80 MS/s
     - 
     - 0.394
     - 
     - mW
     - typ; at most 2 mW; schematic sampling network; the drawn network gives a higher analog power
   * - power-down current of the analog blocks, clocks running
     - 
     - 
     - 2.15
     - uA
     - fast corner, 1.32 V, 105 C; at most 5 uA

5.3 Sampling network and blocks
-------------------------------

The figures of the following table come from the same CI run, on the
schematic unless the source says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 7 36

   * - Characteristic
     - Min
     - Typ
     - Max
     - Unit
     - Conditions, limit
   * - sampling THD at the CDAC top plates, 38.75 MHz, 1.8 Vpp
     - -70.1
     - -70.1
     - -67.4
     - dBc
     - every corner, max at fast; at most -52 dBc (specified on the extracted network, section 9)
   * - image spur at fs/2 - fin, slave_a 50 ps late
     - -80.4
     - 
     - -69.2
     - dBc
     - slow, 8 seeds; at most -50 dBc, stretch -58 dBc; schematic; on the drawn network the image spur meets -50 dBc and fails the -58 dBc stretch
   * - channel gain mismatch, drawn network, equal ideal loads
     - 0.024
     - 0.038
     - 0.054
     - %
     - extracted, every corner, max at cold; own row, at most 0.2% (signoff/sampler.toml, run of 2026-12-20 on the redrawn tracks)
   * - top plates' differential move from t2.0 to t9.5, codes static, hold re-tracking
     - 0.037
     - 0.053
     - 0.189
     - LSB
     - every corner, max at fast; own row, at most 0.25 LSB (signoff sim of the sampler bench, 2026-12-20)
   * - largest gate, drain or source difference in a bootstrap
     - 1.351
     - 1.373
     - 1.436
     - V
     - every corner, max at fast; own rows, at most 1.65 V (the kit's gate rating) met, at most 1.32 V not met
   * - comparator decision at 2 mV, rising clk edge to latched output
     - 0.358
     - 0.511
     - 0.882
     - ns
     - every corner, max at cold; own row, at most 1.25 ns
   * - comparator offset at the floating top plates
     - 0.04
     - 
     - 1.46
     - LSB
     - typ, 8 seeds; own row, at most 3 LSB
   * - CDAC settling to 0.25 LSB, worst code step
     - 0.230
     - 0.281
     - 0.442
     - ns
     - every corner, max at cold; own row, at most 0.46 ns
   * - decisions lost in reset or of the wrong sign
     - 0
     - 0
     - 0
     - 
     - every corner; own rows

5.4 Channel offset before trim
------------------------------

The macro has no offset trim. Each channel's offset is reported here and
is subtracted downstream. The following table gives it from the 64-word
tone of each adc_sine run of the CI run, as the channel's mean code less
127.5.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - Seed
     - Channel A (LSB)
     - Channel B (LSB)
     - SNDR (dB)
   * - typ
     - none
     - 0.031
     - 0.031
     - 48.59
   * - typ
     - 1
     - -0.250
     - 1.562
     - 48.04
   * - typ
     - 2
     - -2.250
     - -0.812
     - 48.56
   * - slow
     - 1
     - -0.094
     - 0.875
     - 48.49
   * - slow
     - 2
     - -1.375
     - -0.469
     - 47.95
   * - cold
     - 1
     - -0.031
     - 0.469
     - 50.02
   * - cold
     - 2
     - -0.875
     - -0.344
     - 49.19
   * - fast
     - 1
     - -0.500
     - 4.094
     - 46.28
   * - fast
     - 2
     - -4.906
     - -1.438
     - 49.08

5.5 SNDR at each corner and seed
--------------------------------

The SNDR of every adc_sine run of the CI run is plotted below
(``scripts/plot_sndr.py`` on build/signoff/athwart/spec/values.csv).

.. image:: sndr_corners.png

The spectrum of the typical run (``scripts/plot_spectrum.py`` on that
run's codes) is shown below.

.. image:: spectrum_typ.png

6. Real-number model
====================

``model/athwart_model.sv`` is a SystemVerilog model of the macro for the
chip's simulations. It holds the sequencer's own RTL and a real-number
model of the analog blocks (``model/athwart_analog.sv``) that reads like
its equations. The master and the active slave form the second-order RC
ladder of Zhu et al., Section II, eq. (2). The held sample is shared onto
the reset CDAC with each channel's gain and offset, with kT/C noise of the
hold and of the share. The comparator compares it with the binary CDAC's
weighted code against its threshold and noise, and its output settles
after a regeneration delay. A difference of the channels' ladder delays
is the only skew, and the model prints the interleaving SNDR that eq. (1)
gives for it. The wake latency is the sequencer's. The model's parameters
and its agreement with the transistors are those of the schematic
sampling network. The model has no term for the drawn network's coupling
from the hold nodes to the top plates.

Every parameter is taken at the corner of the run from block simulations
that the model bench makes (``scripts/model_bench.py`` with the decks in
``benches/model``). The comparator noise is an estimate from ``.noise``,
because ngspice has no periodic noise analysis, and it is labelled so in
the model, the bench's output and this table. The parameters at the
typical corner are listed in the following table (model bench of the CI
run).

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Parameter
     - Value at typ
     - Source
   * - tau_master (R1 C1)
     - 11.1 ps
     - sampler block run, moments of a tracking step
   * - tau_cross A, B (R1 C2)
     - 67.0, 67.4 ps
     - same
   * - tau_slave A, B (R2 C2)
     - 51.39, 51.34 ps
     - same
   * - aperture after the clks fall
     - 196.7 ps
     - same, 0.2 V/ns ramps through zero
   * - gain to the top plates A, B
     - 0.48103, 0.48114
     - same, two DC levels
   * - offset at the top plates A, B
     - -0.24, -0.21 mV
     - same
   * - CDAC bit 0 weight, bit 7 weight
     - 3.676, 470.5 mV
     - CDAC block run in the whole core, top-plate differential
   * - comparator threshold A, B
     - -0.053, -0.053 mV
     - comparator block run, bisection
   * - comparator delay at 2 mV, regeneration constant
     - 522.6, 35.7 ps
     - same
   * - comparator noise, top plates
     - 407 uV rms
     - estimate from .noise over a 118 ps window
   * - kT/C at the hold, at the share
     - 168, 87 uV rms
     - hold 545.4 fF and CDAC from the netlist, master node 90.7 fF from the ladder

The model's figures at the typical corner are given in the following
table. The model and its own transistor run take the same tone, sampling
instants and references, so their words can be compared one by one.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Figure
     - Value
     - Limit
     - Row
   * - model SNDR, 64-word tone
     - 49.86 dB
     - 
     - 
   * - transistor SNDR, same tone, own run
     - 48.59 dB
     - 
     - 
   * - model less transistor SNDR, magnitude
     - 1.27 dB
     - at most 1.5 dB
     - model_agreement
   * - largest word difference, model against transistors
     - 1 LSB
     - 
     - 
   * - model SNDR, 4096 words, 39.82 MHz
     - 48.69 dB
     - at least 47 dB
     - model_sndr4096 (stretch)
   * - model SNDR, 4096 words, against the plan's target
     - 48.69 dB
     - at least 46 dB
     - model_sndr_floor (own row)
   * - input-referred noise, kT/C and comparator (estimate from .noise)
     - 0.88 mV rms
     - 
     - 
   * - interleaving SNDR from the ladder delay difference, eq. (1)
     - 90.3 dB
     - 
     - 
   * - DNL, INL, largest magnitude
     - 0.28, 0.32 LSB
     - 
     - 
   * - 4096-word model run in Verilator
     - 5.1 s
     - 
     - 

DNL and INL from the histogram of the model's 4096-word record are plotted
below (``scripts/plot_linearity.py`` on the record of the CI run). They are
the model's, and the transistors' linearity has not been measured beyond
the 64-word tone.

.. image:: linearity_model.png

7. Power
========

The analog blocks draw 0.394 mW at 80 MS/s at the typical corner from
vdda and the two references together (adc_sine in the CI run), against a
limit of 2 mW. The logic supply is not included. In power-down, with clk
and clks running, the analog blocks draw 2.15 uA at the fast corner
(1.32 V, 105 C), against a limit of 5 uA, because no analog block has a
static path. These figures are those of the schematic sampling network;
the drawn network gives a higher analog power.

8. Sequencer
============

The sequencer is taken through the kit's stock OpenROAD flow on
sg13g2_stdcell by ``flow/seq_flow.sh`` (``flow/README.md``), and timed on
its routed netlist at the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty with a 5% derate. Its figures from the CI run are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Figure
     - Value
     - Limit, row
   * - detailed-route violations
     - 0
     - 0, seq_route
   * - worst setup slack, slow and fast corners
     - -0.083 ns (slow)
     - at least 0, seq_setup, not met
   * - worst hold slack, slow and fast corners
     - 0.137 ns
     - at least 0, seq_hold
   * - clk pin to DAC code pin, slow, typ, fast
     - 0.544, 0.345, 0.228 ns
     - at most 0.63 ns at slow, seq_dac_delay (own row)
   * - clk pin to phase and enable pins, slow, typ, fast
     - 0.917, 0.584, 0.390 ns
     - 
   * - pd setup and hold at its pin
     - 0.70, -0.18 ns
     - 
   * - standard cells, area
     - 415, 8,388 um2
     - 

9. Layout and area
==================

The sampling network (master switch, slave pair, boost and hold
capacitors) is drawn by ``layout/sampler.tcl`` in Magic from the kit's
device generators, with the hold capacitors of A and B in a common
centroid. It is clean in the kit's DRC deck and matches its schematic in
LVS (``signoff run signoff/sampler.toml``). Its extraction still misses
sampling_thd at the slow, cold and fast corners (-50.8, -39.1 and -42.7
dBc against -52, runs of 2026-12-20 outside CI), so the converter's
benches simulate the sampling network's schematic. The CDACs, the
comparators and the sequencer are not drawn yet.

.. image:: sampler_layout.png

The drawn and routed blocks have the areas of the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - Area
     - Source
   * - sampling network
     - 45,420 um2 (377.8 x 120.2 um)
     - drawn, signoff/sampler.toml
   * - sequencer, standard cells
     - 8,388 um2 of cells, 415 cells, in a 150 x 150 um floorplan
     - routed, seq_flow

10. Figures not met
===================

The rows that are not met are given in the following table. Each stays on
the pending list (``signoff/pending``) with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Row
     - Best figure
     - Reason
   * - sampler_stress (own row, 1.32 V)
     - 1.351 V (slow) to 1.436 V (fast)
     - out of reach after three recorded attempts: the bound equals the highest supply, the kit buffers driving the ports overshoot to 1.37 V at fast, and the 24 um shared slave boost that the drawn network needs raised slow and cold
   * - seq_setup (at least 0 ns)
     - -0.083 ns at slow
     - out of reach after six recorded attempts: the comparator decides 0.88 ns after the rising edge at cold, which leaves too little of the half tick for the capture, while the 0.63 ns DAC bound caps the DAC registers' clock latency; the fallback that removes the path is not built
   * - sampling network, extracted
     - -38.99 dBc THD and 5.98 LSB top-plate move (cold)
     - the drawn network meets DRC, LVS and its gain row, but its wiring reorders the bootstrap steps that delay chains set, and the hold wiring couples to the floating top plates; the schematic fails with 100 fF on every control net (-37.95 against -69.09 dBc at cold), and three redesigns ordered by interlock lost THD on the schematic, so sampling_thd and image_spur stand on the schematic; with the drawn network in place the converter fails sndr_typ and sndr_corners
   * - run cost of CI (project budget)
     - 318.1 CPU-min, converter runs 13.5 to 16.3 CPU-min
     - against 220 and 12; the same decks took 188.3 CPU-min in the CI run of 2026-12-20, and the machine was slower by about a third on one run (README, section 4)
   * - compact floorplan
     - one row, 377.8 um
     - not drawn; the redesigned cells drawn in one row ran 786 to 837 um
