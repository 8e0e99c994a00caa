# reufold

reufold is a self-calibrating, fully differential 1.5-bit MDAC on IHP SG13G2, built from sg13_lv devices only. It is the first stage of a 10-bit, 10 MS/s pipeline ADC. The stage samples on Cs and Cf (0.5 pF each per side) with bootstrapped bottom-plate switches and amplifies by flip-around with a gain-boosted folded-cascode OTA and a differential-difference CMFB. Two StrongARM comparators at plus and minus Vref/4 form the sub-ADC. An 8-bit binary trim array behind a series bridge capacitor adds to Cs, and at every wake a successive-approximation search, run twice with opposite polarity through a preamplifier and a third StrongARM, finds the trim code that makes the residue gain two. The search is synthesisable SystemVerilog, run inside ngspice through d_cosim and Verilator.

Every block is a hand-written SPICE subcircuit in `spice/`, on the kit's devices, resistors (rppd, rhigh), MIM capacitors (cap_cmim) and standard cells. The analog core (bias, OTA and CMFB) is drawn by a short Magic script in `layout/` from the kit's generators, and it is simulated in the stage as extracted (capacitance only), while the other blocks are simulated as schematics with estimated wire loads. The OTA is a folded cascode with a folded boost amplifier on each cascode, and the CMFB is a degenerated differential-difference amplifier folded onto an NMOS mirror at the OTA's sink gates. The real-number model, the rest of the logic with its flow and the datasheet are still open, and every open item is listed in `signoff/pending`.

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

The table below gives the worst figure of each row over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and ten mismatch samples at tt where a row has them. Every figure comes from the transistor schematic with estimated wire loads, simulated by `signoff run signoff/reufold.toml` (the run that `make check` makes) in `.ci/run` on a clean clone of commit 5f0819b. No block is drawn yet, so rows that the specification states on the extracted core are judged on the schematic. Noise figures are kT/C plus `.noise` estimates, because ngspice has no periodic noise analysis and its devices are silent in transient.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| Residue error of the ramp, typical (function_tt) | at most 8 mV | 1.38 mV | tt | met |
| Residue error of the ramp (function) | at most 8 mV | 4.46 mV | ff_hot | met |
| Gain error after calibration (gain_after_cal) | within 0.2% | -0.202% | ff_hot | missed |
| Gain error after calibration, mismatch (gain_after_cal_mismatch) | within 0.2% | +0.221% | tt sample 1 | missed |
| Settling error at 42 ns (settling) | at most 0.4 mV | 0.696 mV | ff_cold | missed |
| OTA DC gain over +-0.4 V (dc_gain) | at least 66 dB | 66.3 dB | ff_hot | met |
| Amplify-loop phase margin (pm_amplify) | at least 60 deg | 76.9 deg | ff_hot | no figure at ff_cold |
| CMFB-loop phase margin (pm_cmfb) | at least 50 deg | 56.9 deg | ff_hot | no figure at ff_cold |
| Output common mode over full swing (output_cm) | at most 15 mV | 36.1 mV | ss_cold | missed |
| Noise of one comparison (noise), estimate | at most 350 uV | 512 uV | ff_hot | missed |
| Stage power at 10 MS/s (power) | at most 1.1 mW | 0.556 mW | tt | met |
| Wake to output common mode within 15 mV (startup) | at most 1000 ns | never settles | ss_cold, ff_hot | missed |
| Gain error before calibration, stretch (gain_before_cal) | within 1% | +0.064% | tt | met |

The model rows, the logic rows and the stretch SNDR row have no bench yet. Every missed row and every part not built is listed, with its figures and reason, in `signoff/pending`, which CI prints.

## 3 Use

The project needs these tools: `signoff` (the sign-off command, installed on the machine), ngspice 45 with d_cosim, Verilator, Magic, the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make, and Python 3.11 with numpy, pytest and the klayout module. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The stage's main job, the 41-point ramp at the typical corner with the trim at mid-code from pins:

    make ramp

The drawn core, written to `build/layout/core.gds`:

    make layout

The tests and the sign-off, as CI runs them:

    make check

`make check` builds the d_cosim library from `rtl/` and the core's layout from `layout/`, runs the tests in `tests/`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. The configuration `signoff/reufold.toml` holds the stage's rows, with the core extracted from its layout. The configuration `signoff/core.toml` holds the core alone: DRC and LVS of the drawn core, its extraction, the OTA's DC gain on the extracted core at every corner, and the planted layout fault.

Each block's shortest bench at the four corners that the ranges allow beyond the sign-off corners, outside CI:

    make crossings

## 4 Layout

The core is drawn by `layout/core.tcl` and the files it sources, one for each block. Every transistor comes from the kit's Magic generator with its own guard ring and substrate or well tie. Matched devices that share a source are drawn as one diffusion of two-finger units with dummies at both ends: the input pair, the NMOS sinks and the PMOS sources of the OTA in common-centroid order, and the mirrors of the bias and CMFB interdigitated. Each side's cascodes are placed symmetrically about the main rows. The blocks are stacked with their ports at the left edge, and all wiring between them runs in one channel, where the summing-node inputs run between vss shields on the far side from the outputs. The figure below is made by `layout/plot.py` from `build/layout/core.gds`.

![core layout](doc/core_layout.png)

## 5 CPU time of the benches

Design review finding R6 caps the calibration and ramp decks at 3 CPU-minutes each at tt and every other deck at 1. The table below gives the CPU time of `signoff sim signoff/reufold.toml BENCH --corner tt --samples 0` for each deck, with the extracted core, measured by `/usr/bin/time` on commit 2b9d3cd while a `.ci/run` shared the cores.

| Deck | CPU seconds at tt | Cap |
|---|---|---|
| calibration | 524 | 180 |
| noise | 124 | 60 |
| settling | 88 | 60 |
| startup | 81 | 60 |
| stability | 41 | 60 |
| ota | 11 | 60 |
| common_mode | 8 | 60 |

The calibration, noise, settling and startup decks are over their caps. The larger OTA (four folded boost amplifiers) and the extracted core make each stage transient slower than on the first cut (calibration 168 s), so CI takes longer than its 30-minute aim, as the results section states.

## 6 Files

The tree is laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the stage |
| layout/ | the Magic script of the core, its drawing procedures, and the layout plot |
| benches/ | the sign-off decks, the next-stage load, short block benches in blocks/, and the crossing corners in crossings/ |
| rtl/ | the calibration logic and its d_cosim wrapper |
| reufold/ | the residue and gain measurement, and the own layout rules (substrate-tie reach, wide-line spacing) |
| tests/ | tests, cases written by the project (cases/), planted faults (faults/) |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review table, the crossing runs, the core layout plot and a note for each design failure (failures/) |
