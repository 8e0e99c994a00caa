* preamp block bench: gain, pole, power, noise and settling after the reset
* ------------------------------------------------------------------------------
* preamp.sp   preamplifier gain, pole, power, noise and settling
* ------------------------------------------------------------------------------

.include $ROOT/spice/preamp.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tgate.spice

* supplies
vvss   vss    0      0
vvdd   vdd    0      {vdd}
vvdda  vdda   0      {vdd}

* bias block from the bench reference
iref   vdd    iref   20u
xbias  vdd    vss    iref en vbn vbnc vbp vbpc vcmi bias

* inputs through 50 ohm
* vdiff sits between the two input sources so that .ac and .noise refer to
* the differential input.
vcm    inn_s  0      0.55
vdiff  inp_s  inn_s  0 ac 1
rinp   inp_s  inp    50
rinn   inn_s  inn    50
ven    en_s   0      {vdd}
ren    en_s   en     50

* preamplifier, zero latch load in reset
xpre   vdda   vss    inp  inn  outp outn vbn en preamp
vref   ref_s  0      0.55
rref   ref_s  ref    50
xcmp   vdd    vss    outp outn ref  ref  vss q qb strongarm

* ------------------------------------------------------------------------------
* Settling after the calibration reset
* ------------------------------------------------------------------------------

* ph2 rises at 100 ns through the kit's inverters, as in the clock generator.
* The output short and its ramp delay are copies of the stage's own. The
* residue jumps by 0.2 V when ph2 rises and reaches 41 mV after 10 ns. The
* second copy jumps the other way, as the jump reverses with the polarity.
vph2   ph2_s  0      pwl(0 0 100n 0 100.2n {vdd})
rph2   ph2_s  ph2i   50
xph2a  ph2b   ph2i   vdd vss sg13g2_inv_4
xph2b  ph2    ph2b   vdd vss sg13g2_inv_4
vcalb  calb   0      0
xmrch  pramp  ph2    vdd   vdd sg13_lv_pmos w=1u l=2u ng=1
xmrsw  pramp  ph2    psrc  vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrsa  psrc   vbn    pmid  vss sg13_lv_nmos w=2u l=1u ng=1
xmrsb  pmid   vbn    vss   vss sg13_lv_nmos w=2u l=1u ng=1
xcramp pramp  vss    cap_cmim w=13.5u l=13.5u
xprmb  prmb   pramp  vdd vss sg13g2_inv_1
xprst  prst   prmb   calb vdd vss sg13g2_nor2_1
xprstb prstb  prst   vdd vss sg13g2_inv_1

vsup   sup_s  snn_s  pwl(0 0 100.2n 0 101.2n 0.2 110.2n 0.041)
vsun   sun_s  snn_s  pwl(0 0 100.2n 0 101.2n -0.2 110.2n 0.041)
vsnn   snn_s  0      0.55
rsup   sup_s  sup    50
rsun   sun_s  sun    50
rsnp   snn_s  snp    50
rsnn   snn_s  snn    50
xpreu  vdd    vss    sup  snp  uop  uon  vbn en preamp
xpred  vdd    vss    sun  snn  dop  don  vbn en preamp
xcmpu  vdd    vss    uop  uon  ref  ref  vss uq uqb strongarm
xcmpd  vdd    vss    dop  don  ref  ref  vss dq dqb strongarm
xshu   vdd    vss    uop  uon  prst prstb tgate wn=4u wp=8u
xshd   vdd    vss    dop  don  prst prstb tgate wn=4u wp=8u

.option sparse

.control
op
let power_uw = -i(vvdda)*v(vdda)*1e6
let out_cm_v = (v(outp)+v(outn))/2
echo "power_uw = $&power_uw"
echo "out_cm_v = $&out_cm_v"
let half = v(vdd)/2
set half = "$&half"

* large inputs
* The output must keep its sign over the full +-0.4 V input range.
dc vdiff -0.4 0.4 0.01
let swing = v(outp) - v(outn)
meas dc swing_min_v  min swing from=0.01 to=0.4
echo "swing_min_v = $&swing_min_v"

ac dec 40 10k 10g
let mag = abs(v(outp)-v(outn))
let gain = mag[0]
let corner_gain = gain/sqrt(2)
set corner_gain = "$&corner_gain"
meas ac f3db when mag=$corner_gain fall=1
let pole_mhz = f3db/1e6
echo "gain = $&gain"
echo "pole_mhz = $&pole_mhz"
set gain_value = "$&gain"

* input noise over the preamp's own band
save onoise_spectrum inoise_spectrum onoise_total inoise_total
noise v(outp,outn) vdiff dec 40 10k 10g
let preamp_noise_uv = onoise_total/$gain_value*1e6
echo "preamp_noise_uv = $&preamp_noise_uv"

* offset by design
* Pelgrom threshold term of the pair from the kit's mismatch coefficient,
* 3.9 mV um for each device, over 48 um by 0.5 um. The load mismatch adds
* little at a gm/Id near 25.
let offset_sigma_mv = sqrt(2)*3.9/sqrt(48*0.5)
echo "offset_sigma_mv = $&offset_sigma_mv"

* settling, error referred to the input at 45 ns into ph2
* The short opens about 33 ns into ph2, so the error is mostly the output's
* shortfall from its final value, a loss of gain and not an offset. Both
* copies read alike when the jump leaves no memory.
save v(uop) v(uon) v(dop) v(don) v(ph2) v(prst)
tran 50p 300n
let up_out = v(uop) - v(uon)
let down_out = v(dop) - v(don)
meas tran t_release when v(prst)=$half fall=1
meas tran up_final find up_out at=290n
meas tran down_final find down_out at=290n
meas tran up_decide find up_out at=145.2n
meas tran down_decide find down_out at=145.2n
let release_ns = t_release - 100.2n
let release_ns = release_ns*1e9
let up_error = abs(1 - up_decide/up_final)*41
let down_error = abs(1 - down_decide/down_final)*41
let settle_error_mv = up_error + (down_error-up_error)*(down_error gt up_error)
echo "release_ns = $&release_ns"
echo "settle_error_mv = $&settle_error_mv"
.endc

.end
