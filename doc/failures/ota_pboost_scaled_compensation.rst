PMOS boost amplifier scaled without its zero
============================================

The PMOS-side boost amplifiers were doubled (tail, pair, sources, cascodes and mirror at twice the width and current) to halve their noise at the fold node. With the compensation capacitor doubled to 19.8 um and the rppd halved in resistance (1 um wide) to keep the zero where it was, the boost bench gave pm_pboost 45.6 degrees at ff_cold. With the first-cut 14 um capacitor and the wide rppd it gave 18 degrees, and with the doubled capacitor and the first-cut rppd (0.5 um by 5 um) 58.7 degrees, each against 60 degrees (`signoff sim signoff/reufold.toml boost --corner ff_cold --schematic` on copies). The fold node of the main amplifier now carries the larger pair's gate and the wider PMOS sources, so the loop needs its zero lower and its capacitor larger than a plain scaling gives. The rppd was lengthened to 8 um with the 19.8 um capacitor, and the bench gives 70.6 degrees at ff_cold and 84.8 degrees at ss_hot, with unity-gain frequencies of 135 to 216 MHz.
