Boost compensation jog below the metal4 area
============================================

With the PMOS boost amplifier's 19.8 um cap_cmim placed from y = -2 um like the NMOS one's, the centre of its top plate fell exactly on the out trunk at y = 8.5 um. The jog between them was only its two pads, 0.2 um by 0.32 um, and `signoff run signoff/core.toml` failed DRC on M4.d (0.064 um2 against 0.144 um2) in both instances while LVS passed. The compensation procedure now takes the plate's bottom edge, and the PMOS plate starts at y = -3 um, so the jog is 1.3 um long and the run ends SIGNOFF PASS.
