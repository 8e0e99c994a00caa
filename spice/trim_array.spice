* ------------------------------------------------------------------------------
* trim_array.spice   8-bit bridged trim capacitor array
* ------------------------------------------------------------------------------

.subckt trim_array vdd vss sum bot vcm ph1e ph1eb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0

* bridge
* Step is cb cu / (cb + 255 cu + cpar) = 0.391 fF (Cf / 1280) with cu = 2.168 fF
* and about 12 fF on the bridge node (its wiring and the reset switch), so
* 128 steps are one unit of Cs and Cf.
xcb     sum  bridge        cap_cmim w=9.04u   l=9.04u
xrst    vdd vss bridge vcm ph1e ph1eb tgate wn=1u wp=2u

* binary array, bit i is 2^i units of 1.15 um (MIM.f: 1.3 um2 at least)
* Each bit is written as one plate with its units' summed area and
* perimeter, which LVS compares after merging the units drawn in parallel.
xc0     bridge b0          cap_cmim w=1.15u     l=1.15u
xc1     bridge b1          cap_cmim w=3.9263u   l=0.6737u
xc2     bridge b2          cap_cmim w=8.5837u   l=0.6163u
xc3     bridge b3          cap_cmim w=17.8058u  l=0.5942u
xc4     bridge b4          cap_cmim w=36.2157u  l=0.5843u
xc5     bridge b5          cap_cmim w=73.0204u  l=0.5796u
xc6     bridge b6          cap_cmim w=146.6227u l=0.5773u
xc7     bridge b7          cap_cmim w=293.8239u l=0.5761u

* code buffers
xi0a    t0b  trim0         vdd vss sg13g2_inv_1
xi0b    t0   t0b           vdd vss sg13g2_inv_1
xi1a    t1b  trim1         vdd vss sg13g2_inv_1
xi1b    t1   t1b           vdd vss sg13g2_inv_1
xi2a    t2b  trim2         vdd vss sg13g2_inv_1
xi2b    t2   t2b           vdd vss sg13g2_inv_1
xi3a    t3b  trim3         vdd vss sg13g2_inv_1
xi3b    t3   t3b           vdd vss sg13g2_inv_1
xi4a    t4b  trim4         vdd vss sg13g2_inv_1
xi4b    t4   t4b           vdd vss sg13g2_inv_1
xi5a    t5b  trim5         vdd vss sg13g2_inv_1
xi5b    t5   t5b           vdd vss sg13g2_inv_1
xi6a    t6b  trim6         vdd vss sg13g2_inv_1
xi6b    t6   t6b           vdd vss sg13g2_inv_1
xi7a    t7b  trim7         vdd vss sg13g2_inv_1
xi7b    t7   t7b           vdd vss sg13g2_inv_1

* bit switches, widths follow the bit so every bit settles alike
xs0     vdd vss b0 bot t0 t0b   tgate wn=0.5u wp=1u
xz0     vdd vss b0 vcm t0b t0   tgate wn=0.5u wp=1u
xs1     vdd vss b1 bot t1 t1b   tgate wn=0.5u wp=1u
xz1     vdd vss b1 vcm t1b t1   tgate wn=0.5u wp=1u
xs2     vdd vss b2 bot t2 t2b   tgate wn=0.5u wp=1u
xz2     vdd vss b2 vcm t2b t2   tgate wn=0.5u wp=1u
xs3     vdd vss b3 bot t3 t3b   tgate wn=0.5u wp=1u
xz3     vdd vss b3 vcm t3b t3   tgate wn=0.5u wp=1u
xs4     vdd vss b4 bot t4 t4b   tgate wn=1u wp=2u
xz4     vdd vss b4 vcm t4b t4   tgate wn=1u wp=2u
xs5     vdd vss b5 bot t5 t5b   tgate wn=2u wp=4u
xz5     vdd vss b5 vcm t5b t5   tgate wn=2u wp=4u
xs6     vdd vss b6 bot t6 t6b   tgate wn=4u wp=8u
xz6     vdd vss b6 vcm t6b t6   tgate wn=4u wp=8u
xs7     vdd vss b7 bot t7 t7b   tgate wn=8u wp=16u
xz7     vdd vss b7 vcm t7b t7   tgate wn=8u wp=16u
.ends trim_array
