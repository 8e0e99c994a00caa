* bootstrap block bench: on-resistance, tracking and device stress
* ------------------------------------------------------------------------------
* bootstrap.sp   bootstrap switch resistance, tracking and stress
* ------------------------------------------------------------------------------

.include $ROOT/spice/bootstrap.spice

* supplies
vvss   vss    0      0
vvdd   vdd    0      {vdd}

* sampling clock
* ph is high for 47 ns of each 100 ns period and starts low so that the
* boost capacitor charges first.
vph    ph_s   0      pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
vphb   phb_s  0      pulse({vdd} 0 50n 0.2n 0.2n 46.8n 100n)
rph    ph_s   ph     50
rphb   phb_s  phb    50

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
save inlow outlow inmid outmid inhigh outhigh instep outstep ph phb
+ xhigh.gate xhigh.top xhigh.bot xhigh.ctl xhigh.mid vdd
tran 20p 250n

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
echo "ron_low_ohm = $&ron_low"
echo "ron_mid_ohm = $&ron_mid"
echo "ron_high_ohm = $&ron_high"
echo "ron_ohm = $&ron_ohm"

* tracking at the end of the sample
meas tran track_err find error_step at=196.5n
let tracking_error_mv = track_err*1e3
echo "tracking_error_mv = $&tracking_error_mv"

* turn-off
meas tran t_ph_fall   when v(ph)=0.6 fall=2
meas tran t_gate_fall when v(xhigh.gate)=0.6 fall=2
let turn_off_ns = (t_gate_fall - t_ph_fall)*1e9
echo "turn_off_ns = $&turn_off_ns"

* device stress at the 0.75 V input
let g  = v(xhigh.gate)
let t  = v(xhigh.top)
let b  = v(xhigh.bot)
let c  = v(xhigh.ctl)
let m  = v(xhigh.mid)
let vi = v(inhigh)
let vo = v(outhigh)
let vd = v(vdd)
let vp = v(ph)
let vn = v(phb)
let vgs = abs(g-vo)
let vgs = vgs + (abs(g-vi)-vgs)*(abs(g-vi) gt vgs)
let gate_stress = vecmax(vgs)
foreach term abs(g-t) abs(g-vd) abs(vn-b) abs(vd-g) abs(vd-m) abs(vn-m) abs(g-b) abs(c-t) abs(c-g) abs(vp-c) abs(vp-vd) abs(vp-b)
  let value = vecmax($term)
  let gate_stress = gate_stress + (value-gate_stress)*(value gt gate_stress)
end
let drain_stress = vecmax(abs(vo-vi))
foreach term abs(vd-t) abs(b) abs(g-m) abs(m) abs(b-vi) abs(g-t) abs(c-vd) abs(c-b)
  let value = vecmax($term)
  let drain_stress = drain_stress + (value-drain_stress)*(value gt drain_stress)
end
let gate_peak = vecmax(g)
echo "boost_peak_v = $&gate_peak"
echo "vgs_max_v = $&gate_stress"
echo "vds_max_v = $&drain_stress"
.endc

.end
