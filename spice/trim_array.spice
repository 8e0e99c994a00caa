* ------------------------------------------------------------------------------
* trim_array.spice   8-bit bridged trim capacitor array
* ------------------------------------------------------------------------------

.subckt trim_array vdd vss sum bot vcm ph1e ph1eb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0

* bridge
* Step is cb cu / (cb + 255 cu + cpar) = 0.40 fF with cu = 2.13 fF and
* about 12 fF on the bridge node, so 256 codes span 102 fF.
xcb     sum  bridge        cap_cmim w=9.195u  l=9.195u
xwire   bridge vss         cparasitic c=10f
xrst    vdd vss bridge vcm ph1e ph1eb tgate wn=1u wp=2u

* binary array, bit i is 2^i units
* Sides are solved for 2^i x 2.13 fF with the 40 aF/um edge term included,
* so the weights stay binary although only bit 0 is a true unit.
xc0     bridge b0          cap_cmim w=1.14u   l=1.14u
xc1     bridge b1          cap_cmim w=1.635u  l=1.635u
xc2     bridge b2          cap_cmim w=2.33u   l=2.33u
xc3     bridge b3          cap_cmim w=3.32u   l=3.32u
xc4     bridge b4          cap_cmim w=4.715u  l=4.715u
xc5     bridge b5          cap_cmim w=6.69u   l=6.69u
xc6     bridge b6          cap_cmim w=9.485u  l=9.485u
xc7     bridge b7          cap_cmim w=13.435u l=13.435u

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
