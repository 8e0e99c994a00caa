Ramp run over its CPU cap
=========================

The first ramp deck used reltol=1e-4 and a 0.2 ns step and would have taken about 7 CPU minutes at tt, against 3. Newton tolerance in the long transients of the whole stage is now reltol=1e-3 with a 1 ns step limit, which halves the iterations, and the residues at tt moved by less than 10 uV.
