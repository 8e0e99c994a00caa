Rows folded into stacked tiers had no free columns for their drops
==================================================================

The first attempt to shorten the capdac rows placed each row in two tiers, the second NMOS tier above the first and both below one main channel. The drops of the first tier then had to cross the second tier on metal4, and the drops of the second tier's vss ties crossed the first on their way to the lower channel. The drawing stopped on the first collision, for example `metal4 line at x = 138.885 (76.45 to 83.76) of b5 runs into bf at 138.865`, because a bar of 1.3 um leaves only about three columns to choose from, and a crossing drop takes one of them.

The devices are now placed in groups (each bootstrap, the resets, each switch pair and each trim bit), the NMOS and PMOS devices of a group from one x, and the groups are folded into three bands. Each band is an NMOS row, a channel and a PMOS row as the single row was, so no drop crosses another band. The vss ties of the first band drop to the lower channel, those of the other bands to a vss trunk in their own channel, and every band carries its own ends of the left-edge ports, which the pin columns join. The bottom-plate nets reach each band that uses them through their own riser at the left edge. With these, `signoff run signoff/capdac.toml --only drc,lvs` passed at 52,674 um2.
