Bootstrap switch overstressed at turn-on
========================================

The block bench showed 1.53 V gate-source and 1.50 V drain-source for about 100 ps at turn-on at tt, against a vdd of 1.2 V. The bottom-plate device turned off with phb before the boost path had lifted the gate, so the charge that the boost capacitor passed to the gate pulled the floating bottom plate to -0.35 V, and ctl followed it through xmcd while ph sat at vdd. At turn-off the gate was held high by the boost capacitor while the lower discharge device pulled mid to vss, which put 1.3 V across the cascode. The bottom-plate device is now wider and released through an RC delay, the PMOS pass device is narrower, ctl carries a small capacitor against the kick of the ph edge, and the cascode is wide against a weak lower device. The worst pair over the five corners is now 26 mV above vdd (ss_cold), where top rises slightly above vdd and the gate dips slightly below vss at the ph and phb edges, with ron times 0.5 pF at 0.14 ns at ss_cold.

A second attempt cancelled the remaining edge kicks. The falling phb pushed charge from the lower discharge device into mid and so into the gate (a dip of 17 mV at ss_cold), and the rising ph kicked ctl above vdd through xmcu and xmcd. A dummy NMOS on mid clocked by ph and a dummy PMOS on ctl clocked by phb now take up that charge, and the ctl capacitor goes to bot rather than vss, so ctl follows bot as the input lifts it and xmtg no longer sees top less a lagging ctl. In a copy of the block bench at ss_cold the gate dip fell to 1.5 mV and the worst pair from 25.6 to 18.1 mV above vdd, with ron unchanged at 279 ohm (``signoff sim signoff/reufold.toml bootstrap --corner C`` at every corner: ss_cold 18.1, ff_hot 15.0, tt 14.2, ss_hot 13.9, ff_cold 13.8 mV). The worst pairs are now ctl against vss and the gate against top and mid, each 17 to 18 mV over for about 100 ps at turn-on. The row stays missed after these two attempts.
