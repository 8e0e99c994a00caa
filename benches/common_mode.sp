* common_mode.sp   output common-mode error over +-0.4 V output
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/core.spice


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
dc vdiff -0.4 0.4 0.01
let cmerr = abs(0.5*(v(outp) + v(outn)) - v(vcm)) * 1000
meas dc errmax max cmerr
let cmv = (0.5*(v(outp) + v(outn)) - v(vcm))*1000
meas dc cm0 find cmv at=0
meas dc cmhi find cmv at=0.4
meas dc vhigh find v(xcore.xcmfb.high) at=0
meas dc vsense find v(xcore.xcmfb.sense) at=0
meas dc vsb1 find v(xcore.xcmfb.sb1) at=0.4
meas dc vodmax max v(outp)
meas dc vodmin min v(outp)
let error_mv = errmax
echo "error_mv = $&error_mv"
echo "outp_max = $&vodmax"
echo "outp_min = $&vodmin"
.endc
