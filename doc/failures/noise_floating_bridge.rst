Noise deck spent minutes in its operating point
===============================================

The first noise deck took 400 CPU seconds at tt, nearly all of it in the transient fallback of the operating point, repeated by every analysis. The trim bridge nodes float in amplify and had only off-switch leakage as a DC path. Noiseless 1 Gohm resistors from each bridge node to vcm, and from each output to its summing node, bring the deck to 5 CPU seconds with the same kT/C result.
