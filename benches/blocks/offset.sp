* offset.sp   OTA and preamp input offsets, and MIM capacitor mismatch
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/preamp.spice
.option vntol=1e-10 abstol=1e-15

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}
vcm    vcm   0     0.55
ven    en    0     {vdd}
iref   vdd   iref  20u

* ------------------------------------------------------------------------------
* Core in inverting unity gain, zero input
* ------------------------------------------------------------------------------

* The loop holds the inputs apart by the input-referred offset, which takes
* in the CMFB and boost amplifier mismatch as the stage sees it.
xcore  vdd 0 iref en vcm inp inn outp outn vcmi vbn cmfb cmfb 0 vdd core
esrcp  srcp  0     vol='2*v(vcmi) - v(vcm)'
esrcn  srcn  0     vol='2*v(vcmi) - v(vcm)'
rinp   srcp  inp   1g
rinn   srcn  inn   1g
rfbp   outn  inp   1g
rfbn   outp  inn   1g

* ------------------------------------------------------------------------------
* Preamp on a differential sweep about vcm
* ------------------------------------------------------------------------------

vpre   pdiff 0     0
epp    pinp  vcm   vol='0.5*v(pdiff)'
epn    pinn  vcm   vol='-0.5*v(pdiff)'
xpre   vdd 0 pinp pinn pop pon vbn en preamp

* ------------------------------------------------------------------------------
* Two sampling capacitors of Cs size, one drawn each
* ------------------------------------------------------------------------------

vcap   ctop  0     dc 0 ac 1
xca    ctop  ca    cap_cmim w=17.245u l=17.245u
xcb    ctop  cb    cap_cmim w=17.245u l=17.245u
vca    ca    0     0
vcb    cb    0     0

.control
op
let ota_offset_mv = (v(inp) - v(inn)) * 1e3
echo "ota_offset_mv = $&ota_offset_mv"

dc vpre -0.03 0.03 0.0001
let vpo = v(pop) - v(pon)
meas dc pre_null when vpo=0
let preamp_offset_mv = pre_null * 1e3
echo "preamp_offset_mv = $&preamp_offset_mv"

ac lin 1 1meg 1meg
let cap_mismatch_pct = (abs(i(vca)) / abs(i(vcb)) - 1) * 100
echo "cap_mismatch_pct = $&cap_mismatch_pct"
.endc
