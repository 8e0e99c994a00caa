Bootstrap rhigh resistors read back as rppd
===========================================

LVS of the drawn capdac reported no rhigh in the layout and eight rppd, because Magic writes rhigh without its nSD and, read back from the GDS, a poly resistor with pSD alone is an rppd. A first fix drew nSD as the resistor's poly grown by 0.18 um, but in the GDS the resistor body is on the resistor layer, not on poly, so nSD covered only the heads: the extraction found 16 slivers of rhigh (l=0.43u w=0.25u) with both ends on one net, and KLayout flagged Rhi.a and Rhi.f at every end. The kit's rhigh has nSD identical to its pSD (Rhi.b), so layout/nsd.py now copies each resistor's pSD to nSD after Magic has written the GDS, and DRC and LVS pass. The script assumes that every poly resistor of the cell is an rhigh, which holds for capdac.
