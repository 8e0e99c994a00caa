OTA current sources dominating the comparison noise
====================================================

With quiet boost amplifiers the PMOS sources (120 uA, 1.3 mS) and the NMOS sinks still gave most of the amplify term, because their transconductance exceeded that of the input pair (0.97 mS at tt). The noise bench gave 379 uV at ff_hot against 350 uV. The sources were narrowed to 98 uA, so the folded branch carries 44 uA instead of 68 uA, and the noise bench gives 340 uV at ff_hot.

The lower current has two costs, and they set its value. The sinks' lower transconductance lowers the margin of the CMFB loop in ph2 at ff_hot, where the stability bench gave 68.2 degrees with 68 uA in the sinks, 51.1 degrees with 44 uA and 43.6 degrees with 37 uA. With 105 uA in the sources the noise bench gave 353 uV at ff_hot. The sources also carry less than the tail, so a fully steered input pair empties one fold node while the output slews.
