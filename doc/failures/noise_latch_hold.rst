Latch noise deck stalled in its transient
=========================================

The latch term needs the StrongARM held at its integration operating point while its pair drains stay free at noise frequencies. A 1 H inductor from each drain to a fixed level did this in .noise, but the short latch transient of the same deck then ran for more than five minutes at tt. Each drain is now held by a noiseless transconductance that senses the drain through a 1 mHz low-pass filter, which is open above 10 kHz and frozen in the transient, and the deck runs in about 40 CPU seconds. The noise runs first gave no data at all, because the deck's save list left out the noise vectors, so each noise run is preceded by an explicit save of the spectra.
