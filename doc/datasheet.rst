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
(capacitance only). The stage simulates that extraction with its parallel
fingers merged into one device each, and the core's own sign-off simulates it
as Magic wrote it. Every other block is simulated as its schematic with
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

The next stage must end its sample before ph2, the stage's amplify phase,
starts to fall just after clk rises, because the opening feedback switches
move the outputs.

The calibration logic's ports are listed in the table below. Every register
acts on the falling edge of clk, at the end of the sample phase. The input
timing is the budget that the routed logic was timed against, so the slack
of section 10 holds only when it is met. start has no synchroniser, and a
source in another clock domain must bring it in through two flops on the
falling edge of clk.

.. list-table::
   :header-rows: 1
   :widths: 16 10 36 38

   * - Port
     - Direction
     - Function
     - Timing
   * - clk
     - in
     - stage clock
     - 10 MHz, 50% duty
   * - rst_n
     - in
     - asynchronous reset, low while asleep
     - asserted at any time; released within 40 ns after a falling edge of
       clk
   * - start
     - in
     - wake request
     - changes within 40 ns after a falling edge of clk
   * - cmp
     - in
     - zero comparison from the stage
     - changes within 10 ns after clk rises
   * - count[6:0]
     - in
     - comparisons per decision, pin-set (64 in use)
     - held during a search, otherwise as start
   * - trim[7:0], cal, pol
     - out
     - to the stage
     - change within 3 ns after clk falls
   * - done
     - out
     - calibration finished
     - as trim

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

5 Performance
=============

The table below gives the worst figure of each row over the five corners,
from ``signoff run`` in ``.ci/run`` on a clean clone of commit 74f9a31 with
an empty HOME (36.4 minutes on 8 cores). The tables of sections 5, 6, 8 and 9
and the mismatch range of section 6 are written between their marker
comments by ``python3 doc/tables.py`` from that run's folder,
build/signoff/reufold, and are not edited by hand. Each row's description
comes from the configuration, and its netlist and corner from the run that
made its worst figure. "Extracted core, capdac" means that the drawn core
and capdac were extracted and the comparators, preamp and clock gates
simulated as their schematics, with the stage's wire loads on every net
between leaf blocks. The rows from bootstrap_stress on are
the project's own. Noise figures are kT/C plus ``.noise`` estimates, because
ngspice has no periodic noise analysis and its devices are silent in
transient.

.. begin tables.py performance

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 14 8

   * - Row
     - Limit
     - Worst
     - At
     - Netlist
     - Status
   * - Residue error for a full-scale ramp, trim from pins, typical (function_tt)
     - at most 8 mV
     - 0.209 mV
     - tt
     - extracted core, capdac
     - met
   * - Residue error for a full-scale ramp, trim from pins (function)
     - at most 8 mV
     - 0.393 mV
     - ss_cold
     - extracted core, capdac
     - met
   * - Residue gain error after calibration, transistors, search acting, count 1 (gain_after_cal)
     - within 0.2%
     - 0.034%
     - ss_cold
     - extracted core, capdac
     - met
   * - Residue gain error after calibration over fixed-seed mismatch of capacitors, OTA and comparators (gain_after_cal_mismatch)
     - within 0.2%
     - 0.038%
     - tt sample 10
     - extracted core, capdac
     - met
   * - Residue gain error after calibration, model with noise over 200 wakes, abs(mean) + 3 sigma (gain_after_cal_model)
     - at most 0.2%
     - 0.054%
     - ff_cold
     - extracted core, capdac
     - met
   * - Residue error at the end of a 42 ns amplify phase, full-scale step, half-size next stage as load, extracted core (settling)
     - at most 0.4 mV
     - 0.149 mV
     - ss_cold
     - extracted core, capdac
     - met
   * - OTA DC gain across +-0.4 V differential output, extracted (dc_gain)
     - at least 66 dB
     - 79.1 dB
     - ss_hot
     - extracted core
     - met
   * - Phase margin of the amplify loop, extracted (pm_amplify)
     - at least 60 deg
     - 78.6 deg
     - ff_cold
     - extracted core
     - met
   * - Phase margin of the CMFB loop, extracted (pm_cmfb)
     - at least 50 deg
     - 78.1 deg
     - ff_cold
     - extracted core
     - met
   * - Output common mode from its target over full swing (output_cm)
     - at most 15 mV
     - 4.3 mV
     - ff_cold
     - extracted core
     - met
   * - Noise of one calibration comparison referred to the residue, kT/C plus .noise estimate (noise)
     - at most 350 uV
     - 293.6 uV
     - ff_hot
     - extracted core, capdac
     - met
   * - Stage power at 10 MS/s, schematic (power)
     - at most 1.1 mW
     - 0.883 mW
     - tt
     - extracted core, capdac
     - met
   * - Noiseless model against transistors, calibrated gain error (model_agreement)
     - at most 0.05%
     - 0.023%
     - ss_hot
     - extracted core, capdac
     - met
   * - Wake: en rising to output common mode within 15 mV of vcm (startup)
     - at most 1000 ns
     - 581.9 ns
     - ff_hot
     - extracted core
     - met
   * - Self-checking bench of the calibration logic around the model (logic_bench)
     - at most 0
     - 0
     - no corner
     - no SPICE netlist
     - met
   * - Reset test in Icarus, unknown outputs after reset (logic_reset)
     - at most 0
     - 0
     - no corner
     - no SPICE netlist
     - met
   * - Worst setup slack of the routed logic at the slow and fast corners, 5% derate (logic_setup)
     - at least 0 ns
     - 1.848 ns
     - slow Liberty
     - no SPICE netlist
     - met
   * - Worst hold slack of the routed logic at the slow and fast corners, 5% derate (logic_hold)
     - at least 0 ns
     - 0.128 ns
     - fast Liberty
     - no SPICE netlist
     - met
   * - Routing violations of the logic after detailed routing (logic_route)
     - at most 0
     - 0
     - no corner
     - no SPICE netlist
     - met
   * - Gain error before calibration at mid-code, stretch (gain_before_cal)
     - within 1%
     - 0.029%
     - tt
     - extracted core, capdac
     - met
   * - SNDR at 1 MHz of a 10-bit pipeline built from the model with this stage in front, stretch (sndr)
     - at least 58 dB
     - 58.9 dB
     - ff_hot
     - extracted core, capdac
     - met
   * - Worst voltage between two terminals of a bootstrap switch device, above vdd (bootstrap_stress)
     - at most 0 mV
     - 29.826 mV
     - ss_cold
     - schematic
     - missed
   * - Phase margin of the NMOS cascode boost loop, worst end of the swing (pm_nboost)
     - at least 60 deg
     - 72.8 deg
     - ff_hot
     - extracted core
     - met
   * - Phase margin of the PMOS cascode boost loop, worst end of the swing (pm_pboost)
     - at least 60 deg
     - 80.0 deg
     - ff_hot
     - extracted core
     - met
   * - OTA DC gain across +-0.4 V differential output at ss, 1.32 V, -40 C, extracted (dc_gain_ss_1v32)
     - at least 66 dB
     - 94.8 dB
     - ss_cold vdd=1.32
     - extracted core
     - met
   * - Output common mode from its target over full swing, ten fixed-seed mismatch samples at tt (output_cm_mismatch)
     - at most 15 mV
     - 4.8 mV
     - tt sample 4
     - extracted core
     - met
   * - Noise of one calibration comparison at ff, 1.14 V, 105 C, kT/C plus .noise estimate (noise_1v14_hot)
     - at most 350 uV
     - 298.9 uV
     - ff_hot vdd=1.14
     - extracted core, capdac
     - met
   * - Noiseless model's null against the transistors', in trim codes, from the search trials' residues (null_gap)
     - at most 0.25
     - 0.19
     - ss_hot
     - extracted core, capdac
     - met

.. end tables.py performance

The amplify loop's margin (pm_amplify) is taken on the extracted core in the
stability bench's own amplify network, with the outputs balanced. The whole
stage, with the drawn capdac and the next stage behind its switches, has
less margin at ss_cold with balanced outputs, and no bench of the sign-off
measures it. The output common mode row (output_cm) is the settled common
mode, from a DC sweep of the core. At the end of the amplify phase after a
full-scale residue the common mode is further from vcm while the CMFB loop
recovers (18.9 mV below vcm 42 ns into ph2 after a +0.39 V residue at tt,
where the settling row is met, from the settling deck of commit 84992af at
tt, run on its own with the outputs written out). The bootstrap row's figure
is the schematic switch's, from the block bench, and section 11 gives the
drawn capdac's.

6 Gain after calibration
========================

The calibration is judged three ways at each corner: the transistors with
the search acting at count 1, the noiseless model running the same search
at count 1, and the model with noise over 200 wakes at count 64. The table
below gives each, from the same run as section 5. Codes are the final trim
codes, the model gap is the difference of the two noiseless figures, and
the nulls are those of the search trials' residues. The model with noise
runs its 200 wakes twice, with the zero comparison's error as measured and
reversed.

.. begin tables.py calibration

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor code
     - Transistors (%)
     - Transistor null
     - Model code
     - Noiseless model (%)
     - Model null
     - Model gap (%)
     - Null gap (codes)
     - abs(mean) + 3 sigma, comparison error as measured (%)
     - The same, reversed (%)
     - SNDR (dB)
   * - tt
     - 128
     - 0.027
     - 128.34
     - 128
     - 0.013
     - 128.39
     - 0.014
     - 0.05
     - 0.013
     - 0.013
     - 59.3
   * - ss_cold
     - 128
     - 0.034
     - 128.22
     - 128
     - 0.025
     - 128.39
     - 0.009
     - 0.17
     - 0.025
     - 0.025
     - 58.9
   * - ss_hot
     - 127
     - -0.001
     - 127.74
     - 127
     - -0.025
     - 127.94
     - 0.023
     - 0.19
     - 0.045
     - 0.047
     - 59.0
   * - ff_cold
     - 128
     - 0.022
     - 128.87
     - 128
     - 0.019
     - 128.83
     - 0.003
     - 0.05
     - 0.051
     - 0.054
     - 59.5
   * - ff_hot
     - 128
     - -0.013
     - 128.24
     - 128
     - 0.002
     - 128.13
     - 0.014
     - 0.11
     - 0.011
     - 0.012
     - 58.9

.. end tables.py calibration

.. begin tables.py mismatch

The 10 mismatch samples at tt gave -0.011% to 0.038% after calibration.

.. end tables.py mismatch

Both nulls come from the residues of the search trials, read as the zero
latch is clocked. Each pass's crossing is interpolated between the two
trials that bracket zero most closely, leaving out the trial after a change
of cal or pol, and the null is the mean of the two crossings, where the
offsets cancel. The transistors' two crossings lie up to half a code apart,
from the OTA's offset, while the model has none, so only the mean is
compared.

The model lands on the transistors' null because it compares at the latch
instant, takes the residue that each polarity reads as zero from the zero
comparison's own bench, and carries the calibration residue that reverses
with pol. That residue is the charge that the summing-node reset switch
leaves as it opens, whose share depends on how the reference switches hold
the bottom plates. It moved the transistors' null by 0.6 code at ff_hot,
where a copy of the stage with the reset switch at 1 um read 27 uV of it
instead of 246 uV (the settling deck held in calibration at code 128 at
ff_hot, on the working tree of commit 3096e80). The model takes it from
the settling deck's calibration cycles at each corner.

7 Curves
========

Each plot below is made by ``python3 doc/plots.py SPEC`` from the run
folder of section 5 (``build/signoff/reufold/spec``), and shows the five
corners.

.. image:: plots/residue.png

.. image:: plots/gain_error.png

.. image:: plots/settling.png

.. image:: plots/ota_gain.png

.. image:: plots/loop_gain.png

.. image:: plots/noise.png

.. image:: plots/spectrum.png

8 Layout
========

Two leaf blocks are drawn. The core holds the bias, the OTA, the CMFB and
the output short of ph1, with its two halves mirrored about one axis, every
matched array common-centroid, vdd and vss as 4 um TopMetal1 straps down
both sides, capdac's nets at its top edge and the comparators' at its
bottom. capdac holds Cs and Cf of each side as interleaved 50 fF units
(9 and 10) in a ring of dummies, the trim array of each side as 255 units
of 2.17 fF behind a 124 fF bridge capacitor, the four bootstrapped switches,
the calibration, DAC and feedback switches and the summing-node and bridge
resets, with its two sides mirrored about one axis and the summing and
bridge nodes between vss shields. Both pass DRC and LVS in their own
configurations (``signoff/core.toml`` and ``signoff/capdac.toml``), whose
runs sit beside the stage's, and the stage simulates their extractions.
The tables of this section are written by ``python3 doc/tables.py`` from
those runs, made by the same ``.ci/run`` as section 5.

The table below gives each block's area, the worst static drop from the
core's supply ports to one of its blocks (from the drawn straps and the
block currents simulated at each corner), and the worst difference of
extracted capacitance within a differential pair of the core's nets.

.. begin tables.py layout

.. list-table::
   :header-rows: 1

   * - Block
     - Bounding box (um2)
     - Worst static supply drop (mV)
     - Worst pair difference (%)
   * - core
     - 40,061
     - 1.42 (ff_hot)
     - 2.29 (sink)
   * - capdac
     - 40,648
     - not computed
     - not computed

.. end tables.py layout

The OTA's pairs of nets are given in the table below, as extracted. Each
boost amplifier's nets are also compared with its twin's, and none of
those differ by more than the pairs below.

.. begin tables.py pairs

.. list-table::
   :header-rows: 1

   * - Nets
     - First (fF)
     - Second (fF)
     - Difference (%)
   * - inp, inn
     - 44.87
     - 44.84
     - 0.07
   * - outp, outn
     - 183.92
     - 186.28
     - 1.27
   * - foldn, foldp
     - 115.70
     - 114.94
     - 0.65
   * - sinkn, sinkp
     - 62.33
     - 63.80
     - 2.29
   * - gpn, gpp
     - 37.35
     - 37.20
     - 0.39
   * - gnn, gnp
     - 43.08
     - 42.94
     - 0.32

.. end tables.py pairs

capdac's trim step and its worst step over the 255 steps of the code are
given in the table below, from an AC run at each code on the extracted
block. The row on capdac holds the worst step within 0.04% to 0.12% of Cf,
so that every step is positive and none adds more than 0.02% to the gain
error.

.. begin tables.py trim

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim step (% of Cf)
     - Worst step (% of Cf)
     - At code
   * - tt
     - 0.0775
     - 0.0488
     - 128
   * - ss_cold
     - 0.0776
     - 0.0510
     - 128
   * - ss_hot
     - 0.0776
     - 0.0513
     - 128
   * - ff_cold
     - 0.0773
     - 0.0462
     - 128
   * - ff_hot
     - 0.0773
     - 0.0461
     - 128

.. end tables.py trim

The core and capdac are shown below, drawn by ``layout/plot.py`` from
``build/layout/core.gds`` and ``build/layout/capdac.gds``.

.. image:: core_layout.png

.. image:: capdac_layout.png

9 Model parameters
==================

The model takes its parameters at each corner from block simulations run
by the model bench through the corner's netlist, with the extracted core.
The table below gives them, from the run of section 5.

.. begin tables.py parameters

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Cs without trim (fF)
     - 458.8
     - 502.9
     - 503.1
     - 414.5
     - 414.7
   * - Cf (fF)
     - 508.5
     - 557.4
     - 557.7
     - 459.3
     - 459.5
   * - Rest of the summing node, trim array included (fF)
     - 380.5
     - 401.6
     - 394.6
     - 376.5
     - 374.5
   * - Output to summing node (fF)
     - 0.151
     - 0.106
     - 0.164
     - 0.135
     - 0.135
   * - Weight of trim bit 0 at the summing node (fF)
     - 0.433
     - 0.475
     - 0.472
     - 0.394
     - 0.394
   * - Weight of trim bit 7 at the summing node (fF)
     - 50.22
     - 55.16
     - 55.18
     - 45.26
     - 45.28
   * - Weight of all eight trim bits (fF)
     - 100.2
     - 110
     - 110.1
     - 90.3
     - 90.34
   * - OTA DC gain, least over the swing (dB)
     - 88.32
     - 89.6
     - 79.09
     - 95.87
     - 81.43
   * - Closed-loop time constant (ns)
     - 2.121
     - 1.364
     - 2.821
     - 1.555
     - 2.461
   * - Steepest slope of a full-scale step (V/ns)
     - 0.08514
     - 0.1192
     - 0.07324
     - 0.1187
     - 0.1322
   * - Remainder at 42 ns of the full-scale step (mV)
     - 0.0623
     - 0.1493
     - 0.0465
     - 0.0859
     - 0.0205
   * - Zero latch clocked after ph2 rises (ns)
     - 48.39
     - 47.93
     - 47.74
     - 48.96
     - 48.77
   * - Remainder at the latch of the full-scale step (mV)
     - 0.0693
     - 0.1315
     - 0.0395
     - 0.0628
     - 0.021
   * - Residue read as zero by the zero comparison, pol 0 (uV)
     - -1.94
     - -1.933
     - -1.917
     - -1.941
     - -1.942
   * - Residue read as zero by the zero comparison, pol 1 (uV)
     - -1.941
     - -1.933
     - 1.917
     - -1.941
     - -1.947
   * - Sampled kT/C at the residue (uV)
     - 207.9
     - 174.1
     - 221.1
     - 195.4
     - 248.5
   * - OTA in amplify at the comparison (uV)
     - 102.2
     - 98.27
     - 130.4
     - 83.05
     - 143.2
   * - OTA in amplify at the residue, closed-loop band (uV)
     - 223.5
     - 307
     - 260.8
     - 192.9
     - 252.1
   * - Preamp and latch at the residue (uV)
     - 44.83
     - 31.71
     - 62.41
     - 34.08
     - 62.67
   * - Amplify loop phase margin, model loop (deg)
     - 81.81
     - 62.31
     - 82.42
     - 79.91
     - 78.07

.. end tables.py parameters

10 Calibration logic
====================

The logic's own testbench and reset test and its routed flow run as
command benches of the same configuration. The table below gives their
figures from the run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Limit
     - Value
   * - Failed checks of the logic testbench (logic.failures)
     - at most 0
     - 0 of 144 checks
   * - Unknown outputs after reset, Icarus (logic.unknown_outputs)
     - at most 0
     - 0 at 28 points
   * - Worst setup slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 1.848 ns
   * - Worst hold slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 0.128 ns
   * - Violations after detailed routing
     - at most 0
     - 0

The flow is the PDK's stock OpenROAD flow, run by ``flow/run.py`` with the
clock at 10 MHz and every register on the falling edge.

11 Open items
==============

The items below are open, and each is listed in ``signoff/pending``.

* The bootstrap switch's project row asks that no device sees more than vdd
  between two terminals. Its figure is the schematic switch's, from the
  block bench. Driven by the stage's own clock gates, some 20 to 30 mV
  remain above vdd there for tens of ps at every corner, on nodes that rest
  at a rail and are kicked past it by clock edges, after three recorded
  attempts made with ideal clocks. On the drawn capdac the row is missed by
  several times more. At each turn-off of the Cf input switches, phd (the
  gate of xmcu) is pulled below vss for about a nanosecond and the track
  phase below vss too, so xmcu sees 124 mV and xmcd 99 mV above vdd at tt
  (the settling deck of commit 84992af at tt, run on its own with those
  nodes written out). Half of phd's dip comes through its wire's coupling to
  the gate and bottom plate of the Cs switch beside it, and the rest from
  the undershoot of track.
* Two planted slips of the NMOS boost tail are not caught: the tail at a
  quarter of its width and the tail typed 10 um long. Since the noise
  repair the OTA keeps enough gain under either that the model's row holds.
  The resistor of the NMOS boost reference typed 7 um for 70 um is the
  model fault that is caught.
* The drawn core's bounding box, 40,061 um2, is above its 25,000 um2 row
  after two recorded attempts. The blocks' own boxes add up to 26,747 um2
  before any wiring, and the CMFB's rows and the bias row with its
  decoupling capacitors set the width.
* The sign-off took 36.4 minutes on 8 cores, over its 30-minute aim, and 198
  CPU-minutes, within the 200 that a 2-core machine needs. On a machine
  whose threads ran about 2.3 times slower (every bench 1.9 to 2.7 times as
  long) the sign-off of commit fd30725, whose layouts, merged netlists and
  generated decks are those of 74f9a31, took 93.2 minutes and 487
  CPU-minutes.
* The comparators and the clocks are not drawn yet, and the assembled
  stage has no configuration of its own, so the wiring between the leaf
  blocks is the floorplan's estimate. The sleep mode and the quick
  re-trim are not built.

The noise figures take the preamp as settled when the latch decides. Its
short now opens 32 to 36 ns into ph2, so the preamp settles from zero for
12 to 17 ns before the latch. An estimate for white noise through its 8 ns
pole, made before the OTA's noise repair, put that at about 8% more on
the comparison's amplify, preamp and latch terms, which the noise bench
does not show.

The crossings of the specification's ranges (slow transistors at 1.32 V,
fast at 1.14 V and 105 C, and passives against transistors) were run again
on the working tree of commit 8151fd1, after the repairs, and every row
holds there, as recorded in doc/crossings.rst. The OTA's DC gain at slow transistors, 1.32 V and
-40 C is kept as a row of the sign-off.
