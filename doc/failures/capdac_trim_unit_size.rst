Trim units drawn at the generator's minimum shorted every bit
=============================================================

The trim array's first unit was 1.14 um square, the size of the old bit 0, which breaks MIM.f (1.30 um2 at least per MIM), so it was raised to 1.15 um. Magic's cap_cmim generator then clamped it silently to its own 2 um minimum. At the array's 2.95 um pitch the 3.2 um bottom plates overlapped and joined all eight bits, and `signoff run signoff/capdac.toml --only drc,lvs` reported 16 capacitor groups for the schematic's 30 and 106 nets for 120, with DRC clean. With the generator's minimum lowered to the rules' 1.14 um the units came out 1.15 um, but then held no MIM via (MIM.h, 510 units), because the via region is inset 0.2 um and a cut needs 1.14 um of it. layout/capdac.tcl now passes wmin and lmin of 1.14 um and a via region up to the plate's edge (cap_surround 0), and the units extract as w=1.15u l=1.15u with DRC and LVS clean.
