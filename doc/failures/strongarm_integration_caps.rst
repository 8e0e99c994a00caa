Larger latch capacitors moved the sub-ADC
=========================================

The integration capacitors on the StrongARM pair drains were raised from 38 fF to 74 fF to lower the zero latch's noise, which took the comparison's preamp and latch term at ff_hot from 59 uV to 56 uV with the preamp band capacitors then in use. The same cell serves both sub-ADC comparators, and the ramp at tt then gave a residue error of 3.31 mV and a gain error before calibration of +0.39%, against 1.38 mV and +0.064% before. With the old capacitors and every other change kept, the ramp gave 1.19 mV and +0.057%. The capacitors are back at 38 fF, and the preamp and latch term at ff_hot is 62.6 uV against its budget of 60 uV.
