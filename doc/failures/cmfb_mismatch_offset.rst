CMFB offset over mismatch
=========================

Over the ten fixed-seed mismatch samples at tt the first-cut CMFB put the output common mode 1.8 to 29.8 mV from vcm at zero swing (sigma 8.3 mV), and four samples did not reach both window edges (`signoff sim signoff/reufold.toml common_mode --corner tt --samples 10`). The error came from current errors at the fold, not from the pairs. Every current error there reaches the output common mode through the DDA transconductance, about 14.5 uS for both pairs, so 1 nA gave 0.07 mV. A 1 mV threshold shift of each device, from a DC operating point of the schematic at tt, moved the common mode by 4.4 mV for a mirror device, 5.8 mV for a fold source, 1.4 mV for a tail and 0.5 mV for a pair device. With the kit's Pelgrom coefficients this predicted 8.1 mV of sigma from the mirror (4.5/2 um at 4.3 uA), 5.7 mV from the fold sources (10/1 um at 6.5 uA), 1.4 mV from the tails and 0.6 mV from the pairs, 10 mV in all. The OTA's sinks gave 0.07 mV each.

The fold sources now carry only 1.7 uA above the pair currents and are 32/4 um, which lowers the mirror's current and the fold sources' threshold spread together. Twice the tail current over half the degeneration doubles the transconductance at the same steering at full swing, and the pairs are twice as wide to keep the tail drain at the low window edge (113 mV at ss_cold). The predicted sigma is 1.7 mV, and the ten samples on the extracted core give 2.1 to 5.7 mV of error over the window. Three tries on the way failed. Tails of 8 um length put 1280 um2 on the tail gate node, fed from 1.3 uA, and the wake took 553 ns at ss_cold. A 4/6 um mirror with 8 um fold sources slowed the sense pole, and the wake took 732 ns with 0.30 mV of settling error (both on the schematic with the extracted wire capacitances of the first cut added). With the doubled transconductance and the first cut's 0.1 pF Miller capacitors the loop kept 36 degrees at ff_cold on that schematic, and with 0.2 pF the drawn core settled to 0.31 mV at ss_cold and rang after a current step at the sink gates. The Miller capacitors are 15 um square (about 0.35 pF), which damps that step and gives 0.14 mV at ss_cold, and the amplify loop's crossover drops by about a fifth, so settling is now tightest at ss_hot (0.23 mV).
