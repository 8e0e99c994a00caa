* zero comparison: residue at which the calibration's zero decision flips, both polarities
* ------------------------------------------------------------------------------
* zero.sp   zero comparison error in the calibration timing
* ------------------------------------------------------------------------------

.include $ROOT/spice/preamp.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tgate.spice
.include $ROOT/spice/nonoverlap.spice

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------

vvss    vss   0  0
vvdd    vdd   0  {vdd}
vvcm    vcm   0  0.55
ven     ens   0  {vdd}
ren     ens   en 50
vcal    cal   0  {vdd}

* ------------------------------------------------------------------------------
* Clocks, as benches/calibration.sp drives the stage
* ------------------------------------------------------------------------------

* The runs start 5 ns before clk falls, at the end of a sampling phase,
* from an operating point with clk high. clk falls at 5 ns and rises at
* 55.2 ns, 49.8 ns low as in the calibration bench, and falls again at 105
* ns.
vclk    clks  0  pulse({vdd} 0 5n 200p 200p 49.8n 100n)
rclk    clks  clk 50
xclock  vdd vss clk en ph1 ph1b ph1e ph1eb ph2 ph2b nonoverlap

* The stage's loads on the clock generator, so that its edges and gaps are
* the stage's: the switches on each phase (a and b at vcm), the next
* stage's switches and the gates that read the phases, in calibration.
xcalb   calb  cal               vdd vss sg13g2_inv_1
xtrack  track ph1 calb          vdd vss sg13g2_and2_1
xcalz   calz  ph1 cal           vdd vss sg13g2_and2_1
xcalp   calp  ph1 cal calb      vdd vss sg13g2_and3_1
xcaln   caln  ph1 cal cal       vdd vss sg13g2_and3_1
xlshort vdd vss vcm vcm ph1 ph1b tgate wn=4u wp=8u
xlbp    vdd vss vcm vcm ph1 ph1b tgate wn=2u wp=4u
xlbn    vdd vss vcm vcm ph1 ph1b tgate wn=2u wp=4u
xlrsp   vdd vss vcm vcm ph1e ph1eb tgate wn=8u wp=16u
xlrsn   vdd vss vcm vcm ph1e ph1eb tgate wn=8u wp=16u
xltrp   vdd vss vcm vcm ph1e ph1eb tgate wn=1u wp=2u
xltrn   vdd vss vcm vcm ph1e ph1eb tgate wn=1u wp=2u
xsubd1  ph1ed ph1eb             vdd vss sg13g2_inv_1
xlfbp   vdd vss vcm vcm ph2 ph2b tgate wn=8u wp=16u
xlfbn   vdd vss vcm vcm ph2 ph2b tgate wn=8u wp=16u
xlsp    vdd vss vcm vcm ph2 ph2b tgate wn=4u wp=8u
xlsn    vdd vss vcm vcm ph2 ph2b tgate wn=4u wp=8u
xldp    selpb cal  ph2          vdd vss sg13g2_nand2_1
xldn    selnb vss  ph2          vdd vss sg13g2_nand2_1
xldz    selzb vss  ph2          vdd vss sg13g2_nand2_1

* ------------------------------------------------------------------------------
* One polarity: residue source and zero comparison
* ------------------------------------------------------------------------------

* Both polarities run in the same transient, each in its own copy with its
* own bias block, so that one bisection step costs one transient. The copies
* share only the clock generator and the supplies.
*
* The residue source is the stage's outputs seen from the preamp: the
* amplify loop's closed-loop output impedance, 1.65 kohm a side at low
* frequency (3.35 kohm differential at ss_hot, 2.6 kohm at tt), with the
* loop's closed-loop time constant, residue_tau. A kick from the preamp or
* the latch lands on that impedance as it would on the stage's outputs.
*
* The Thevenin source is 0 in ph1, when the stage's outputs are shorted.
* When ph2 rises it carries a 1 ns pulse that lifts the outputs by about
* 180 mV, the jump of the stage's outputs at ss_hot in calibration, which
* then decays with residue_tau as the stage's does, and it settles to
* delta. The jump's sign is the polarity's: positive for pol 0, negative for
* pol 1. The 5 ns given here is the slowest stage's, at ss_hot. The model
* runs the bench with each corner's own time constant from its loop deck,
* because at tt, ss_cold and ff_cold the outputs are 3 to 5 times closer to
* their final value 20 ns in, and 5 ns reads the error there 10 times high.
.param tph2 = 7n
.param residue_tau = 4.95n
.param jump = {0.182 / (1 - exp(-1e-9 / residue_tau))}
.param rsource = 1.65k
.param csource = {residue_tau / rsource}
.param rampstart = 1

vjump   jmp   0  pwl(0 0 {tph2} 0 {tph2 + 0.2n} {jump} {tph2 + 1n} {jump} {tph2 + 1.2n} 0)
vstep   stp   0  pwl(0 0 {tph2} 0 {tph2 + 1.2n} 1)

.subckt zcopy vdd vss iref en cal calb ph2 ph2b jmp stp dlt cmp sign=1
bdiff   ediff 0  v = {sign} * v(jmp) + v(stp) * v(dlt)
bep     eps   0  v = 0.55 + v(ediff) / 2
ben     ens   0  v = 0.55 - v(ediff) / 2
rsp     eps   voutp {rsource}
rsn     ens   voutn {rsource}
csp     voutp 0  {csource}
csn     voutn 0  {csource}
xwop    voutp vss               cparasitic c=30f
xwon    voutn vss               cparasitic c=30f
vcm     vcm   0  0.55
xbias   vdd vss iref en vbn vbnc vbp vbpc vcmi bias

* zero comparison, as in the stage
xpreen  preen en cal            vdd vss sg13g2_and2_1
xpre    vdd vss voutp voutn prep pren vbn preen preamp
xzero   vdd vss prep pren vcm vcm ph2b cmp cmpb strongarm
xmrch   pramp ph2  vdd   vdd    sg13_lv_pmos w=1u l=2u ng=1
xmrsw   pramp ph2  psrc  vss    sg13_lv_nmos w=1u l=0.13u ng=1
xmrsa   psrc  vbn  pmid  vss    sg13_lv_nmos w=2u l=1u ng=1
xmrsb   pmid  vbn  vss   vss    sg13_lv_nmos w=2u l=1u ng=1
xcramp  pramp vss               cap_cmim w=13.5u l=13.5u
xprmb   prmb  pramp             vdd vss sg13g2_inv_1
xprst   prst  prmb  calb        vdd vss sg13g2_nor2_1
xprstb  prstb prst              vdd vss sg13g2_inv_1
xpshort vdd vss prep pren prst prstb tgate wn=4u wp=8u
.ends zcopy

iref0   vdd   iref0 20u
iref1   vdd   iref1 20u
vdelta0 dlt0  0  dc 0
vdelta1 dlt1  0  dc 0
xz0     vdd vss iref0 en cal calb ph2 ph2b jmp stp dlt0 cmp0 zcopy sign=1
xz1     vdd vss iref1 en cal calb ph2 ph2b jmp stp dlt1 cmp1 zcopy sign=-1

* The operating point is the end of a sampling phase: the outputs and the
* preamp shorted, the latch holding a positive decision and the reset ramp
* at the level that the first run finds one period on.
.ic v(xz0.pramp)={rampstart * vdd} v(xz1.pramp)={rampstart * vdd}
+   v(xz0.xzero.outp)=0 v(xz0.xzero.outn)={vdd} v(cmp0)={vdd} v(xz0.cmpb)=0
+   v(xz1.xzero.outp)=0 v(xz1.xzero.outn)={vdd} v(cmp1)={vdd} v(xz1.cmpb)=0

* At tt the bisection ends within 1.5 uV of the run at reltol=1e-5, which
* takes twice as long.
.option sparse noinit

.save v(vdd) v(ph2) v(ph2b) v(cmp0) v(cmp1) v(xz0.pramp) v(xz0.prst)
+ v(xz0.voutp) v(xz0.voutn) v(xz0.prep) v(xz0.pren)
+ v(xz1.voutp) v(xz1.voutn) v(xz1.prep) v(xz1.pren)

.control
* Probe: one clock period, for the time of the measured ph2 and the reset
* ramp's level one period on, which starts the runs in the periodic state.
tran 100p 100n 0 1n
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran t_ph2 when v(ph2)=$half rise=1
meas tran ramp_end find v(xz0.pramp) at=100n
meas tran t_fall when v(ph2)=$half fall=1
meas tran t_close when v(xz0.prst)=$half rise=1 td=50n
let close = (t_close - t_fall) * 1e9
set s_close = "$&close"
let ramp_start = ramp_end / v(vdd)[0]
set tph2 = "$&t_ph2"
set ramp_start = "$&ramp_start"
alterparam tph2 = $tph2
alterparam rampstart = $ramp_start
reset
setplot const
destroy all
let half = $half

* Bisection over delta, both polarities at once: the two ends of +-1 mV
* first, which must read negative and positive, then 9 halvings, to 4 uV.
let lo0 = -1e-3
let hi0 = 1e-3
let lo1 = -1e-3
let hi1 = 1e-3
let r_lo0 = 0
let r_hi0 = 0
let r_lo1 = 0
let r_hi1 = 0
let ok0 = 1
let ok1 = 1
let n = 0
repeat 11
  if n = 0
    let x0 = lo0
    let x1 = lo1
  else
    if n = 1
      let x0 = hi0
      let x1 = hi1
    else
      let x0 = (lo0 + hi0) / 2
      let x1 = (lo1 + hi1) / 2
    end
  end
  set xs0 = "$&x0"
  set xs1 = "$&x1"
  alter vdelta0 dc = $xs0
  alter vdelta1 dc = $xs1
  tran 100p 59.5n 0 1n
  meas tran t_start find v(xz0.pramp) at=0
  meas tran t_rise when v(ph2)=$half rise=1
  meas tran t_latch when v(ph2b)=$half rise=1 td=50n
  meas tran t_release when v(xz0.prst)=$half fall=1
  let t42 = t_rise + 42e-9
  set t42s = "$&t42"
  let res0 = v(xz0.voutp) - v(xz0.voutn)
  let pre0 = v(xz0.prep) - v(xz0.pren)
  meas tran r_at0 find res0 when v(ph2b)=$half rise=1 td=50n
  meas tran p_at0 find pre0 when v(ph2b)=$half rise=1 td=50n
  meas tran r_420 find res0 at=$t42s
  let dec0 = v(cmp0)[length(v(cmp0)) - 1]
  let settle0 = (r_at0 - r_420) * 1e6
  set s_dec0 = "$&dec0"
  set s_r0 = "$&r_at0"
  set s_p0 = "$&p_at0"
  set s_settle0 = "$&settle0"
  let res1 = v(xz1.voutp) - v(xz1.voutn)
  let pre1 = v(xz1.prep) - v(xz1.pren)
  meas tran r_at1 find res1 when v(ph2b)=$half rise=1 td=50n
  meas tran p_at1 find pre1 when v(ph2b)=$half rise=1 td=50n
  meas tran r_421 find res1 at=$t42s
  let dec1 = v(cmp1)[length(v(cmp1)) - 1]
  let settle1 = (r_at1 - r_421) * 1e6
  set s_dec1 = "$&dec1"
  set s_r1 = "$&r_at1"
  set s_p1 = "$&p_at1"
  set s_settle1 = "$&settle1"
  let delay = (t_latch - t_rise) * 1e9
  let release = (t_release - t_rise) * 1e9
  set s_delay = "$&delay"
  set s_release = "$&release"
  set s_start = "$&t_start"
  setplot const
  destroy all
  let dec = $s_dec0
  let r = $s_r0
  if n = 0
    if dec > half
      let ok0 = 0
    end
    let r_lo0 = r
    let p_lo0 = $s_p0
  end
  if n = 1
    if dec < half
      let ok0 = 0
    end
    let r_hi0 = r
    let p_hi0 = $s_p0
  end
  if n > 1
    if dec > half
      let hi0 = x0
      let r_hi0 = r
    else
      let lo0 = x0
      let r_lo0 = r
    end
  end
  let dec = $s_dec1
  let r = $s_r1
  if n = 0
    if dec > half
      let ok1 = 0
    end
    let r_lo1 = r
    let p_lo1 = $s_p1
  end
  if n = 1
    if dec < half
      let ok1 = 0
    end
    let r_hi1 = r
    let p_hi1 = $s_p1
  end
  if n > 1
    if dec > half
      let hi1 = x1
      let r_hi1 = r
    else
      let lo1 = x1
      let r_lo1 = r
    end
  end
  echo "step $&n ramp $s_start pol0 $xs0 $s_r0 $s_p0 $s_dec0 pol1 $xs1 $s_r1 $s_p1 $s_dec1"
  let n = n + 1
end

* residue at which the preamp output crosses zero at the latch instant, from
* the two ends: the part of the error that the preamp carries
let pre_zero0 = (r_lo0 - p_lo0 * (r_hi0 - r_lo0) / (p_hi0 - p_lo0)) * 1e6
let pre_zero1 = (r_lo1 - p_lo1 * (r_hi1 - r_lo1) / (p_hi1 - p_lo1)) * 1e6
let err = (r_lo0 + r_hi0) / 2 * 1e6
if ok0 = 0
  let err = 1000
end
set err0 = "$&err"
let err = (r_lo1 + r_hi1) / 2 * 1e6
if ok1 = 0
  let err = 1000
end
set err1 = "$&err"

echo "zero_error_pol0_uv = $err0"
echo "zero_error_pol1_uv = $err1"
echo "latch_delay_ns = $s_delay"
echo "preamp_zero_pol0_uv = $&pre_zero0"
echo "preamp_zero_pol1_uv = $&pre_zero1"
echo "release_ns = $s_release"
echo "short_close_ns = $s_close"
echo "residue_move_pol0_uv = $s_settle0"
echo "residue_move_pol1_uv = $s_settle1"
.endc

.end
