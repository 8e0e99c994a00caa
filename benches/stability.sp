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
* The inductors keep the DC path and open the loop for AC. The summing
* nodes take vcmi through inductors too, because with 1 Gohm the gate
* leakage of the input pair could pull the OTA inputs down to 0.32 V.
iref1  vdd   iref1 20u
xcore1 vdd vss iref1 en vcm ia inb oa ob vcmi1 vbn1 cmfb1 cmfb1 vss vdd core
xamp1p vdd vss vcm sa ob ob ph2 ph2b amplify
xamp1n vdd vss vcm sb oa oa ph2 ph2b amplify
lbra   sa    ia    1g
lbrb   sb    inb   1g
cinja  ia    inja  1
cinjb  inb   injb  1
vinja  inja  0     dc 0 ac 0.5
vinjb  injb  0     dc 0 ac -0.5
ldca   vcmi1 sa    1g
ldcb   vcmi1 sb    1g

* ---- CMFB loops, opened between cmfb_out and cmfb_in ----------------------------------
* Each loop carries a probe for double injection: a voltage source from the
* CMFB output side, then a current source into the node and a 0 V source
* that reads the current into the sink gates. The two injections run one
* after the other, and the loop gain is formed from both, so the high
* impedance of cmfb_out and the gate load of cmfb_in both stay in the loop.

* ph2: amplify configuration, about 0.95 pF per output
iref2  vdd   iref2 20u
xcore2 vdd vss iref2 en vcm sc2 sd2 oc2 od2 vcmi2 vbn2 y2 x2 vss vdd core
xamp2p vdd vss vcm sc2 od2 od2 ph2 ph2b amplify
xamp2n vdd vss vcm sd2 oc2 oc2 ph2 ph2b amplify
ldc2a  vcmi2 sc2   1g
ldc2b  vcmi2 sd2   1g
vti2   m2    y2    dc 0 ac 1
iti2   0     m2    dc 0 ac 0
vsx2   m2    x2    0

* ph1: summing nodes reset to vcmi, outputs shorted, 0.2 pF per output
iref3  vdd   iref3 20u
xcore3 vdd vss iref3 en vcm se3 sf3 oe3 of3 vcmi3 vbn3 y3 x3 ph2 ph2b core
xswr3a vdd vss se3 vcmi3 ph2 ph2b tgate wn=8u wp=16u
xswr3b vdd vss sf3 vcmi3 ph2 ph2b tgate wn=8u wp=16u
xcl3a  oe3   vss             cap_cmim w=11u l=11u
xcl3b  of3   vss             cap_cmim w=11u l=11u
vti3   m3    y3    dc 0 ac 1
iti3   0     m3    dc 0 ac 0
vsx3   m3    x3    0

.nodeset v(oa)=0.55 v(ob)=0.55 v(oc2)=0.55 v(od2)=0.55 v(oe3)=0.55 v(of3)=0.55

* The plain Newton start is taken back for this deck. With noopiter the
* three cores' operating point at ss_cold found no solution by gmin or
* source stepping, and the transient fallback ran past the bench's limit.
.option noopiter=0

.control
* voltage injection
ac dec 40 1e3 3e9
let tamp = -(v(sa) - v(sb)) / (v(ia) - v(inb))
let tv2 = -v(y2) / v(x2)
let tv3 = -v(y3) / v(x3)

* current injection
alter @vti2[acmag] = 0
alter @vti3[acmag] = 0
alter @iti2[acmag] = 1
alter @iti3[acmag] = 1
ac dec 40 1e3 3e9
let ti2 = i(vti2) / i(vsx2)
let ti3 = i(vti3) / i(vsx3)
let tcm2 = (ac1.tv2 * ti2 - 1) / (ac1.tv2 + ti2 + 2)
let tcm3 = (ac1.tv3 * ti3 - 1) / (ac1.tv3 + ti3 + 2)
let tamp = ac1.tamp

let mamp = db(tamp)
let mcm2 = db(tcm2)
let mcm3 = db(tcm3)
* phase taken into (-360, 0] before the margin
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
meas ac t0cm2 find mcm2 at=1e3
meas ac t0cm3 find mcm3 at=1e3
let pm_amplify_deg = pm_amp
let pm_cmfb_deg = min(pm_c2, pm_c3)
echo "pm_amplify_deg = $&pm_amplify_deg"
echo "pm_cmfb_ph2_deg = $&pm_c2"
echo "pm_cmfb_ph1_deg = $&pm_c3"
echo "pm_cmfb_deg = $&pm_cmfb_deg"

* loop gains for the datasheet
set wr_singlescale
set wr_vecnames
wrdata stability.dat mamp pamp mcm2 pcm2 mcm3 pcm3
.endc
