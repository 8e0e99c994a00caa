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
xcore  vdd 0 iref en vcm inp inn outp outn vcmi vbn cmfb cmfb core

* ---- inverting unity-gain feedback -------------------------------------------------
* 1 Gohm keeps the resistive load far above the output resistance. The source
* common mode is 2 vcmi - vcm, so the inputs sit at vcmi with the output at vcm.
vdiff  dif   0     0
esrcp  srcp  0     vol='2*v(vcmi) - v(vcm) + 0.5*v(dif)'
esrcn  srcn  0     vol='2*v(vcmi) - v(vcm) - 0.5*v(dif)'
rinp   srcp  inp   1g
rinn   srcn  inn   1g
rfbp   outn  inp   1g
rfbn   outp  inn   1g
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
.endc
