* bootstrap block bench: on-resistance, tracking and device stress
* ------------------------------------------------------------------------------
* bootstrap.sp   bootstrap switch resistance, tracking and stress
* ------------------------------------------------------------------------------

.include $ROOT/spice/bootstrap.spice
.include $ROOT/spice/nonoverlap.spice
.include $ROOT/spice/tgate.spice

* supplies
vvss   vss    0      0
vvdd   vdd    0      {vdd}

* sampling clock
* The switches take track and trackb from the stage's own gates: clk through
* 50 ohm into the clock generator, its ph1 gated with calb by an and2 and
* inverted by an inv_2, with the other ph1 loads of the stage. clk rises at
* 50 ns, so the boost capacitor charges first.
vclk   clk_s  0      pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rclk   clk_s  clk    50
xclock vdd    vss    clk vdd ph1 ph1b ph1e ph1eb ph2 ph2b nonoverlap
xtrack ph     ph1    vdd vdd vss sg13g2_and2_1
xtrkb  phb    ph     vdd vss sg13g2_inv_2
xcalz  calz   ph1    vss vdd vss sg13g2_and2_1
xcalp  calp   ph1    vss vdd vdd vss sg13g2_and3_1
xcaln  caln   ph1    vss vss vdd vss sg13g2_and3_1
xshort vdd    vss    vss vss ph1 ph1b tgate wn=4u wp=8u

* inputs through 50 ohm
* The tracking input steps from 0.35 V to 0.75 V in the off phase before
* the second sample.
vlow   low_s  0      0.35
vmid   mid_s  0      0.55
vhigh  high_s 0      0.75
vstep  step_s 0      pwl(0 0.35 110n 0.35 110.2n 0.75)
rlow   low_s  inlow  50
rmid   mid_s  inmid  50
rhigh  high_s inhigh 50
rstep  step_s instep 50

* bottom-plate loads
vvcm   vcm_s  0      0.55
rvcm   vcm_s  vcm    50
xclow  vcm    outlow  cap_cmim w=18u l=18u
xcmid  vcm    outmid  cap_cmim w=18u l=18u
xchigh vcm    outhigh cap_cmim w=18u l=18u
xcstep vcm    outstep cap_cmim w=18u l=18u

* test current
* 10 uA flows from each output back through its switch late in the second
* sample, and the drop across the switch gives its resistance.
itlow  0      outlow  pulse(0 10u 170n 0.5n 0.5n 26n 1u)
itmid  0      outmid  pulse(0 10u 170n 0.5n 0.5n 26n 1u)
ithigh 0      outhigh pulse(0 10u 170n 0.5n 0.5n 26n 1u)

* switches
xlow   vdd vss inlow  outlow  ph phb bootstrap
xmid   vdd vss inmid  outmid  ph phb bootstrap
xhigh  vdd vss inhigh outhigh ph phb bootstrap
xstep  vdd vss instep outstep ph phb bootstrap

.option sparse

.control
save inlow outlow inmid outmid inhigh outhigh instep outstep ph phb vdd
+ xlow.gate xlow.top xlow.bot xlow.ctl xlow.mid xlow.slow
+ xmid.gate xmid.top xmid.bot xmid.ctl xmid.mid xmid.slow
+ xhigh.gate xhigh.top xhigh.bot xhigh.ctl xhigh.mid xhigh.slow
+ xstep.gate xstep.top xstep.bot xstep.ctl xstep.mid xstep.slow
tran 5p 250n

* on-resistance
let drop_low  = v(outlow)-v(inlow)
let drop_mid  = v(outmid)-v(inmid)
let drop_high = v(outhigh)-v(inhigh)
let error_step = abs(v(outstep)-v(instep))
meas tran loaded_low  avg drop_low  from=185n to=195n
meas tran loaded_mid  avg drop_mid  from=185n to=195n
meas tran loaded_high avg drop_high from=185n to=195n
meas tran idle_low    avg drop_low  from=160n to=168n
meas tran idle_mid    avg drop_mid  from=160n to=168n
meas tran idle_high   avg drop_high from=160n to=168n
let ron_low  = (loaded_low  - idle_low)/10u
let ron_mid  = (loaded_mid  - idle_mid)/10u
let ron_high = (loaded_high - idle_high)/10u
let ron_ohm  = ron_low
let ron_ohm  = ron_ohm + (ron_mid-ron_ohm)*(ron_mid gt ron_ohm)
let ron_ohm  = ron_ohm + (ron_high-ron_ohm)*(ron_high gt ron_ohm)
let ron_tau_ns = ron_ohm*0.5p*1e9
echo "ron_low_ohm = $&ron_low"
echo "ron_mid_ohm = $&ron_mid"
echo "ron_high_ohm = $&ron_high"
echo "ron_ohm = $&ron_ohm"
echo "ron_tau_ns = $&ron_tau_ns"

* tracking at the end of the sample
meas tran track_err find error_step at=196.5n
let tracking_error_mv = track_err*1e3
echo "tracking_error_mv = $&tracking_error_mv"

* turn-off
let half = v(vdd)[0]/2
set half = "$&half"
meas tran t_ph_fall   when v(ph)=$half fall=2
meas tran t_gate_fall when v(xhigh.gate)=$half fall=2
let turn_off_ns = (t_gate_fall - t_ph_fall)*1e9
echo "turn_off_ns = $&turn_off_ns"

* device stress
* Every pair among drain, gate and source of every device, and both plates
* of every capacitor, over the whole run in all four switches, less vdd.
* The bulk is left out: an NMOS gate at vdd plus the input sits above its
* grounded bulk by design, with the channel between them.
let stress = -1
let boost_peak_v = 0
foreach side low mid high step
  let g  = v(x{$side}.gate)
  let t  = v(x{$side}.top)
  let b  = v(x{$side}.bot)
  let c  = v(x{$side}.ctl)
  let m  = v(x{$side}.mid)
  let s  = v(x{$side}.slow)
  let vi = v(in{$side})
  let vo = v(out{$side})
  let vd = v(vdd)
  let vp = v(ph)
  let vn = v(phb)
  let z  = 0*vd
  let peak = vecmax(g)
  let boost_peak_v = boost_peak_v + (peak-boost_peak_v)*(peak gt boost_peak_v)
  foreach pair vo-g g-vi vo-vi vd-g g-t vd-t b-s s-z b-z vn-s g-vd vd-m g-m m-vn vn-z m-z b-g g-vi b-vi g-c c-t g-t c-vp vp-vd c-vd c-vp vp-b c-b t-b c-z
    let value = vecmax(abs($pair) - vd)
    let stress = stress + (value-stress)*(value gt stress)
  end
end
let overstress_mv = stress*1e3
echo "boost_peak_v = $&boost_peak_v"
echo "overstress_mv = $&overstress_mv"
.endc

.end
