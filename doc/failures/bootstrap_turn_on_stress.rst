Bootstrap switch overstressed at turn-on
========================================

The block bench showed 1.53 V gate-source and 1.50 V drain-source for about 100 ps at turn-on at tt, against a vdd of 1.2 V. The bottom-plate device turned off with phb before the boost path had lifted the gate, so the charge that the boost capacitor passed to the gate pulled the floating bottom plate to -0.35 V, and ctl followed it through xmcd while ph sat at vdd. At turn-off the gate was held high by the boost capacitor while the lower discharge device pulled mid to vss, which put 1.3 V across the cascode. The bottom-plate device is now wider and released through an RC delay, the PMOS pass device is narrower, ctl carries a small capacitor against the kick of the ph edge, and the cascode is wide against a weak lower device. The worst pair over the five corners is now 26 mV above vdd (ss_cold), where top rises slightly above vdd and the gate dips slightly below vss at the ph and phb edges, with ron times 0.5 pF at 0.14 ns at ss_cold.

A second attempt cancelled the remaining edge kicks. The falling phb pushed charge from the lower discharge device into mid and so into the gate (a dip of 17 mV at ss_cold), and the rising ph kicked ctl above vdd through xmcu and xmcd. A dummy NMOS on mid clocked by ph and a dummy PMOS on ctl clocked by phb now take up that charge, and the ctl capacitor goes to bot rather than vss, so ctl follows bot as the input lifts it and xmtg no longer sees top less a lagging ctl. In a copy of the block bench at ss_cold the gate dip fell to 1.5 mV and the worst pair from 25.6 to 18.1 mV above vdd, with ron unchanged at 279 ohm (``signoff sim signoff/reufold.toml bootstrap --corner C`` at every corner: ss_cold 18.1, ff_hot 15.0, tt 14.2, ss_hot 13.9, ff_cold 13.8 mV). The worst pairs are now ctl against vss and the gate against top and mid, each 17 to 18 mV over for about 100 ps at turn-on. The row stays missed after these two attempts.

A third attempt took the remaining edges one at a time, in a copy of the block bench at ss_cold that prints every pair above vdd with its time. The worst pairs were not at turn-on but at turn-off: the lower discharge device pulled mid down faster than the cascode could follow with the gate (the cascode's drain-source 18.1 mV over vdd), and the gate fell before xmbot, behind its RC delay, could take bot and top down (gate to top 17.1 mV over). At turn-on the rising ph kicked ctl 14 mV above vdd through xmcu, which was then turning off, and through xmcd, 60 ps before phb falls, so the phb dummy came too late for most of it. The changes:

- xmdd is 0.4 um long, so mid falls only as fast as the cascode follows, and the mid dummy is 1.4 um wide to match its larger channel charge.
- A diode-connected NMOS lets slow rise at once with phb, so bot and top fall with the gate at turn-off, while the resistor, now 44 kohm, still holds xmbot on for about 1.5 ns at turn-on; xmbot is 24 um wide, so bot dips less while top charges the gate.
- xmcu is 4 um wide and its gate follows ph through 22 kohm. It keeps ctl clamped to vdd through the ph edge and lets go only after xmcd has taken ctl; xmcd is 0.5 um wide, halving its overlap kick.

``signoff sim signoff/reufold.toml bootstrap --corner C`` gives 2.7 mV at ss_cold (from 18.1), 3.7 at ss_hot, 3.2 at tt, 3.1 at ff_hot and 2.7 at ff_cold, with ron 282 ohm at ss_cold (279 before) and turn-off 0.41 ns (0.34 before). What is left is about 3 mV for some 50 ps on each of three nodes that rest at a rail: ctl above vdd from the overlap of xmcd as ph rises, bot below vss while top charges the gate, and the gate below vss as top falls through xmch at turn-off. Each had a setting that removed it but made another worse: a stronger gate hold (xmdd 0.7 um wide) brought the turn-off pair back to 36 mV, and a larger ctl capacitor (4.5 um) slowed ctl and put gate to top at 12 mV. A node that rests at a rail is kicked past it by every clock edge that couples to it, and only an exact charge balance at every corner cancels that, so the row stays missed after three attempts, with 3.7 mV as its best figure.

The block bench drove ph and phb from ideal sources through 50 ohm, 60 ps apart, while the stage drives the switches from its own and2 and inv_2 behind the clock generator, with four switches on them. Driven that way, with the stage's other ph1 loads on the clock generator, the worst pair is 23.3 mV above vdd at ss_hot (``signoff sim signoff/reufold.toml bootstrap --corner ss_hot`` with the bench of commit 0fadf09, ron 294 ohm), against 3.7 mV with the ideal clocks. The bench now drives the switches through the stage's gates, so the row reads the stage's figure, and it stays missed.
