Core area above its target
==========================

The redrawn core is 211.6 um by 228.8 um, 48,415 um2 against the target of 25,000 um2 (`signoff run signoff/core.toml`, core_area at every corner). The bounding boxes of its blocks alone add up to 26,747 um2: CMFB 9,630, main amplifier 5,345, bias 4,767, the two PMOS boost amplifiers 3,422, the two NMOS ones 2,346 and the references 1,237. The rest is the two channels with their 19 columns each, the TopMetal1 straps and the space beside the boost amplifiers and the main amplifier, which are narrower than the CMFB.

Placement alone cannot reach the target. The CMFB's tail array (36 fingers of 4 um, 159.6 um long) sets the core's width and leaves the bands of the OTA a third empty. The tails fit two rows of 8 units, the second row the first reversed with a and b, c and d exchanged (x a c e b d e c a x over x b d e c a e d b x), which keeps a with b, c with d and e on one centre as the single row does, and the mirror can then share the second row. The bias capacitors and the CMFB's resistors and capacitors are the next largest items, and the channels could be shared by blocks on both of their sides.
