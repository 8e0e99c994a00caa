OTA boost loops with little phase margin
========================================

The first folded boost amplifiers had mirrors of 6u/2u and fold-node cascodes carrying 3 to 4 uA. The boost bench gave loop phase margins of 3 to 10 degrees at tt, with the unity-gain frequency near 150 MHz, because the mirror pole (about 40 MHz by hand estimate) and the fold-node poles (about 180 MHz) sat below or near it. The mirrors were shortened to 0.5 um, the branch currents raised to 6 to 10 uA, and a series RC of cap_cmim and rppd was placed at each boost output. The RC sets the unity-gain frequency above the amplify loop's crossover at every corner and puts a zero close to it. The boost bench now gives 65 degrees or more at every corner and at both ends of the swing, with unity-gain frequencies of 62 to 184 MHz against an amplify-loop crossover of 39 to 78 MHz.

A PMOS-side boost amplifier whose sources were shortened to 0.5 um without being widened carried less current than its NMOS tail at ss_hot, so its folded branches starved (10 nA) and the loop gain vanished. The sources now carry at least 8 uA more than half the tail at every corner.
