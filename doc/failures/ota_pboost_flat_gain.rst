PMOS boost loop flat above its zero
===================================

After the PMOS boost amplifiers were doubled and their rppd lengthened to 8 um, the stability bench on the extracted core gave pm_amplify 36.1 degrees at ss_cold (`signoff sim signoff/reufold.toml stability --corner ss_cold --samples 0`). The amplify loop gain fell at 20 dB per decade up to 100 MHz with its phase lifted to 98.7 degrees, then stayed between 0.1 and 2.1 dB up to 320 MHz, crossed at 355 MHz and dropped by 30 dB within the next 300 MHz. The boost bench at the same corner showed the cause. pm_pboost was 47.2 degrees with its unity-gain frequency at 319 MHz, and 52.5 degrees at 310 MHz at ff_cold (`signoff sim signoff/reufold.toml boost --corner ss_cold --samples 0`, and ff_cold), although the schematic had given 135 to 216 MHz. Above the zero of the series RC the boost amplifier's gain flattens near gm R. With 8 um of rppd, which is at its highest at ss_cold, that level stayed near one past the pole of the main fold node. The PMOS boost loop then crossed only where the fold node and the cascode gate had taken its phase. Its closed-loop poles also carry the signal current through the PMOS cascode, and their peak near 400 MHz held the amplify loop gain at 0 dB over two octaves.

The rppd length was swept in copies of the boost deck with the extracted core's parasitics kept. The table below gives pm_pboost at the worse end of the swing, with the unity-gain frequency there.

=======  ====================  ====================
rppd     ss_cold               ff_cold
=======  ====================  ====================
3 um     70.1 deg (123 MHz)    57.5 deg (135 MHz)
4 um     76.5 deg (132 MHz)    64.0 deg (141 MHz)
4.5 um   79.7 deg (138 MHz)    67.5 deg (146 MHz)
5 um     83.0 deg (147 MHz)    70.5 deg (150 MHz)
6 um     76.0 deg (237 MHz)    77.2 deg (167 MHz)
7 um     59.3 deg (289 MHz)
8 um     47.2 deg (319 MHz)    52.5 deg (310 MHz)
=======  ====================  ====================

Between 5 and 7 um the crossing at ss_cold jumps outward, so the rppd was set to 4.5 um, about 3 dB of flat gain below that edge, and drawn so. The capacitor and every transistor are unchanged. On the extracted core pm_pboost is now 67.5 degrees at ff_cold and 79.7 degrees at ss_cold, and pm_amplify is 82.8 degrees at ss_cold (crossing at 203 MHz) and 74.5 degrees or more at every corner. The amplify noise at ff_hot is unchanged at 144.2 uV.
