==========================================================
reufold: self-calibrating 1.5-bit MDAC stage, IHP SG13G2
==========================================================

1 Description
=============

reufold is the first stage of a 10-bit, 10 MS/s pipeline ADC. It is a fully
differential 1.5-bit multiplying DAC with flip-around sampling on Cs and Cf
(0.5 pF each per side), bottom-plate sampling through bootstrapped switches,
and a gain-boosted folded-cascode OTA with a differential-difference CMFB.
Two StrongARM comparators at plus and minus Vref/4 form the sub-ADC. An 8-bit
binary trim array behind a series bridge capacitor adds to Cs in steps of
0.08% of Cf. At every wake the stage samples half of Vref as charge, and a
successive-approximation search, run twice with opposite polarity through a
resistively loaded preamplifier and a third StrongARM, finds the trim code
that makes the residue gain two. The search is synthesisable SystemVerilog.

The stage is built from sg13_lv devices, the kit's rppd and rhigh resistors,
cap_cmim capacitors and standard cells. The analog core (bias, OTA and CMFB)
is drawn in Magic from the kit's generators, and it is simulated as extracted
(capacitance only). Every other block is simulated as its schematic with
estimated wire loads.

2 Pins
======

The stage's pins are listed in the table below. Digital pins swing from vss
to vdd.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.32 V
   * - vinp, vinn
     - in
     - differential input, 0.8 V peak-to-peak full scale about vcm
   * - vrefp, vrefn
     - in
     - references, 0.75 V and 0.35 V (Vref = 0.4 V)
   * - vcm
     - in
     - 0.55 V, input and output common mode and DAC middle level
   * - iref
     - in
     - 20 uA bias reference into the stage
   * - clk
     - in
     - 10 MHz stage clock, high is the sample phase
   * - en
     - in
     - enable, wakes the bias and the clocks
   * - voutp, voutn
     - out
     - differential residue to the next stage
   * - dhi, dlo
     - out
     - sub-ADC decisions (d = +1, 0, -1)
   * - cmp
     - out
     - zero comparison, 1 when the residue is positive (calibration)
   * - cal, pol, trim[7:0]
     - in
     - from the calibration logic

The calibration logic's ports are listed in the table below. Every register
acts on the falling edge of clk, at the end of the sample phase.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - stage clock
   * - rst_n
     - in
     - asynchronous reset, low while asleep
   * - start
     - in
     - wake request
   * - cmp
     - in
     - zero comparison from the stage
   * - count[6:0]
     - in
     - comparisons per decision, pin-set (64 in use)
   * - trim[7:0], cal, pol
     - out
     - to the stage
   * - done
     - out
     - calibration finished

3 Operating conditions
======================

The stage is specified over the conditions in the table below. The sign-off
runs five corners. Slow corners use the worst-case passives and fast corners
the best-case ones.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 14 48

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives (res, cap, hbt)
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ss_hot
     - ss
     - 1.14 V
     - 105 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ff_hot
     - ff
     - 1.32 V
     - 105 C
     - bcs

4 Calibration
=============

With cal high, the Cf bottom plates take +Vref and the Cs bottom plates,
with the trim bits, take vcm. In the amplify phase the DAC is forced to
d = +1, so the residue is Vref (1 - Cs/Cf) plus the offsets of the OTA,
preamp and comparator. One trim step moves it by about 320 uV. Each of the
8 decisions is the majority of count comparisons, a tie counting as 0, and
a bit is kept when cmp XOR pol is 1. The second search has pol = 1, which
swaps the Cf reference levels and forces d = -1, so the residue changes
sign while the offsets do not. The final code is (c0 + c1 + 1) >> 1. The
first comparison after a change of cal or pol is discarded. At count 64 the
search takes 2 (8 x 64 + 1) = 1026 cycles, 103 us.

The search nulls the capacitor ratio. Finite OTA gain, the settling left at
the end of amplify, the output-to-summing coupling and the trim resolution
remain, and they set the gain error after calibration.
