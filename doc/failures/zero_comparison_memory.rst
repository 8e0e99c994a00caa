Zero comparison read the jump's memory as an offset
===================================================

At ss_hot the calibration search ended at code 129 where both pin-set crossings (128.55 and 128.42) give 128, because its last pass-0 trial read a residue of about -0.14 mV as positive. The block bench benches/blocks/zero.sp (``signoff sim signoff/reufold.toml zero --corner ss_hot`` with a local bench entry) found the flip at -332 uV for pol 0 and +332 uV for pol 1, referred to the residue at the latch instant, and -424 uV at ss_cold. Without the output jump it flipped at -0.7 uV, and with the latch fed through ideal buffers at -334 uV, so neither kickback nor an asymmetry of drive or reset contributes. The preamp's output at the latch crossed zero at the same residue as the decision, so the whole error was the preamp's memory. The residue settles with a time constant of about 5 ns and the preamp pole is about 8 ns, so whatever the residue still held when the short opened (4 mV at 20 ns) decayed with the slower pole and reached the latch. The 1 um short left 27 mV across the preamp outputs while it was closed, and with an ideal short the error was still -192 uV. The rhigh delay opened it anywhere from 12.7 ns (ff_hot) to 24.1 ns (ss_cold) into ph2.

The short is now a 4 um transmission gate, and it opens when a ramp crosses the inverter threshold. A sink of two bias units in series draws the ramp on a 0.28 pF MIM capacitor, so the delay follows iref and C vdd, and it ends 31.7 to 36.3 ns into ph2 at the five corners. The zero bench then gives flips within 52 uV at every corner, and the calibration deck at ss_hot ends at code 128. The preamp still settles from zero for 12 to 17 ns before the latch decides, which the noise bench, with its stationary preamp, does not see. Estimated for white noise through the 8 ns pole, this raises the comparison's amplify, preamp and latch terms at ff_hot by about 8%, and the total from 326 to about 337 uV.
