Slower preamp lengthened the amplify settling
=============================================

The preamp band capacitors were raised from 9 um to 10 um a side, which moved the preamp pole at ff_hot from 23.7 MHz to 19.6 MHz and brought the comparison noise at ff_hot from 357 uV to 346 uV, inside the 350 uV limit. The settling deck then gave 0.160 mV at tt and 0.416 mV at ss_cold, against 0.017 mV and 0.223 mV with 9 um, so the settling row failed at ss_cold. A 9.5 um capacitor gave 0.308 mV at ss_cold and 351 uV at ff_hot, which misses the noise row. The full-scale residue drives the preamp into limiting, and the likely path is its slowly swinging outputs coupling back into the OTA outputs through the input pair, which no run has confirmed yet. The capacitors are back at 9 um, so the noise row at ff_hot now rests on the OTA term.
