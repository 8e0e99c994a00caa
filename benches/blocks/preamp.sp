* preamp block bench: gain, pole, power and noise
* ------------------------------------------------------------------------------
* preamp.sp   preamplifier gain, pole, power and noise
* ------------------------------------------------------------------------------

.include $ROOT/spice/preamp.spice
.include $ROOT/spice/strongarm.spice

* supplies
vvss   vss    0      0
vvdd   vdd    0      {vdd}
vvdda  vdda   0      {vdd}

* bias
* A diode-connected unit stands in for the bias block.
ibias  vdd    vbn    10u
xmbias vbn    vbn    vss  vss sg13_lv_nmos w=2u l=1u ng=1

* inputs through 50 ohm
* vdiff sits between the two input sources so that .ac and .noise refer to
* the differential input.
vcm    inn_s  0      0.55
vdiff  inp_s  inn_s  0 ac 1
rinp   inp_s  inp    50
rinn   inn_s  inn    50
ven    en_s   0      {vdd}
ren    en_s   en     50

* preamplifier
xpre   vdda   vss    inp  inn  outp outn vbn en preamp

* zero comparator load, held in reset
vref   ref_s  0      0.55
rref   ref_s  ref    50
xcmp   vdd    vss    outp outn ref  ref  vss q qb strongarm

.option sparse

* temperature probe for the latch noise estimate
btemp  kelvin 0      v='temper + 273.15'

.control
op
let power_uw = -i(vvdda)*v(vdda)*1e6
let out_cm_v = (v(outp)+v(outn))/2
echo "power_uw = $&power_uw"
echo "out_cm_v = $&out_cm_v"

* large inputs
* The output must keep its sign over the full +-0.4 V input range.
dc vdiff -0.4 0.4 0.01
let swing = v(outp) - v(outn)
meas dc swing_low_v  find swing at=-0.4
meas dc swing_high_v find swing at=0.4
meas dc swing_min_v  min swing from=0.01 to=0.4
echo "swing_min_v = $&swing_min_v"

ac dec 40 10k 10g
let mag = abs(v(outp)-v(outn))
let gain = mag[0]
meas ac f3db when mag=gain/sqrt(2) fall=1
let pole_mhz = f3db/1e6
echo "gain = $&gain"
set gain_value = $&gain
echo "pole_mhz = $&pole_mhz"

noise v(outp,outn) vdiff dec 40 1k 10g
setplot noise2
let onoise_uv = onoise_total*1e6
let preamp_uv = onoise_uv/$gain_value

* latch noise estimate
* ngspice has no noise analysis for the clocked latch, so its input noise is
* taken from the integration-phase estimate 4kT gamma/(gm/Id Cx Vt) with
* gamma 1, gm/Id 8, Cx 60 fF and Vt 0.45 V, then divided by the gain.
setplot op1
let kelvin = v(kelvin)
let latch_uv = sqrt(4*1.380649e-23*kelvin/(8*60e-15*0.45))*1e6
let noise_uv = sqrt(noise2.preamp_uv^2 + (latch_uv/$gain_value)^2)
echo "preamp_noise_uv = $&noise2.preamp_uv"
echo "latch_noise_uv = $&latch_uv"
echo "noise_uv = $&noise_uv"
.endc

.end
