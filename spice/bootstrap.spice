* ------------------------------------------------------------------------------
* bootstrap.spice   bootstrapped NMOS sampling switch
* ------------------------------------------------------------------------------

.subckt bootstrap vdd vss in out ph phb

* sampling switch
xmsw   out  gate in   vss  sg13_lv_nmos w=6u   l=0.13u ng=3  $ ron x 0.5 pF near 0.5 ns at ss_cold

* boost capacitor
xcb    top  bot  cap_cmim w=10u l=10u                        $ 150 fF, ten times the gate load

* precharge while ph is low
* The bottom plate is released through an RC delay. It must stay at vss
* until the gate has risen far enough for xmin to take it over, or the
* charge that top hands to the gate pulls bot and ctl below vss.
xmch   vdd  gate top  top  sg13_lv_pmos w=1u   l=0.13u ng=1  $ refills 150 fF in the off phase
xmbot  bot  slow vss  vss  sg13_lv_nmos w=24u  l=0.13u ng=1  $ holds bot within 3 mV of vss while top charges the gate
xrslow phb  slow vss       rhigh w=0.5u l=16u b=0            $ 44 kohm, about 1.5 ns on the xmbot gate as phb falls
xmsd   phb  phb  slow vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ diode: slow rises at once, so bot falls with the gate at turn-off

* gate discharge
* The cascode holds the lower device below vdd while the gate sits at
* vdd plus the input. The lower device is the weak one, so mid falls only
* as fast as the cascode can follow with the gate.
xmdc   gate vdd  mid  vss  sg13_lv_nmos w=6u   l=0.13u ng=1  $ Vds below vdd at turn-off, ss_cold
xmdd   mid  phb  vss  vss  sg13_lv_nmos w=0.5u l=0.4u  ng=1  $ paces the discharge: the cascode keeps up, gate less mid under vdd

* edge compensation
* Each dummy has drain and source on the node it guards and takes the
* opposite clock, so that its channel cancels the charge that the falling
* phb (at mid) and the rising ph (at ctl) push in at turn-on.
xmdum  mid  ph   mid  vss  sg13_lv_nmos w=1.4u l=0.13u ng=1  $ matches the channel charge of the longer xmdd
xmcdum ctl  phb  ctl  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1  $ takes back part of the ph kick on ctl as phb falls

* boost path while ph is high
xmin   bot  gate in   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  $ lifts bot to the input
xmtg   gate ctl  top  top  sg13_lv_pmos w=1u   l=0.13u ng=1  $ slow enough for xmbot to hold bot
xmcu   ctl  phd  vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=1  $ keeps xmtg off while ph is low, and clamps ctl to vdd through the ph edge
xrphd  ph   phd  vss       rhigh w=0.5u l=8u b=0             $ 22 kohm: xmcu lets go only after xmcd has taken ctl
xmcd   ctl  ph   bot  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drives ctl to bot; narrow, as its overlap kicks ctl above vdd
xcctl  ctl  bot  cap_cmim w=3u l=3u                          $ 14 fF against the ph edge kick, to bot so ctl follows it

.ends bootstrap
