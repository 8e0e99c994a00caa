Bootstrap switch overstressed at turn-on
========================================

The block bench showed 1.53 V gate-source and 1.50 V drain-source for about 100 ps at turn-on at tt, against a vdd of 1.2 V. The bottom-plate device turned off with phb before the boost path had lifted the gate, so the charge that the boost capacitor passed to the gate pulled the floating bottom plate to -0.35 V, and ctl followed it through xmcd while ph sat at vdd. At turn-off the gate was held high by the boost capacitor while the lower discharge device pulled mid to vss, which put 1.3 V across the cascode. The bottom-plate device is now wider and released through an RC delay, the PMOS pass device is narrower, ctl carries a small capacitor against the kick of the ph edge, and the cascode is wide against a weak lower device. The worst pair over the five corners is now 26 mV above vdd (ss_cold), where top rises slightly above vdd and the gate dips slightly below vss at the ph and phb edges, with ron times 0.5 pF at 0.14 ns at ss_cold.
