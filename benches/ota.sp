* ota.sp   lowest open-loop DC gain of the core over +-0.4 V output
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/core.spice
.option vntol=1e-10 abstol=1e-15

* ---- supplies and references ---------------------------------------------------
vdd    vdd   0     {vdd}
vcm    vcm   0     0.55
ven    en    0     {vdd}
iref   vdd   iref  20u

* ---- core ----------------------------------------------------------------------------
xcore  vdd 0 iref en vcm inp inn outp outn vcmi vbn cmfb cmfb 0 vdd core

* ---- inverting unity-gain feedback -------------------------------------------------
* Each input is the mean of its source and the opposite output, as it would
* be through two equal resistors, but taken by a controlled source, so that
* nothing loads the outputs at DC. With 1 Gohm resistors, the sweep at ss,
* 1.32 V, -40 C once accepted a point 3.4 mV off the feedback line, which
* read as 36.8 dB (design failure note on the OTA gain sweep). The source
* common mode is 2 vcmi - vcm, so the inputs sit at vcmi with the output
* at vcm.
vdiff  dif   0     0
einp   inp   0     vol='(2*v(vcmi) - v(vcm) + 0.5*v(dif) + v(outn))/2'
einn   inn   0     vol='(2*v(vcmi) - v(vcm) - 0.5*v(dif) + v(outp))/2'
cload1 outp  0     0.95p
cload2 outn  0     0.95p

.control
dc vdiff -0.44 0.44 0.005
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let gain = abs(deriv(vod) / deriv(vid))
let gdb = db(gain)
meas dc gmin min gdb from=-0.4 to=0.4
meas dc vodmax max vod
meas dc vodmin min vod
let dc_gain_db = gmin
echo "dc_gain_db = $&dc_gain_db"
echo "vod_max = $&vodmax"
echo "vod_min = $&vodmin"

* sweep for the stage model
set wr_singlescale
set wr_vecnames
wrdata ota_sweep.dat vod vid
.endc
