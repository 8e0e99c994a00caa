Search ended high from the preamp memory of the output jump
===========================================================

The first calibration bench at tt ended at code 129 with a gain error of +0.22% after calibration. When ph2 rises the output jumps by about 0.2 V and the jump reverses with pol, so the 8 ns preamp pole still held part of it when the zero comparator latched, and the two searches did not average it out. The preamp outputs are now shorted until about 20 ns into ph2 by a switch driven from ph2 through an rhigh and cap_cmim delay, and the same bench ended at code 128 with -0.11%.
