Preamp gain below target with the first pair
============================================

The first pair (24 um by 0.6 um) with 20 kohm loads gave a gain of 6.7 at tt in the preamp block bench, because it ran in moderate inversion at 15 S/A. The pair was widened to 48 um by 0.5 um and the loads raised to 26 kohm, which gives a gain of 8.3 with the output common mode at 0.62 V.
