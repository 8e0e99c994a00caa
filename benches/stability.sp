* stability.sp   amplify-loop and CMFB-loop phase margins
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/tgate.spice

* ---- supplies and references --------------------------------------------------------
vdd    vdd   0     {vdd}
vss    vss   0     0
vcmsrc vcms  0     0.55
rcm    vcms  vcm   50
ven    en    0     {vdd}
von    ph2   0     {vdd}
voff   ph2b  0     0

* ---- amplify configuration per side ---------------------------------------------------
* Cf back to the opposite output through a ph2 switch, Cs to the DAC level,
* trim bridge to the DAC level, half-size next stage through a switch
.subckt amplify vdd vss vcm sum out fb ph2 ph2b
xcf    sum   cfb             cap_cmim w=18u l=18u
xswf   vdd vss cfb fb ph2 ph2b tgate wn=8u wp=16u
xcs    sum   csb             cap_cmim w=18u l=18u
xsws   vdd vss csb vcm ph2 ph2b tgate wn=8u wp=16u
xctrim sum   trb             cap_cmim w=9u l=9u
xswt   vdd vss trb vcm ph2 ph2b tgate wn=2u wp=4u
xswn   vdd vss out nsb ph2 ph2b tgate wn=8u wp=16u
xcnext nsb   vss             cap_cmim w=18u l=18u
xcwire out   vss             cap_cmim w=10u l=10u
.ends amplify

* ---- amplify loop, broken at the OTA inputs -------------------------------------------
* the inductors keep the DC path and open the loop for AC, and 1 Gohm
* to vcmi gives the floating summing nodes their reset level
iref1  vdd   iref1 20u
xcore1 vdd vss iref1 en vcm ia inb oa ob vcmi1 vbn1 cmfb1 cmfb1 core
xamp1p vdd vss vcm sa ob ob ph2 ph2b amplify
xamp1n vdd vss vcm sb oa oa ph2 ph2b amplify
lbra   sa    ia    1g
lbrb   sb    inb   1g
cinja  ia    inja  1
cinjb  inb   injb  1
vinja  inja  0     dc 0 ac 0.5
vinjb  injb  0     dc 0 ac -0.5
rdca   vcmi1 sa    1g
rdcb   vcmi1 sb    1g

* ---- CMFB loop in ph2, broken at the cmfb net ------------------------------------------
iref2  vdd   iref2 20u
xbias2 vdd vss iref2 en vbn2 vbnc2 vbp2 vbpc2 vcmi2 bias
xota2  vdd vss ic2 id2 oc2 od2 cmin2 vbn2 vbnc2 vbp2 vbpc2 ota
xcmfb2 vdd vss oc2 od2 vcm cmout2 vbn2 cmfb
xamp2p vdd vss vcm sc2 od2 od2 ph2 ph2b amplify
xamp2n vdd vss vcm sd2 oc2 oc2 ph2 ph2b amplify
lbr2   sc2   ic2   1n
lbr2b  sd2   id2   1n
rdc2a  vcmi2 sc2   1g
rdc2b  vcmi2 sd2   1g
lcm2   cmout2 cmin2 1g
ccm2   cmin2 inj2  1
vinj2  inj2  0     dc 0 ac 1

* ---- CMFB loop in ph1, broken at the cmfb net -------------------------------------------
* inputs reset to vcmi, outputs shorted, 0.2 pF per output
iref3  vdd   iref3 20u
xbias3 vdd vss iref3 en vbn3 vbnc3 vbp3 vbpc3 vcmi3 bias
xota3  vdd vss ie3 if3 oe3 of3 cmin3 vbn3 vbnc3 vbp3 vbpc3 ota
xcmfb3 vdd vss oe3 of3 vcm cmout3 vbn3 cmfb
xswr3a vdd vss ie3 vcmi3 ph2 ph2b tgate wn=8u wp=16u
xswr3b vdd vss if3 vcmi3 ph2 ph2b tgate wn=8u wp=16u
xsho3  vdd vss oe3 of3 ph2 ph2b tgate wn=8u wp=16u
xcl3a  oe3   vss             cap_cmim w=11u l=11u
xcl3b  of3   vss             cap_cmim w=11u l=11u
lcm3   cmout3 cmin3 1g
ccm3   cmin3 inj3  1
vinj3  inj3  0     dc 0 ac 1

.nodeset v(oa)=0.55 v(ob)=0.55 v(oc2)=0.55 v(od2)=0.55 v(oe3)=0.55 v(of3)=0.55 v(cmin2)=0.3 v(cmin3)=0.3 v(cmout2)=0.3 v(cmout3)=0.3
.option itl1=500

.control
ac dec 40 1e3 3e9
let tamp = -(v(sa) - v(sb)) / (v(ia) - v(inb))
let tcm2 = -v(cmout2) / v(cmin2)
let tcm3 = -v(cmout3) / v(cmin3)
let mamp = db(tamp)
let mcm2 = db(tcm2)
let mcm3 = db(tcm3)
* phase taken into (-360, 0] before the margin, because the Miller path
* of the CMFB lifts the unwrapped phase of the ph1 loop above zero
let qamp = cph(tamp) * 180 / pi
let qcm2 = cph(tcm2) * 180 / pi
let qcm3 = cph(tcm3) * 180 / pi
let pamp = 180 + qamp - 360 * ceil(qamp / 360)
let pcm2 = 180 + qcm2 - 360 * ceil(qcm2 / 360)
let pcm3 = 180 + qcm3 - 360 * ceil(qcm3 / 360)
meas ac famp when mamp=0
meas ac fcm2 when mcm2=0
meas ac fcm3 when mcm3=0
meas ac pm_amp find pamp when mamp=0
meas ac pm_c2 find pcm2 when mcm2=0
meas ac pm_c3 find pcm3 when mcm3=0
meas ac t0amp find mamp at=1e3
meas ac t0cm find mcm3 at=1e3
let pm_amplify_deg = pm_amp
let pm_cmfb_deg = min(pm_c2, pm_c3)
echo "pm_amplify_deg = $&pm_amplify_deg"
echo "pm_cmfb_deg = $&pm_cmfb_deg"
.endc
