OTA current sources dominating the comparison noise
====================================================

With quiet boost amplifiers the PMOS sources (120 uA, 1.3 mS) and the NMOS sinks still gave most of the amplify term, because their transconductance exceeded that of the input pair (0.97 mS at tt). The noise bench gave 392 uV at ff_hot and 352 uV at ss_hot against 350 uV. The sources were narrowed to 90 uA, so the folded branch carries 37 uA instead of 68 uA, and the noise bench gives 331 uV at ff_hot. A 100 uA source gave 355 uV at ff_hot.

The lower current has two costs. The sources now carry less than the tail, so a fully steered input pair empties one fold node while the output slews, and settling at ss_cold is 0.33 mV against 0.20 mV with 120 uA. The sinks' lower transconductance also lowers the margin of the CMFB loop in ph2 at ff_hot to 43.6 degrees in the stability bench, against 68.2 degrees with 68 uA in the sinks.
