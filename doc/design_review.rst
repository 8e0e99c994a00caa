=====================================
reufold design review of the plan
=====================================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and each fault below was shown with a failing
case. The table lists each finding with its severity, the fix taken into the
plan, and the bench or test that covers it. A covering bench named here is
the one in the sign-off configuration, and its status is that of the pending
list, which the CI log prints.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The search acted on the rising edge of clk, before the zero
       comparator latched at the fall of ph2, so each decision used the
       previous trial. A crossing at code 100.7 ended near code 63, a gain
       error near -1.5%.
     - fatal
     - The logic acts on the falling edge of clk, about 48 ns after the
       latch. The first comparison after a change of cal or pol is
       discarded.
     - calibration bench at every corner; the logic smoke deck, whose model
       comparator changes only after the latch edge; the logic bench, whose
       comparator changes 0.5 ns after clk rises or 1 ns before it falls,
       and which shows a comparison read 1 ns after the fall going wrong
       at count 1
   * - R2
     - Noise of one comparison reached 352 to 374 uV at ff_hot once the
       input pair gate and the smallest MIM capacitance were counted.
     - serious
     - Budget set at ff_hot with the real summing node. The preamp pole near
       20 MHz band-limits the OTA noise.
     - noise bench at every corner
   * - R3
     - At 60 degrees of phase margin the amplify loop rings, about 0.9 mV of
       envelope at 37 ns, a gain error the search cannot remove.
     - serious
     - The amplify loop is designed for 70 degrees with the ph2 switches in
       it and beta GBW of at least 40 MHz.
     - settling and stability benches at every corner
   * - R4
     - A window of 0.35 to 0.75 V left no margin, and the PMOS cascode went
       into triode at ss_hot because Vdsat grows with temperature.
     - serious
     - Window 0.33 to 0.77 V at 1.14 V, every stack device at or below
       130 mV of Vdsat at ss_hot.
     - ota bench (lowest gain over the +-0.4 V output range) and ramp at
       every corner
   * - R5
     - The CMFB crossover moves up five times at the ph1 load of 0.2 pF, so
       a loop with 50 degrees at the ph2 load keeps about 13 degrees in ph1.
     - serious
     - The CMFB loop is compensated at the ph1 load, and its figure is the
       worse of the two phases.
     - stability bench (both loads), common_mode and startup benches
   * - R6
     - Eight CPU-minutes for each calibration and ramp run put one sign-off
       run near 200 CPU-minutes against 150.
     - serious
     - Calibration and ramp runs are capped at 3 CPU-minutes at tt and the
       other benches at 1. The calibration run starts 300 ns after en.
     - CPU times recorded for each bench at tt (README, section 8)
   * - R7
     - Both searches return the floor of the crossing, so averaging does not
       give half a step, and a crossing at 100.99 ends 0.99 steps low.
     - minor
     - Trim resolution is budgeted as one step (0.04%), and the final code
       is (c0 + c1 + 1) >> 1.
     - logic smoke deck with a crossing at a fractional code; the logic
       bench, with fractional and integer crossings and offsets of both
       signs against its own reference
   * - R8
     - The model row had only a maximum, so a signed figure of -0.25% would
       pass.
     - minor
     - The model figure is abs(mean) + 3 sigma, a magnitude.
     - the model bench at every corner (gain_after_cal_model), and the tests
       of the statistic in tests/test_model.py, with errors of both signs,
       unequal values in both orders and a figure of -0.25% that must read
       above 0.2%

2 Second review
===============

A second reading of the plan raised three more cases, and each was run on
the shortest bench that shows it. The table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - A stray capacitance Co from an output to the summing node that its Cf
       feeds adds to Cf in amplify only. The search nulls at zero output and
       cannot see it, and 0.5 fF gives -0.1% of gain.
     - serious
     - 0.03% is budgeted for Co (0.15 fF), which the summing wires need
       shielding to reach. The stage wiring carries the 0.15 fF estimate, so
       the calibration bench measures its effect.
     - calibration bench (gain after calibration) with the extracted core,
       whose summing-node inputs run between vss shields; the stage wiring
       outside the core keeps its 0.15 fF estimate
   * - S2
     - The output jump at the start of ph2 (about 0.2 V) reverses with pol,
       and the 8 ns preamp pole still holds part of it when the zero
       comparator latches, so averaging the two searches keeps it.
     - serious
     - In calibration the preamp outputs are shorted until about 20 ns into
       ph2. In two runs of the calibration deck at tt the search ended at
       code 129 with +0.22% of gain error without the short, and at code
       128 with -0.11% with it.
     - calibration bench at every corner
   * - S3
     - An NMOS DDA pair whose gate sits at 0.35 V at full swing may have no
       tail headroom at ss_cold.
     - serious
     - The DDA tails run in weak inversion at about 1 uA from their own
       bias, and the degeneration is 200 kohm, so the device at the low
       edge carries less current. At ss_cold the tail drain sits at
       116 mV against a saturation voltage of 90 mV with the output at
       0.33 V. The DDA is folded onto an NMOS mirror at the sink gates,
       which removed the mirror offset that had held the common mode 36 mV
       high.
     - common_mode bench at every corner, swept past 0.33 and 0.77 V, with
       the tail drain printed at 0.33 V (its saturation voltage was read
       on the schematic, since the extracted core has no device names)

3 Review of the first cut
=========================

The first cut of the whole stage was reviewed after it landed, by reading
its netlists and sign-off results and by short runs at one corner each.
The table lists each finding with its fix and the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R9
     - The gain fit read the input at the pins 1 ns before ph2 rose,
       during switch injection and comparator kickback, so every fitted
       gain came out about 0.15% high.
     - serious
     - The decks write the applied source level, and the fit reads it
       5 ns before ph2 rises, before ph1e falls.
     - residue tests (a kick on vin in the last 1.5 ns before ph2, which
       the old reading turns into -1.9%); ramp and calibration benches
   * - R10
     - A 14 ns tail in the amplify settling at ff_cold, 0.70 mV at 42 ns.
     - serious
     - The tail was not in the OTA: a linear OTA model kept it, and
       powering the preamp down removed it. The preamp's Miller current
       followed its own output pole. The preamp now runs only in
       calibration. The boost loops were redesigned as well, with each
       unity-gain frequency above the amplify loop's crossover.
     - settling bench and the boost loop bench (pm_nboost, pm_pboost at
       both ends of the swing) at every corner
   * - R11
     - The CMFB mirror drains sat 0.36 V apart at ss_cold, a static
       common-mode error of 36 mV at full swing, which also failed start-up.
     - serious
     - The DDA is folded onto an NMOS mirror at the sink gates, with the
       fold nodes held by copies of the bias reference stack, so the mirror
       drains sit at one level.
     - common_mode bench (mirror and fold voltages printed) and startup
       bench at every corner
   * - R12
     - The low-side DDA tail had about 46 mV of headroom at ss_cold with the
       output at 0.33 V.
     - serious
     - Weak-inversion tails at about 1 uA under each device, with 200 kohm
       of degeneration (see S3).
     - common_mode bench at every corner with the outputs past 0.33 and
       0.77 V
   * - R13
     - The boost amplifiers gave about 73% of the comparison noise at
       ff_hot, and the latch term was not counted.
     - serious
     - Folded boost amplifiers with input pairs at 10 to 17 uA, replica
       references, a smaller folded current. The noise bench now counts the
       preamp and the latch over the latch window, and its kT/C probe has
       its own reference current (the shared one had halved every bias).
     - noise bench at every corner
   * - R14
     - The OTA gain fell to 66.3 dB at ff_hot.
     - serious
     - Folded boost amplifiers with more gain at 105 C, references that
       hold the main devices at their best drain level over the swing.
     - ota bench on the schematic and on the extracted core, and the
       calibration bench, at every corner

4 Findings of the model's agreement
===================================

The model's comparison with the transistors found one fault in the stage
and one in the model, each shown by a copy of a sign-off run at one corner.
The table lists them with their fix and the bench that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R15
     - The sub-ADC comparators latched on ph1e, the edge that opens the
       summing nodes, and at ff_hot their kickback through the 50 ohm
       source reached the bottom plates first. A full-scale residue came
       out 0.8 mV low, and the gain after calibration -0.122% against
       -0.027% with an ideal source.
     - serious
     - The comparators latch two inverters after ph1e, once the summing
       nodes are open. Their time to resolve before ph2 is that much
       shorter. At ss_cold their clock rises 1.42 ns before ph2 (a 400 ns
       run of the settling deck with the clock phases saved), and the
       StrongARM block bench decides 1 mV in 1.09 ns, 0.1 mV in 1.26 ns and
       10 uV in 1.43 ns (runs at ss_cold of the stage as it stands at commit
       6e3275d). Only an input within about 10 uV of a threshold is decided
       after ph2 rises, and each further decade closer takes 0.17 ns more
       from the 42 ns amplify phase; the DAC switches stay open until then.
     - calibration and ramp benches at every corner, and model_agreement;
       the decision time was run once, at ss_cold, and is not a bench
   * - R16
     - The model took the remainder at 42 ns as a fraction of the residue,
       but at ss_cold it was 0.11 and 0.14 mV for residues of -0.10 and
       0.39 V with d = +1 and 0.02 mV with d = 0, so it added 365 ppm to
       the model's gain and a gap of 0.038%.
     - minor
     - The remainder of the full-scale step is added in proportion to the
       DAC step.
     - model tests of the remainder, and model_agreement at every corner

5 Review of the stage as built
==============================

The stage as built was reviewed again from three sides (circuits and
benches, the drawn core, and the model, logic and datasheet), each case run
on the landed commit. The table lists the findings that were repaired
before the rest of the stage is drawn. The findings on the drawn core's
floorplan and supply (R23 to R25), the wiring between blocks (R27) and the
run time on extracted blocks (R31) are in section 6. The sleep mode and
quick re-trim (R28, R30) and the reference impedance (R32) belong to the
stage's modes, and are not in either table yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R17
     - Over the ten mismatch samples at tt the output common mode at zero
       swing spread from 1.8 to 29.8 mV, and four samples missed an edge of
       the 0.33 to 0.77 V window. The fold sources and the NMOS mirror of
       the CMFB set most of it, because a current error at the fold divided
       by the DDA's 14.5 uS moved the common mode by about 70 mV per uA.
     - serious
     - Fold sources 32u/4u and a 9u/4u mirror carrying 1.7 uA instead of
       4.3 uA, the DDA's transconductance doubled (tails at 2.2 uA,
       103 kohm), pairs, tails and fold drawn common-centroid, Miller
       capacitors of 0.35 pF for the CMFB loop's margin.
     - the project row output_cm_mismatch, common_mode over the ten samples
       at tt; output_cm, stability and startup at every corner
   * - R18
     - The noiseless model landed 0.6 code below the transistors' null at
       ff_hot. It compared its residue 42 ns into amplify while the zero
       latch is clocked 48 to 49 ns in, it had no comparison error, and its
       charge balance left out the charge that the summing-node reset
       switch leaves in calibration, whose share reverses with pol. Apart
       from the model, the zero comparison read a residue of -0.14 mV as
       positive at ss_hot, from the preamp's memory of the output jump,
       and the search ended one code high.
     - serious
     - The preamp's short is 4 um wide and opens 32 to 36 ns into ph2 on a
       ramp of its own bias current, so the zero bench reads within 52 uV
       at every corner with the slowest residue (was 198 to 414 uV). The
       model compares at the latch instant, takes the residue that each
       polarity reads as zero from that bench with the corner's own
       closed-loop time constant, and takes the calibration residue that
       reverses with pol from the settling deck's calibration cycles.
     - the project row null_gap, both nulls from the search trials'
       residues in the calibration bench's post at every corner; the
       model's tests of the threshold and of the calibration residue
   * - R19
     - With no offsets the model's two passes shared one null mid-code, so
       its 200-wake sigma was 0 at four corners.
     - moderate
     - The wakes run at the transistors' null (R18), once with the zero
       comparison's error as measured and once reversed, and the worse
       statistic stands. Both pass codes are printed.
     - model bench at every corner
   * - R20
     - The residue handed to the later stages carried kT/C only, so the
       SNDR left out the amplify noise.
     - moderate
     - The noise deck also integrates the OTA's amplify noise at the
       output over the closed loop's own band, and the model adds it to
       the residue that the later stages convert.
     - model bench's sndr_db at every corner
   * - R21
     - The noise deck held the summing nodes at the mean of vcmi and the
       outputs, 0.1 V high at ff_hot, and read 318.8 uV where the stage's
       bias gives 325.8 uV (335.8 uV at ff, 1.14 V, 105 C). The model's
       loop and step decks were built alike.
     - moderate
     - The DC path of the summing nodes runs to 2 vcmi - vcm in the noise
       deck and the model's decks. The OTA's pair runs at twice the gm,
       which brought the amplify term at ff_hot from 203.8 to 144 uV.
     - noise at every corner and the project row noise_1v14_hot at ff,
       1.14 V, 105 C
   * - R22
     - The bootstrap stress was judged with ideal clocks, 3.7 mV above vdd,
       against 17.8 mV with the stage's own clock gates. The boost-loop
       rows ran on the schematic OTA.
     - moderate
     - The bootstrap bench drives its four switches through the stage's
       clock generator, and2 and inv_2 with the stage's other ph1 loads.
       The boost bench opens its loops inside the extracted core, at the
       sense gates of the boost amplifiers of outn.
     - bootstrap_stress, pm_nboost and pm_pboost at every corner
   * - R26
     - The datasheet gave the logic's slack at tt, typed its netlist
       column, showed plots of an earlier run, and gave no input timing
       for the logic.
     - minor
     - doc/tables.py reads each row's description from the configuration,
       its netlist from the run's own cells and the Liberty corner of each
       slack from the flow's log; the plots are made from the run that the
       datasheet names; the logic's pin table gives its input timing.
     - tests of doc/tables.py on a made-up run folder
   * - R29
     - With the drawn summing node the comparison noise projects to about
       349 uV at ff, 1.14 V, 105 C, against 350 uV.
     - serious
     - Input pair at 60u/0.5u on twice the tail current (same gate area),
       PMOS boost amplifiers at twice the size with their rppd at 4.5 um,
       which the boost loop's margin at the cold corners needed.
     - noise at every corner and noise_1v14_hot

6 Review of the drawn core and capdac
=====================================

The findings on the drawn core's floorplan and supply, the wiring between the
leaf blocks and the run time on extracted blocks were taken up when the core
was redrawn and capdac was drawn. The table lists them. Each figure comes
from the run named in the datasheet's section on the layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R23
     - vdd reached the OTA's sources through one 0.2 um metal4 column,
       about 13 mV below the bias block, and the folded current fell by up
       to 26%. The capacitance-only extraction cannot see it.
     - serious
     - vdd and vss run as 4 um TopMetal1 straps down both sides of the
       core, each source bar is fed at both ends and the middle, and the
       drop to each block is computed from the drawn straps (listed by
       layout/core.tcl beside the GDS) and the block currents simulated at
       the corner.
     - the core's project row supply_drop_mv at every corner
   * - R24
     - The core's box was 89% empty, its outputs ran 200 um with 52 fF
       between them, every port lay on one edge and the CMFB was not
       common-centroid.
     - serious
     - The core is redrawn with its halves mirrored about one axis, the
       CMFB's pairs, tails and resistors common-centroid in folded rows,
       the output short of ph1 inside, capdac's nets at one edge and the
       comparators' at the other. Its box stays above the 25,000 um2 row,
       which is in the pending list.
     - the core's project row core_area; the output coupling printed by
       the floorplan bench
   * - R25
     - The p side's nets were 2 to 18 times longer than the n side's (gpn
       26.2 against gpp 45.3 fF), and a gate strap sat beside one drain
       band only.
     - serious
     - Each pair of nets shares one track position, mirrored, both drain
       bands of a matched array lie between two source bars, and the
       boost amplifiers sit beside their own halves.
     - the core's project row pair_worst_pct, every OTA pair and every
       boost-amplifier net against its twin, from the extracted netlist
   * - R27
     - No row would see the wiring between the leaf blocks once their
       estimated loads are gone.
     - serious
     - The subcircuit stage_wires in spice/stage.spice puts a wire load on
       every net between leaf blocks (summing nodes, outputs with their
       coupling, vcmi, vbn, the cmfb join, phases, selects and trim bits),
       sized from the floorplan's lengths at the capacitance per um of a
       Magic extraction of drawn test wires. The model's decks and the
       noise bench take the same subcircuit. The assembled stage's own
       configuration is not built yet, and is in the pending list.
     - every stage row, through stage_wires
   * - R31
     - Extraction splits every finger into its own device, and the stage's
       decks slowed with every drawn block (246 CPU-minutes with only the
       core drawn).
     - moderate
     - The stage simulates each drawn block's extraction with its parallel
       fingers merged into one device and its parallel MIM units into one
       plate (reufold/parallel.py), which keeps the drawn junctions,
       capacitances and mismatch. The calibration, ramp and settling decks
       run on KLU. The model's capacitance deck runs the core only once.
       The settling deck was not shortened, because its calibration cycles
       need the whole wake (a deck two cycles shorter moved the first
       calibration residue by 1 mV at ss_cold).
     - the run table of the README, measured in the clean-clone run
