* ------------------------------------------------------------------------------
* tgate.spice   CMOS transmission gate
* ------------------------------------------------------------------------------

.subckt tgate vdd vss a b on onb wn=2u wp=4u
* pass pair, minimum length for low resistance; width set per use
xmn a on b vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp a onb b vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends tgate
