* ------------------------------------------------------------------------------
* bootstrap.spice   bootstrapped NMOS sampling switch
* ------------------------------------------------------------------------------

.subckt bootstrap vdd vss in out ph phb

* sampling switch
xmsw   out  gate in   vss sg13_lv_nmos w=6u   l=0.13u ng=3  $ ron x 0.5 pF near 0.5 ns at ss_cold

* boost capacitor
xcb    top  bot  cap_cmim w=10u l=10u                       $ 150 fF, ten times the gate load

* precharge while ph is low
xmch   vdd  gate top  top  sg13_lv_pmos w=1u   l=0.13u ng=1  $ refills 150 fF in the off phase
xmbot  bot  phb  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1

* gate discharge
* The cascode holds the lower device below vdd while the gate sits at
* vdd plus the input.
xmdc   gate vdd  mid  vss  sg13_lv_nmos w=2u   l=0.13u ng=1  $ turn-off within about 0.3 ns
xmdd   mid  phb  vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1

* boost path while ph is high
xmin   bot  gate in   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  $ lifts bot to the input
xmtg   gate ctl  top  top  sg13_lv_pmos w=2u   l=0.13u ng=1  $ passes top to the gate
xmcu   ctl  ph   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1  $ keeps xmtg off while ph is low
xmcd   ctl  ph   bot  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends bootstrap
