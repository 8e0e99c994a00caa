Core area above its target
==========================

The first redraw of the core was 212.8 um by 228.8 um, 48,689 um2 against the target of 25,000 um2 (`signoff run signoff/core.toml`, core_area at every corner). The bounding boxes of its blocks alone add up to 26,747 um2: CMFB 9,630, main amplifier 5,345, bias 4,767, the two PMOS boost amplifiers 3,422, the two NMOS ones 2,346 and the references 1,237. The rest was the two channels, the TopMetal1 straps beside them and the space beside the boost amplifiers and the main amplifier, which are narrower than the CMFB.

The second step took the space outside the blocks. The supply straps lie over the channels instead of beside them, which saves 20 um of width. The strap across the top lies over the PMOS boost amplifiers' top rows and the one across the bottom under the channels' ends, each 2 um from the capacitors' TopMetal1. The four bias buses run under the vss strap along the bottom edge instead of between the bias row and the CMFB. The blocks are 0.6 um apart except above and below the main amplifier, whose widened supply stubs keep their 2 um, and the channels start 0.6 um from the blocks instead of 1 um. The core is now 192.0 um by 208.6 um, 40,061 um2, with the pairs within 2.29% and a worst drop of 1.42 mV at ff_hot, and DRC, LVS and the planted fault pass (`signoff run signoff/core.toml --out /tmp/core-area/core6`).

The channels' columns were first drawn 0.48 um apart (39,135 um2 on commit a2b6e7d), but the calibration's null gap at tt then rose to 0.2507 codes, over its limit of 0.25 (`signoff sim signoff/reufold.toml calibration --corner tt --samples 0`), against 0.2342 with the straps alone moved over the channels. The denser columns had added 0.53 fF to each summing node, and giving the inputs their 0.6 um back restored that capacitance but not the gap. Among the couplings that grew were vbn to vbp (38.0 to 54.2 fF), vcm to vcmi (18.0 to 25.8 fF), each output to vbn (2.35 to 2.93 fF on outn, 2.30 to 2.88 fF on outp) and cmfb_out to vcm (2.35 to 3.07 fF). The transistors' null stayed at 128.71 codes while the model's moved from 128.94 to 128.96, through the figures that the model takes from the stage's own runs (the remainder at the latch edge rose from 0.0415 to 0.0487 mV). Which coupling moves them was not isolated. With every column back at 0.6 um and the other steps kept, the gap is 0.2239 codes at tt and 0.2573 codes at ss_hot, where the first redraw's 0.2546 already missed (see core_input_coupling). Columns 0.42 um apart also break M5.b (0.21 um), because the pads of the buses on neighbouring columns come within 0.20 um of each other diagonally.

The lower band now sets the width. The CMFB is 165.4 um wide, because of its tail row (36 fingers of 4 um, 159.6 um) and its pair row with the mirror (161.3 um), and the bias block and the references beside it take 163.0 um, of which the bias block's decoupling capacitor (two 25.46 um squares side by side) takes 57.8 um. Each channel is 13.0 um (19 columns) or 13.6 um (20 columns) wide from the blocks' edge. The height is the stack of the blocks, 198.1 um, with 5.2 um of gaps and 5.1 um of straps. No placement of these blocks reaches the target, since their bounding boxes alone exceed it, and no block can sit beside the narrower upper blocks without cutting their stubs to the channels.

Folding the CMFB's tail into two rows (x a c e b d e c a x over x b d e c a e d b x, which keeps a and b together, and c and d, on one centre as the single row does) with the mirror beside the second row would make the CMFB 147.7 um wide, but it adds a row of about 10 um. The bias row cannot follow below about 152 um, because the enable switches beside mpc3 save only 9.4 um and the capacitors can move only 1.3 um before the vcmi TopVia1 meets the vbpc trunk. The core would lose 13 um of width (about 2,700 um2) and gain 10 um of height (about 1,800 um2). This estimate comes from the blocks' geometry and was not drawn. The target needs the blocks themselves made smaller, for example the main amplifier in two rows with its input pair beside the sinks, or a routing scheme in which the channels' nets cross over the blocks.
