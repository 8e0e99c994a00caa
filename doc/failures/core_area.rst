Core area above its target
==========================

The first redraw of the core was 212.8 um by 228.8 um, 48,689 um2 against the target of 25,000 um2 (`signoff run signoff/core.toml`, core_area at every corner). The bounding boxes of its blocks alone add up to 26,747 um2: CMFB 9,630, main amplifier 5,345, bias 4,767, the two PMOS boost amplifiers 3,422, the two NMOS ones 2,346 and the references 1,237. The rest was the two channels, the TopMetal1 straps beside them and the space beside the boost amplifiers and the main amplifier, which are narrower than the CMFB.

The second step took the space outside the blocks. The supply straps lie over the channels instead of beside them, which saves 20 um of width, and the channels' columns are 0.48 um apart instead of 0.6 um (metal4 space 0.28 um). The strap across the top lies over the PMOS boost amplifiers' top rows and the one across the bottom under the channels' ends, each 2 um from the capacitors' TopMetal1. The four bias buses run under the vss strap along the bottom edge instead of between the bias row and the CMFB, and the blocks are 1 um apart except above and below the main amplifier, whose widened supply stubs keep their 2 um. The core is now 188.2 um by 209.4 um, 39,403 um2, with the pairs within 2.16% and a worst drop of 1.40 mV at ff_hot, and DRC, LVS and the planted fault pass (`signoff run signoff/core.toml --out /tmp/core-area/core4`). The coupling of each input to its own output rose from 0.0017 to 0.0022 fF.

The lower band now sets the width. The CMFB is 165.4 um wide, because of its tail row (36 fingers of 4 um, 159.6 um) and its pair row with the mirror (161.3 um), and the bias block and the references beside it take 163.0 um, of which the bias block's decoupling capacitor (two 25.46 um squares side by side) takes 57.8 um. Each channel is 11.1 um (19 columns) or 11.6 um (20 columns) wide from the blocks' edge, and the two straps with their space (4, 2 and 4 um) would set that width as soon as the columns were closer. The height is the stack of the blocks, 198.1 um, with 6 um of gaps and 5.1 um of straps. No placement of these blocks reaches the target, since their bounding boxes alone exceed it, and no block can sit beside the narrower upper blocks without cutting their stubs to the channels.

Folding the CMFB's tail into two rows (x a c e b d e c a x over x b d e c a e d b x, which keeps a and b together, and c and d, on one centre as the single row does) with the mirror beside the second row would make the CMFB 147.7 um wide, but it adds a row of about 10 um. The bias row cannot follow below about 152 um, because the enable switches beside mpc3 save only 9.4 um and the capacitors can move only 1.3 um before the vcmi TopVia1 meets the vbpc trunk. The core would lose 13 um of width (about 2,700 um2) and gain 10 um of height (about 1,750 um2). This estimate comes from the blocks' geometry and was not drawn. The target needs the blocks themselves made smaller, for example the main amplifier in two rows with its input pair beside the sinks, or a routing scheme in which the channels' nets cross over the blocks.
