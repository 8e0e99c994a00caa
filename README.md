# reufold

reufold is a self-calibrating, fully differential 1.5-bit MDAC on IHP SG13G2, built from sg13_lv devices only. It is the first stage of a 10-bit, 10 MS/s pipeline ADC. The stage samples on Cs and Cf (0.5 pF each per side) with bootstrapped bottom-plate switches and amplifies by flip-around with a gain-boosted folded-cascode OTA and a differential-difference CMFB. Two StrongARM comparators at plus and minus Vref/4 form the sub-ADC. An 8-bit binary trim array behind a series bridge capacitor adds to Cs, and at every wake a successive-approximation search, run twice with opposite polarity through a preamplifier and a third StrongARM, finds the trim code that makes the residue gain two. The search is synthesisable SystemVerilog, run inside ngspice through d_cosim and Verilator.

Every block is a hand-written SPICE subcircuit in `spice/`, on the kit's devices, resistors (rppd, rhigh), MIM capacitors (cap_cmim) and standard cells. Two leaf blocks are drawn by short Magic scripts in `layout/` from the kit's generators: the analog core (bias, OTA and CMFB, with the output short of ph1), and capdac (Cs, Cf and the trim array of both sides with every bottom-plate switch and the summing-node resets). Both are simulated in the stage as extracted (capacitance only), with their parallel fingers and MIM units merged, while the comparators, the preamp and the clock gates are simulated as schematics. Every net between leaf blocks carries a wire load sized from the floorplan. The OTA is a folded cascode with a folded boost amplifier on each cascode, and the CMFB is a degenerated differential-difference amplifier folded onto an NMOS mirror at the OTA's sink gates. A real-number SystemVerilog model of the stage takes its parameters from block simulations at each corner and carries the 200-wake statistic with noise and the converter's spectrum, which are too long for transistors. The search has its own testbench around that model and is taken through the PDK's stock OpenROAD flow to a routed layout. The datasheet is doc/datasheet.rst, and every open item is listed in `signoff/pending`.

## 1 Block diagram

The signal path and the calibration loop are shown below.

```
 clk ──► nonoverlap ──► ph1 ph1e ph2 (+ complements) ──► every switch
 en  ──► bias (wide-swing cascode, 20 uA from iref) ──► vbn vbnc vbp vbpc vcmi
                                                            │
 vinp/vinn ─► bootstrap ─┐                                  ▼
 vrefp vrefn vcm ─► tgate ┼─► Cs + trim_array ─┐      ┌──────────┐
                          └─► Cf ──────────────┴─sum─►│   ota    ├──► voutp/voutn ──► next stage
                                                      │  + cmfb  │            │
 vinp/vinn ─► strongarm (+Vref/4) ─┐                  └──────────┘            │
          └─► strongarm (-Vref/4) ─┴─► decode ─► DAC switches of Cs           │
                                                                              ▼
                        calibration (SystemVerilog) ◄── cmp ◄── strongarm ◄── preamp
                          │ trim[7:0] cal pol done
                          └──────────────────────────────► trim_array, decode, cal switches
```

## 2 Results

The table below gives the worst figure of each row over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and ten mismatch samples at tt where a row has them. Every figure comes from `signoff run` (the run that `make check` makes) in `.ci/run` on a clean clone of commit 74f9a31 with an empty HOME, which was green in 36.4 minutes on 8 cores and 198 CPU-minutes. This table and the next are written between their marker comments by `python3 doc/tables.py build/signoff/reufold` from that run's folder, and are not edited by hand: each row's description comes from the configuration, and its netlist and corner from the run that made its worst figure. "Extracted core, capdac" means that the drawn core and capdac were extracted and the comparators, preamp and clock gates simulated as their schematics, with the stage's wire loads on every net between leaf blocks; the model's rows name the netlist that its block simulations used. Noise figures are kT/C plus `.noise` estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The rows from bootstrap_stress on are the project's own, not the specification's.

<!-- begin tables.py performance -->

| Row | Limit | Worst | At | Netlist | Status |
|---|---|---|---|---|---|
| Residue error for a full-scale ramp, trim from pins, typical (function_tt) | at most 8 mV | 0.209 mV | tt | extracted core, capdac | met |
| Residue error for a full-scale ramp, trim from pins (function) | at most 8 mV | 0.393 mV | ss_cold | extracted core, capdac | met |
| Residue gain error after calibration, transistors, search acting, count 1 (gain_after_cal) | within 0.2% | 0.034% | ss_cold | extracted core, capdac | met |
| Residue gain error after calibration over fixed-seed mismatch of capacitors, OTA and comparators (gain_after_cal_mismatch) | within 0.2% | 0.038% | tt sample 10 | extracted core, capdac | met |
| Residue gain error after calibration, model with noise over 200 wakes, abs(mean) + 3 sigma (gain_after_cal_model) | at most 0.2% | 0.054% | ff_cold | extracted core, capdac | met |
| Residue error at the end of a 42 ns amplify phase, full-scale step, half-size next stage as load, extracted core (settling) | at most 0.4 mV | 0.149 mV | ss_cold | extracted core, capdac | met |
| OTA DC gain across +-0.4 V differential output, extracted (dc_gain) | at least 66 dB | 79.1 dB | ss_hot | extracted core | met |
| Phase margin of the amplify loop, extracted (pm_amplify) | at least 60 deg | 78.6 deg | ff_cold | extracted core | met |
| Phase margin of the CMFB loop, extracted (pm_cmfb) | at least 50 deg | 78.1 deg | ff_cold | extracted core | met |
| Output common mode from its target over full swing (output_cm) | at most 15 mV | 4.3 mV | ff_cold | extracted core | met |
| Noise of one calibration comparison referred to the residue, kT/C plus .noise estimate (noise) | at most 350 uV | 293.6 uV | ff_hot | extracted core, capdac | met |
| Stage power at 10 MS/s, schematic (power) | at most 1.1 mW | 0.883 mW | tt | extracted core, capdac | met |
| Noiseless model against transistors, calibrated gain error (model_agreement) | at most 0.05% | 0.023% | ss_hot | extracted core, capdac | met |
| Wake: en rising to output common mode within 15 mV of vcm (startup) | at most 1000 ns | 581.9 ns | ff_hot | extracted core | met |
| Self-checking bench of the calibration logic around the model (logic_bench) | at most 0 | 0 | no corner | no SPICE netlist | met |
| Reset test in Icarus, unknown outputs after reset (logic_reset) | at most 0 | 0 | no corner | no SPICE netlist | met |
| Worst setup slack of the routed logic at the slow and fast corners, 5% derate (logic_setup) | at least 0 ns | 1.848 ns | slow Liberty | no SPICE netlist | met |
| Worst hold slack of the routed logic at the slow and fast corners, 5% derate (logic_hold) | at least 0 ns | 0.128 ns | fast Liberty | no SPICE netlist | met |
| Routing violations of the logic after detailed routing (logic_route) | at most 0 | 0 | no corner | no SPICE netlist | met |
| Gain error before calibration at mid-code, stretch (gain_before_cal) | within 1% | 0.029% | tt | extracted core, capdac | met |
| SNDR at 1 MHz of a 10-bit pipeline built from the model with this stage in front, stretch (sndr) | at least 58 dB | 58.9 dB | ff_hot | extracted core, capdac | met |
| Worst voltage between two terminals of a bootstrap switch device, above vdd (bootstrap_stress) | at most 0 mV | 29.826 mV | ss_cold | schematic | missed |
| Phase margin of the NMOS cascode boost loop, worst end of the swing (pm_nboost) | at least 60 deg | 72.8 deg | ff_hot | extracted core | met |
| Phase margin of the PMOS cascode boost loop, worst end of the swing (pm_pboost) | at least 60 deg | 80.0 deg | ff_hot | extracted core | met |
| OTA DC gain across +-0.4 V differential output at ss, 1.32 V, -40 C, extracted (dc_gain_ss_1v32) | at least 66 dB | 94.8 dB | ss_cold vdd=1.32 | extracted core | met |
| Output common mode from its target over full swing, ten fixed-seed mismatch samples at tt (output_cm_mismatch) | at most 15 mV | 4.8 mV | tt sample 4 | extracted core | met |
| Noise of one calibration comparison at ff, 1.14 V, 105 C, kT/C plus .noise estimate (noise_1v14_hot) | at most 350 uV | 298.9 uV | ff_hot vdd=1.14 | extracted core, capdac | met |
| Noiseless model's null against the transistors', in trim codes, from the search trials' residues (null_gap) | at most 0.25 | 0.19 | ss_hot | extracted core, capdac | met |

<!-- end tables.py performance -->

The amplify loop's margin (pm_amplify) is taken on the extracted core in the stability bench's own amplify network, with the outputs balanced. The whole stage, with the drawn capdac and the next stage behind its switches, has less margin at ss_cold with balanced outputs, and no bench of the sign-off measures it. The output common mode row (output_cm) is the settled common mode, from a DC sweep of the core. At the end of the amplify phase after a full-scale residue the common mode is further from vcm while the CMFB loop recovers (18.9 mV below vcm 42 ns into ph2 after a +0.39 V residue at tt, where the settling row is met). The bootstrap row's figure is the schematic switch's, from the block bench. On the drawn capdac the row is missed by several times more. At each turn-off of the Cf input switches, phd (the gate of xmcu) is pulled below vss for about a nanosecond and the track phase below vss too, so xmcu sees 124 mV and xmcd 99 mV above vdd at tt. The figures at tt in this paragraph come from the settling deck of commit 84992af at tt, run on its own with those nodes written out.

The calibration is given at each corner in the table below, from the same run. The model gap is the difference of the transistors' and the noiseless model's gain errors, both fitted from the same eight known levels.

<!-- begin tables.py calibration -->

| Corner | Transistor code | Transistors (%) | Transistor null | Model code | Noiseless model (%) | Model null | Model gap (%) | Null gap (codes) | abs(mean) + 3 sigma, comparison error as measured (%) | The same, reversed (%) | SNDR (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 128 | 0.027 | 128.34 | 128 | 0.013 | 128.39 | 0.014 | 0.05 | 0.013 | 0.013 | 59.3 |
| ss_cold | 128 | 0.034 | 128.22 | 128 | 0.025 | 128.39 | 0.009 | 0.17 | 0.025 | 0.025 | 58.9 |
| ss_hot | 127 | -0.001 | 127.74 | 127 | -0.025 | 127.94 | 0.023 | 0.19 | 0.045 | 0.047 | 59.0 |
| ff_cold | 128 | 0.022 | 128.87 | 128 | 0.019 | 128.83 | 0.003 | 0.05 | 0.051 | 0.054 | 59.5 |
| ff_hot | 128 | -0.013 | 128.24 | 128 | 0.002 | 128.13 | 0.014 | 0.11 | 0.011 | 0.012 | 58.9 |

<!-- end tables.py calibration -->

Both nulls come from the residues of the search trials, read as the zero latch is clocked, and the model lands within 0.19 code of the transistors' at every corner. The transistor searches ended at code 128, and at 127 at ss_hot, whose null is 127.74. The zero comparison's bench reads -1.92 to -1.95 uV at every corner and polarity, except +1.92 uV for pol 1 at one corner, within its 4 uV resolution, so the runs with that error as measured and reversed differ by 0.003% at most. The ten mismatch samples at tt gave -0.011% to 0.038% after calibration. The OTA's amplify term of the comparison noise at ff_hot is 143.2 uV (150.0 uV at 1.14 V), of 293.6 uV (298.9 uV) in all, with 248.5 uV of kT/C, from the noise bench in the same run. The same run of `signoff/capdac.toml` passed DRC and LVS of capdac (40,648 um2 in its bounding box), its trim-step row at every corner and its planted layout fault, and ended SIGNOFF PASS. The run of `signoff/core.toml` passed DRC, LVS, the OTA's DC gain, the pair balance and the supply drop at every corner and its planted layout fault, and ended SIGNOFF OPEN on the core's area (40,061 um2 against 25,000). The stage's configuration ended SIGNOFF OPEN, on the bootstrap row and on two planted slips of the NMOS boost tail that the model's row does not catch, as listed in `signoff/pending`. Its other planted faults (the CMFB pair, the resistor of the NMOS boost reference and the dropped rounding of the logic) were caught.

The mismatch of the blocks is shown by `benches/blocks/offset.sp`, run by `signoff sim signoff/reufold.toml offset --corner tt --samples 10` on the working tree of commit 8151fd1 with the extracted core, over the same ten seeds as the sign-off. The table below gives its figures.

| Figure | Design | Mean | Sigma over 10 samples | Range |
|---|---|---|---|---|
| OTA input offset, extracted core | 1 mV sigma for the input pair alone | -0.08 mV | 1.66 mV | -1.97 to +1.87 mV |
| Preamp input offset | 1.1 mV sigma for its pair | -0.02 mV | 0.72 mV | -1.06 to +1.38 mV |
| Two Cs-sized cap_cmim, ratio error | | +0.019% | 0.032% | -0.021 to +0.063% |

The OTA's sigma includes its sources, sinks, boost amplifiers and the CMFB. The systematic offset of about 1 mV that the earlier extracted core showed is gone with the repaired OTA and CMFB. The figures are from ten samples only, so each sigma is known to about 25%, and the draws follow the order of devices in the netlist, so they move with every redraw.

Every missed row and uncaught fault is listed, with its figures and reason, in `signoff/pending`, which CI prints. The crossing runs and the case that they found are in doc/crossings.rst, and the datasheet is doc/datasheet.rst.

## 3 Use

The project needs these tools: `signoff` (the sign-off command, installed on the machine), ngspice 45 with d_cosim, Verilator, Icarus Verilog 13, Magic, the IHP SG13G2 PDK under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, GNU make, and Python 3.11 with numpy, pytest and the klayout module. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The stage's main job, the 41-point ramp at the typical corner with the trim at mid-code from pins:

    make ramp

The drawn core and capdac, written to `build/layout/core.gds` and `build/layout/capdac.gds`, and their extractions with the parallel devices merged, in `build/extracted/`:

    make layout capdac extracted

The tests and the sign-off, as CI runs them:

    make check

`make check` builds the d_cosim library from `rtl/` and the two drawn blocks from `layout/`, runs the tests in `tests/`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. The configuration `signoff/reufold.toml` holds the stage's rows, with the core and capdac extracted from their layouts. `make extracted` writes Magic's extraction of each drawn block with `signoff extract` and merges its parallel devices with `reufold/parallel.py`, and the stage's configuration names those netlists as its own extractions. Fingers of one size with the same gate, bulk and channel nets become one device with m fingers, whose junction areas and perimeters are the fingers' sums on each net divided by m. A finger whose four terminals lie on one net is dropped, and a finger that Magic gave no source area keeps its own line, because the kit's subcircuit then takes default junction sizes. The kit scales each device's mismatch by the square root of its whole area, so a merged device draws the mismatch of its fingers' sum. MIM units that join the same two nets become one plate of their summed area and perimeter, which the kit's model reads exactly as it reads the units, with the mismatch of their whole area, and a unit with both plates on one net (a dummy) is dropped. The merge takes the core from 455 transistors to 111 and capdac from 316 to 212 and from 610 MIM units to 30 plates, and the stage's transients to less than half their time. The settling deck of the clean-clone run of commit 8151fd1 at tt, run again on its own with the merged core in place of Magic's netlist, took 27 s instead of 68 s, and moved the settling error by 0.1 uV, the residue at the latch by 0.4 uV and the calibration residues by 0.005 uV. The configurations `signoff/core.toml` and `signoff/capdac.toml` hold each drawn block alone: DRC and LVS, the extraction as Magic writes it, the block's own rows at every corner (the OTA's DC gain and the core's area, pair balance and supply drop; capdac's trim step and worst step), and a planted layout fault each.

The calibration logic through the OpenROAD flow, with its slack and routing figures:

    make flow

Each block's shortest bench at the four corners that the ranges allow beyond the sign-off corners, outside CI:

    make crossings

The tables of the datasheet and of this README (written in place between their marker comments) and the datasheet's plots (doc/plots/, which also need matplotlib), from the folder that `signoff run` leaves:

    python3 doc/tables.py build/signoff/reufold
    python3 doc/plots.py build/signoff/reufold/spec

## 4 Stage model

`model/stage.sv` is a real-number SystemVerilog model of the stage, written as its equations. At the end of the sample phase it records what each bottom plate sampled (the input, or the reference and vcm in calibration) and the sub-ADC decisions. In amplify it balances the summing node's charge, with Cs, Cf, the weight of each trim bit at the summing node, the rest of the summing node's capacitance and the output-to-summing coupling. The OTA input it needs for each output comes from the OTA's own DC sweep, so finite gain follows the output swing and the OTA's offset is included. The output then slews and settles with the closed-loop time constant, and what the stage still owes 42 ns into amplify is added in proportion to the DAC step, because it follows the DAC step rather than the residue. The residue handed to the later stages is taken 42 ns into amplify. The zero comparison takes it instead at the instant that the zero latch is clocked (48 to 49 ns in), with what the stage still owes then, and compares it with the residue that the preamp and latch read as zero in that polarity. In calibration a residue that reverses with pol is added, for the charge that the summing-node reset switch leaves, whose share depends on how the reference switches hold the bottom plates. The sampled kT/C noise, the OTA noise in amplify (once in the comparison's band and once in the closed loop's own band for the residue handed on) and the preamp and latch noise are drawn from a seeded generator. `benches/model/stage_bench.sv` runs `rtl/calibration.sv` unchanged around the model, cycle for cycle, with count pin-set, and then fits the gain from the eight known levels that the calibration bench uses.

The model takes its parameters at the corner of each run from block simulations, run by `reufold/model.py` through the corner's header and netlist, with the extracted core and capdac and the stage's wire loads (stage_wires). Its decks instantiate capdac by its ports, so they follow whatever capdac is. The table below lists them.

| Parameter | Simulation |
|---|---|
| Cs, Cf, each trim bit's weight, the output-to-summing coupling | AC current into capdac's summing nodes held at vcmi, from its references (code 0, then one run for each bit, since every trim capacitor stays connected whatever the code) and from its outputs, on capdac alone |
| The rest of the summing node | AC, the summing nodes of a capdac on the extracted core in amplify, with the stage's wiring, less Cs, Cf and the coupling |
| OTA input against output | the ota bench's DC sweep over +-0.44 V |
| Closed-loop time constant | AC loop gain of the amplify loop with the stage's capacitors and loads, opened at the OTA inputs |
| Slewing | steepest slope of a full-scale DAC step of that loop |
| Remainder at 42 ns and at the latch, latch instant | the settling bench's full-scale step of the whole stage (d = +1), and ph2b in one of its cycles |
| Calibration residue that reverses with pol | the settling bench's calibration cycles at code 128, each polarity read as the latch is clocked, less the noiseless model's own first trials at code 128 |
| Residue read as zero by the zero comparison, each polarity | the zero bench (`benches/blocks/zero.sp`): the stage's clock generator, preamp reset and zero latch behind a residue source with the corner's closed-loop time constant, bisected to the flip of the decision |
| Noise | the noise bench (kT/C, OTA in amplify in the comparison's band and in the closed loop's band, preamp and latch, as kT/C plus `.noise` estimates) |

Benches share no results and write no cache, so each bench that needs the model makes its own parameters. The model bench (`python3 -m reufold.model bench`) calibrates 200 times at count 64 with noise, each wake with its own fixed seed, once with the zero comparison's error as measured and once with it reversed, and prints abs(mean) + 3 sigma of the calibrated gain error of each, the worse of the two as the row's figure, and the range of both pass codes. It then converts a coherent sine of 1.023 MHz (419 cycles in 4096 samples) at -1 dBFS through the stage model and ideal later stages that resolve the residue to 9 bits, and prints the SNDR. The calibration bench's post script (`python3 -m reufold.model gap`) fits the transistor run's residues, takes the model's parameters at the same corner, runs the noiseless model's own search at count 1 and prints the difference of the two gain errors. It also prints both nulls in codes, from the residues of the search trials read as the zero latch is clocked: each pass's crossing is interpolated between the two trials that bracket zero most closely, or extrapolated from the two nearest trials where the comparison read the trial nearest the null the wrong way and the crossing lies within a step beyond the trials, the trial after a change of cal or pol is left out, and the null is the mean of the two crossings, where offsets cancel. The project row null_gap holds the two nulls within a quarter code. On a mismatch sample it fits the transistors only and says so, because the agreement and null rows are judged at the corners, the netlist does not give the sample's capacitors, and a sample's comparison offset can hold a whole pass of trials several steps from the residue's zero. Both model runs use Icarus Verilog.

## 5 Calibration logic

The trim search in `rtl/calibration.sv` has its own testbench, `benches/logic/logic_bench.sv`, in which the logic is driven either by the real-number stage model (`model/stage.sv`) or by a comparator written in the testbench. The testbench holds its own reference. Each pass ends at the floor of its crossing, clamped to 0 and 255, the offset moves the crossing of pass 0 up and that of pass 1 down, and the final code is (c0 + c1 + 1) >> 1. At an exact integer crossing the residue there is zero, which is not positive, so pass 0 ends one code lower. From the two pass codes and count the reference also gives trim, cal, pol and done after every falling edge of clk, and every wake is compared with that sequence edge by edge, from start to three edges past done. The testbench comparator gives the wrong answer for the first trial after a change of cal or pol, so a logic that kept that comparison would be caught. The cases are listed in the table below, with crossings and offsets in trim steps.

| Cases | cmp from | Checked |
|---|---|---|
| Crossings at 0.4, 1.7, 37.25, 100.3, 100.5, 100.99, 127.5, 128.6, 200.75 and 254.6 (count 1), and at 100.3 and 200.75 (count 64) | model | sequence, code equal to the reference and within one step |
| Integer crossings at 0, 100 and 255 | testbench | sequence, code equal to the reference and within one step |
| Offsets of +-0.5 and +-12.35 at a crossing of 100.3, and +-127.2 at 127.6 | model | sequence, code equal to the reference and within one step |
| Offsets of +80.3 at 60.4 and -80.3 at 190.6, with one pass beyond the range | model | sequence, code equal to the reference |
| Crossings at -60.7, -5.3, 262.4 and 310.2 | model | code 0 or 255 without wrapping |
| 32 ones out of 64 comparisons in pass 0, in pass 1 and in both, and 33 ones in each pass | testbench | a tie counts as 0 in both polarities, 33 is a majority |
| count 0, 1 and 3 | model, testbench | count 0 acts as 1 |
| Decision 0.5 ns after clk rises and 1 ns before it falls (count 1), and 1 ns after it falls (count 1 and 64) | testbench | convergence, and the late read |
| Latch noise of 0.2 steps rms, count 64 | model | code |
| start falling and rising again in both passes, held for ten edges past done, and a second start after done | testbench | no restart, and a new search |
| rst_n falling when idle, in the discard and compare cycles of each pass, and after done | testbench | every output at its reset value at once and through two edges, and the next wake |

Zero-delay logic has no setup time, so a decision that arrives 1 ns before the falling edge still gives the right code, and that margin is left to the timing of the flow. A decision that arrives 1 ns after the falling edge is read one trial late, which is the failure of design review finding R1. At count 1 the search then ended at code 128 against a right code of 100, and at count 64 the stale comparison was outvoted and the code was right. The bench checks both outcomes.

The reset test, `benches/logic/reset_test.sv`, runs in Icarus and counts the output bits that are x or z at 28 points. They are taken as rst_n falls from x with every input x, on clock edges in reset with the other inputs x and then z, after release with cmp and count x (neither is read while idle), and as rst_n falls with every input x during a search whose registers an unknown cmp has filled with x. The test also counts the unknown outputs before each reset, and a run in which it saw none is void.

Both are run by

    signoff sim signoff/reufold.toml logic --corner tt

which runs `python3 -m reufold.logic`. It compiles each testbench with `iverilog -g2012`, runs it with vvp and prints the figures. It exits non-zero when a tool is missing, a run fails or reports an error, or the output stops short. The table below gives the figures of that command on commit f928c6c with Icarus 13.0, which took 2 s.

| Figure | Row | Limit | Value |
|---|---|---|---|
| logic.failures | logic_bench | at most 0 | 0 of 144 checks |
| logic.unknown_outputs | logic_reset | at most 0 | 0 at 28 points |

The sign-off run of section 2 gave the same two figures.

The planted fault `tests/faults/logic_rounding_dropped.patch` leaves the + 1 out of the final rounding, so the code is (c0 + c1) >> 1. Applied outside the sign-off to a clone of commit f928c6c, `python3 -m reufold.logic` printed `failures = 44` there, from every case whose two passes end at codes of odd sum. The sign-off run of section 2 caught it.

## 6 Calibration logic flow

The calibration logic in `rtl/calibration.sv` is taken through the PDK's stock OpenROAD flow (ORFS, platform ihp-sg13g2) by `flow/run.py`, from Yosys synthesis to the routed and filled database and its GDS, in `build/flow/`. The flow repairs timing at the slow and the fast corner together, with hold fixed to a margin of 0.1 ns. Its clock tree is built in clusters of 8 sinks, because the Liberty fanout limit of 8 binds the clock too. Routing uses tracks on the cells' own grid, and filler cells without decaps are placed before detailed routing. The script then times the routed design in OpenROAD's STA once for each corner, with only that corner's Liberty loaded, the parasitics that the flow extracted with its own RC rules, and a 5% derate (early 0.95, late 1.05) on cell and net delays. It prints the worst setup and hold slack over both corners and the violations left by detailed routing, and it fails when a step fails, a net lacks parasitics, a constraint check reports a problem, or a figure can't be read. The same script is the command bench `flow` of `signoff/reufold.toml`.

Every register acts on the falling edge of the 10 MHz clk. The port budgets in `flow/constraint.sdc` are given in the table below.

| Ports | Timed from | Outside, max | Outside, min | Reason |
|---|---|---|---|---|
| cmp | clk rising | 10 ns | 0 | the zero comparator latches as ph2 falls, just after clk rises, and resolves within 2 ns |
| start, count, rst_n | clk falling | 40 ns | 0 | pins, launched by the falling edge outside |
| trim, cal, pol, done | clk falling | 97 ns | 0 | trim, cal and pol must reach the switches within 2 ns of ph2 rising, about 1 ns after clk falls at the fast corner |

The corners are the Liberty views of the platform, and each corner's worst slack is listed in the table below.

| Corner | Liberty | Setup slack | Hold slack |
|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.848 ns | 0.312 ns |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 2.518 ns | 0.128 ns |

The rows and their figures are given in the table below.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Worst setup slack, slow and fast, 5% derate (logic_setup) | at least 0 ns | 1.848 ns | met |
| Worst hold slack, slow and fast, 5% derate (logic_hold) | at least 0 ns | 0.128 ns | met |
| Violations after detailed routing (logic_route) | at most 0 | 0 | met |

All figures come from `signoff sim signoff/reufold.toml flow --corner tt` on commit c21b948, which took 1 min 59 s of wall time with the flow on 2 threads. The setup figure is the path from the pol register to its output, against the 3 ns output budget, and the hold figure is the path from start to its edge register, through a delay cell that the flow inserted. The synthesised logic has 445 cells, 46 of them registers, and the routed block adds 48 clock inverters, 9 clock buffers and 52 buffers for the ports and timing repair. It occupies 6,512 um2 of standard cells in a core of 134 by 132 um, within a die of 169 by 169 um that leaves room for the platform's power ring. Detailed routing ended with no violation after its fourth iteration. The sign-off run of section 2 gave the same three figures.

## 7 Layout

Two leaf blocks are drawn, each by a short Magic script from the kit's generators, and each passes DRC and LVS in a configuration of its own, with rows on that block alone.

The core is drawn by `layout/core.tcl` and the files it sources, one for each block. Every transistor comes from the kit's generator with its own guard ring and substrate or well tie. Matched devices that share a source are drawn as one diffusion with dummies at both ends, in common-centroid order, with both drain bands between two source bars. The two halves of the OTA are mirrored about one axis with their boost amplifiers beside them, and each differential pair of nets runs on mirrored tracks. The CMFB's pairs, tails and degeneration resistors are common-centroid in folded rows, and the output short of ph1 is drawn in mirrored halves, so that its clock couples to both outputs alike. vdd and vss run as 4 um TopMetal1 straps over the channels on both sides, and every source bar is fed at both ends and the middle. capdac's nets (the inputs between their vss columns, the outputs, vcmi and vcm) leave at the top edge and the comparators' at the bottom. The script lists the supply straps it draws in `build/layout/core_straps.txt`, and the core's floorplan bench (`python3 -m reufold.core`) takes from them and the block currents simulated at each corner the static drop to each block. It also prints the bounding box and, from the extracted netlist, the capacitance of each net of every differential pair and of every boost amplifier against its twin.

capdac is drawn by `layout/capdac.tcl`. Each side holds Cs and Cf as 9 and 10 interleaved units of 50 fF in a ring of dummies, and the trim array as a 16 by 16 grid of 255 units of 2.17 fF under one bridge plate, with the bridge capacitor beside it. The two sides are mirrored about one axis, the summing and bridge nodes run between vss shields, the inputs, references and controls leave at the outer edge, and the summing nodes, outputs, vcmi and vcm at the edge that faces the core. `layout/nsd.py` adds the nSD layer that Magic leaves off rhigh. Its own row holds the trim step from an AC run at every code on the extracted block.

The figures of both blocks are given in section 8 of the datasheet, from the clean-clone run of section 2. The core's bounding box misses its 25,000 um2 row, and the pending list says why. The figures below are made by `layout/plot.py` from `build/layout/core.gds` and `build/layout/capdac.gds`.

![core layout](doc/core_layout.png)

![capdac layout](doc/capdac_layout.png)

## 8 CPU time of the benches

The table below gives the time of each bench's runs in the clean-clone run of `.ci/run` on commit 74f9a31, taken from the first and last file that each run wrote. The runs went eight at a time on 8 cores, one thread each, so each figure is close to that run's CPU time.

| Bench | Runs | Seconds at tt | Seconds in all |
|---|---|---|---|
| calibration, with its model gap at the corners | 15 | 396 | 5,009 |
| ramp | 5 | 218 | 1,120 |
| model | 5 | 224 | 1,074 |
| noise | 6 | 90 | 485 |
| bootstrap | 5 | 79 | 385 |
| settling | 5 | 48 | 221 |
| flow | 1 | 121 | 121 |
| power | 1 | 75 | 75 |
| boost | 5 | 8 | 40 |
| stability | 5 | 8 | 37 |
| common_mode | 15 | 1 | 26 |
| startup | 5 | 3 | 17 |
| ota | 6 | 1 | 15 |
| logic | 1 | 1 | 1 |
| capdac's trim step (signoff/capdac.toml) | 5 | 41 | 250 |
| the core's OTA and floorplan (signoff/core.toml) | 10 | 14 | 72 |

The stage's rows took 1,106 s of wall time and its planted faults 905 s, most of them in the model bench, which each of the three faults of the model's row runs at every corner. The whole run took 36.4 minutes on 8 cores and 198 CPU-minutes (the user and system time of the whole script), within the 200 CPU-minutes that a 2-core machine needs to finish within CI's 120 minutes and over the 30-minute aim, as listed in `signoff/pending`. The drawn blocks' extractions are simulated with their parallel devices merged (section 3), the calibration, ramp and settling decks run on KLU, and the model's capacitance deck carries the core in one AC run only. Design review finding R6 capped the calibration and ramp decks at 3 CPU-minutes each at tt and every other deck at 1; with the core and capdac drawn, the calibration, ramp and model benches are over those caps. On a machine whose threads ran about 2.3 times slower (the logic flow, which no commit since 74f9a31 touched, took 293 s against 121 s, and every bench 1.9 to 2.7 times as long), the clean-clone run of commit fd30725, whose layouts, merged netlists and generated decks are those of 74f9a31 and which gave the same figures, took 93.2 minutes on 8 cores and 487 CPU-minutes, so the CPU budget holds only on a machine as fast as that of the 74f9a31 run.

## 9 Files

The tree is laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the stage |
| layout/ | the Magic scripts of the core and of capdac, their drawing procedures, the nSD layer that Magic leaves off rhigh (nsd.py), and the layout plot (plot.py) |
| benches/ | the sign-off decks, the next-stage load, short block benches in blocks/, the crossing corners in crossings/, the logic testbench and reset test in logic/, and the model's wake and sine testbench in model/ |
| rtl/ | the calibration logic and its d_cosim wrapper |
| model/ | the real-number stage model |
| reufold/ | the residue and gain measurement, the own layout rules (substrate-tie reach, wide-line spacing), the runner of the logic testbench, the model's parameter runs and statistics, the nulls of the search trials, the boost loops opened in the extracted core, the core's area, pair balance and supply drop (core.py), the merge of an extraction's parallel fingers and MIM units (parallel.py), and the composition of decks at a corner |
| tests/ | tests, cases written by the project (cases/), planted faults (faults/) |
| flow/ | the OpenROAD flow settings, the constraints of the calibration logic, the routed timing script and the script that runs both |
| signoff/ | the configurations (the stage's, and the core's and capdac's of kind analog), the locked limits and the pending list |
| doc/ | the datasheet, the writer of its tables and the README's (tables.py), its plots (plots/, made by plots.py), the design review table, the crossing runs, the layout plots of the core and of capdac, and a note for each design failure (failures/) |
