* ------------------------------------------------------------------------------
* preamp.spice   resistively loaded preamplifier for the zero comparator
* ------------------------------------------------------------------------------

.subckt preamp vdd vss inp inn outp outn vbn en

* loads
xrlp   vdd  outp vss rppd w=1u l=100u b=0                   $ 26 kohm, gain near 10
xrln   vdd  outn vss rppd w=1u l=100u b=0

* band limit
* The two capacitors are placed in anti-parallel so that each output carries
* one top plate and one bottom plate.
xcbp   outp outn cap_cmim w=9u l=9u                        $ pole 18 to 24 MHz with the latch load
xcbn   outn outp cap_cmim w=9u l=9u

* input pair
xmip   outn inp  tail vss sg13_lv_nmos w=48u l=0.5u ng=8     $ 1.1 mV offset sigma, weak inversion
xmin   outp inn  tail vss sg13_lv_nmos w=48u l=0.5u ng=8

* tail
xmtail tail vbn  foot vss sg13_lv_nmos w=10u l=1u  ng=5      $ five bias units, 50 uA
xmen   foot en   vss  vss sg13_lv_nmos w=10u l=0.13u ng=2    $ power-down, few mV drop

.ends preamp
