Summing-node drops across the trim trunks took a step out of the MSB
====================================================================

On the first extracted capdac the trim bench gave a nominal step of 0.0760% of Cf at tt and a worst step of 0.0008% at code 128 (`signoff sim signoff/capdac.toml capdac --corner tt`). The steps alternated between 0.485 and 0.36 fF at the summing node, so bit 0 weighed 1.25 steps. The drops of the summing-node reset's PMOS (and of the bridge reset's) ran from the PMOS row down across the whole main channel, and each crossing of a trim bit's trunk coupled that bit straight to the summing node, 0.03 to 0.08 fF a bit. Coupling that bypasses the bridge counts about 5.6 times as much as coupling to the bridge, so the seven lower bits together outweighed bit 7 by nearly a step.

Both halves of the two resets are now drawn in the NMOS row, beside the lower channel that holds the summing node and the bridge, so no drop of either net crosses a trim trunk. The direct couplings fell to 0.02 fF or less, and the worst step at tt rose to 0.049% (code 128) against a nominal 0.0774%. What remains at the MSB is the extracted coupling of each bit's wiring to the bridge sheet, which the lower bits carry about 0.35 fF more of than bit 7.
