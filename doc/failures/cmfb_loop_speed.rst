CMFB loop speed with the sink gates on the high-impedance node
===============================================================

The folded DDA drives the OTA sink gates (about 0.4 pF by hand estimate) from its high-impedance output, so the Miller capacitors from the outputs to that node set both the margin and the speed of the common-mode loop. Capacitors of 6 um square in place of 8 um left 41 to 47 degrees at the ph2 load at tt, ff_cold and ff_hot. A 10 to 20 kohm resistor in series with them did not help, and taking the Miller current into the fold node pf instead went unstable (below 20 degrees at the four corners run), with the cascode there carrying only about 4 uA. The capacitors stay at 0.1 pF to the sink gates.

With this compensation the slow closed-loop time constant of the common mode is near twice the Miller capacitance over the DDA transconductance, about 12 ns at tt by hand estimate. In the settling testbench at tt and ff_cold the output common mode falls up to 19 mV below its final value early in the amplify step, is still 6 to 7 mV below it after 10 ns, and is back within 1 mV after about 30 ns. Lowering the degeneration alone made the pairs saturate at the window edge (22 mV of error at ss_cold at 100 kohm). Twice the tail current at half the degeneration keeps the linear range and brought the settling error at ss_cold from 0.30 to 0.24 mV, but it left 46.6 degrees at the ph2 load at ff_hot and 102 mV of tail drain at ss_cold, so the loop speed was left there.
