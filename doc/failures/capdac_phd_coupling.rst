Cf input switches kicked past the rails on the drawn capdac
===========================================================

The bootstrap row is judged on the schematic switch, where about 20 to 30 mV remain above vdd. On the drawn capdac the settling deck of commit 84992af at tt, run on its own with the switch nodes written out, pulls phd of the Cf input switch (the gate of xmcu, fed from track through 22 kohm) to -124 mV for 0.9 to 1.6 ns at each turn-off, so xmcu sees 124 mV above vdd. The track phase itself falls to -99 mV, so xmcd sees 99 mV above vdd between ctl and its gate.

Magic's extraction couples each Cf switch's phd by 6.0 fF to the gate and 6.1 fF to the bottom plate of the Cs switch beside it, both of which fall with the Cs switch at turn-off. The same run with those four capacitors removed from the merged netlist gives -57 mV on phd, so the coupling makes half of the dip, and track's undershoot, which phd follows through its resistor, makes the rest. The Cs switches' phd reaches -44 mV.

Fix, not yet made: the phd trunk of the Cf switch is to be moved off the tracks beside the Cs switch's gate and bottom-plate trunks, or shielded by a vss trunk, and the undershoot of track on the drawn capdac is to be found. The row stays in the pending list until then.
