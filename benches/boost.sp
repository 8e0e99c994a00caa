* boost.sp   loop gain of the cascode boost amplifiers at both ends of the swing
.option vntol=1e-10 abstol=1e-15

* ------------------------------------------------------------------------------
* Supplies and output level
* ------------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vcm     vcm   0     0.55
ven     en    0     {vdd}
vdiff   dif   0     0.4

* ------------------------------------------------------------------------------
* OTA in its amplify loop
* ------------------------------------------------------------------------------

* core_open is the extracted core with the sense gates of the boost
* amplifiers of outn moved to their own ports, written by reufold.boost. The
* sensed nodes sinkn and foldn and those gates are ports, and the caller
* joins or opens them.
.subckt loop vdd vss vcm en dif nsense sinkn psense foldn
iref    vdd   iref  20u
xcore   vdd vss iref en vcm inp inn outp outn vcmi vbn cmfb cmfb vss vdd nsense sinkn psense foldn core_open

* Amplify-phase load: Cf back to the input, Cs, trim array and wiring as one
* capacitor to vcm, and the next stage with the preamp on each output. The
* 1 Gohm resistors set the output to 2 v(dif) at DC only.
esrcp   srcp  0     vol='2*v(vcmi) - v(vcm) + 0.5*v(dif)'
esrcn   srcn  0     vol='2*v(vcmi) - v(vcm) - 0.5*v(dif)'
rinp    srcp  inp   1g
rinn    srcn  inn   1g
rfbp    outn  inp   1g
rfbn    outp  inn   1g
xcfp    inp   outn  cap_cmim w=18.205u l=18.205u
xcfn    inn   outp  cap_cmim w=18.205u l=18.205u
xcsp    inp   vcm   cap_cmim w=18.5u   l=18.5u
xcsn    inn   vcm   cap_cmim w=18.5u   l=18.5u
xclp    outp  0     cap_cmim w=19.4u   l=19.4u
xcln    outn  0     cap_cmim w=19.4u   l=19.4u
.ends loop

* ------------------------------------------------------------------------------
* Opened loops
* ------------------------------------------------------------------------------

* Each loop is opened at the sense pin of the boost amplifier of outn, where
* a gate meets the low impedance of a cascode source, with a series source
* (voltage injection) and a shunt source (current injection). Both keep the
* operating point and every load, and the pair of them gives the loop gain
* without the error of either alone. The other loop of the copy is closed.
xloopn  vdd 0 vcm en dif nx ny pc pc loop
vtn     nx    ny    dc 0 ac 1
itn     0     nx    dc 0 ac 0
xloopp  vdd 0 vcm en dif nc nc px py loop
vtp     px    py    dc 0 ac 1
itp     0     px    dc 0 ac 0

* ------------------------------------------------------------------------------
* Loop gain at both ends of the swing
* ------------------------------------------------------------------------------

* Double injection: T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(y) / v(x)
* under voltage injection and Ti = i(vt) / (1 - i(vt)) under current
* injection, i(vt) being the current into the sensed node. A differential
* output of +0.4 V puts outn, which the opened loops serve, at the low end.
.control
foreach level 0.4 -0.4
  alter vdiff dc = $level

  * voltage injection
  alter @vtn[acmag] = 1
  alter @vtp[acmag] = 1
  alter @itn[acmag] = 0
  alter @itp[acmag] = 0
  ac dec 40 1e4 1e10
  set vplot = $curplot
  let tvn = -v(ny) / v(nx)
  let tvp = -v(py) / v(px)

  * current injection
  alter @vtn[acmag] = 0
  alter @vtp[acmag] = 0
  alter @itn[acmag] = 1
  alter @itp[acmag] = 1
  ac dec 40 1e4 1e10
  let tin = i(vtn) / (1 - i(vtn))
  let tip = i(vtp) / (1 - i(vtp))

  * loop gain and margins
  let tn = ({$vplot}.tvn * tin - 1) / ({$vplot}.tvn + tin + 2)
  let tp = ({$vplot}.tvp * tip - 1) / ({$vplot}.tvp + tip + 2)
  let mn = db(tn)
  let mp = db(tp)
  let qn = cph(tn) * 180 / pi
  let qp = cph(tp) * 180 / pi
  let phn = 180 + qn - 360 * ceil(qn / 360)
  let php = 180 + qp - 360 * ceil(qp / 360)
  meas ac fn when mn=0 fall=1
  meas ac fp when mp=0 fall=1
  meas ac pmn find phn when mn=0 fall=1
  meas ac pmp find php when mp=0 fall=1
  meas ac dcn find mn at=1e4
  meas ac dcp find mp at=1e4

  if $level > 0
    let ugf_nboost_low_mhz = fn / 1e6
    let ugf_pboost_low_mhz = fp / 1e6
    let pm_nboost_low_deg = pmn
    let pm_pboost_low_deg = pmp
    let gain_nboost_low_db = dcn
    let gain_pboost_low_db = dcp
    echo "ugf_nboost_low_mhz = $&ugf_nboost_low_mhz"
    echo "ugf_pboost_low_mhz = $&ugf_pboost_low_mhz"
    echo "pm_nboost_low_deg = $&pm_nboost_low_deg"
    echo "pm_pboost_low_deg = $&pm_pboost_low_deg"
    echo "gain_nboost_low_db = $&gain_nboost_low_db"
    echo "gain_pboost_low_db = $&gain_pboost_low_db"
    set pmnlow = "$&pmn"
    set pmplow = "$&pmp"
  else
    let ugf_nboost_high_mhz = fn / 1e6
    let ugf_pboost_high_mhz = fp / 1e6
    let pm_nboost_high_deg = pmn
    let pm_pboost_high_deg = pmp
    let gain_nboost_high_db = dcn
    let gain_pboost_high_db = dcp
    echo "ugf_nboost_high_mhz = $&ugf_nboost_high_mhz"
    echo "ugf_pboost_high_mhz = $&ugf_pboost_high_mhz"
    echo "pm_nboost_high_deg = $&pm_nboost_high_deg"
    echo "pm_pboost_high_deg = $&pm_pboost_high_deg"
    echo "gain_nboost_high_db = $&gain_nboost_high_db"
    echo "gain_pboost_high_db = $&gain_pboost_high_db"
    let pm_nboost_deg = ($pmnlow + pmn - abs($pmnlow - pmn)) / 2
    let pm_pboost_deg = ($pmplow + pmp - abs($pmplow - pmp)) / 2
    echo "pm_nboost_deg = $&pm_nboost_deg"
    echo "pm_pboost_deg = $&pm_pboost_deg"
  end
end
.endc
