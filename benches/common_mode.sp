* common_mode.sp   output common-mode error over the output window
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
xcore  vdd 0 iref en vcm inp inn outp outn vcmi vbn cmfb cmfb 0 vdd core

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
save v(outp) v(outn) v(vcm) v(xcore.xcmfb.sense) v(cmfb) v(xcore.xcmfb.pf) v(xcore.xcmfb.pg)
save v(xcore.xcmfb.sa1) v(xcore.xcmfb.sb1)

* The sweep runs past the window so that both outputs reach 0.33 and 0.77 V
* at every corner. The figure is taken over the points inside the window.
dc vdiff -0.48 0.48 0.0025
let inside = (v(outp) ge 0.33) and (v(outp) le 0.77) and (v(outn) ge 0.33) and (v(outn) le 0.77)
let cmerr = abs(0.5*(v(outp) + v(outn)) - v(vcm)) * 1000
let error_mv = vecmax(cmerr * inside)
let outp_min = vecmin(v(outp))
let outp_max = vecmax(v(outp))
let outn_min = vecmin(v(outn))
let outn_max = vecmax(v(outn))

* a sweep that misses a window edge has not shown the full swing
if outp_min gt 0.33
  let error_mv = 1000
end
if outn_min gt 0.33
  let error_mv = 1000
end
if outp_max lt 0.77
  let error_mv = 1000
end
if outn_max lt 0.77
  let error_mv = 1000
end

* mirror drains and fold nodes, at zero swing and their worst gap in the window
let mirror_gap = abs(v(xcore.xcmfb.sense) - v(cmfb)) * 1000
let fold_gap = abs(v(xcore.xcmfb.pf) - v(xcore.xcmfb.pg)) * 1000
let mirror_gap_mv = vecmax(mirror_gap * inside)
let fold_gap_mv = vecmax(fold_gap * inside)
meas dc sense_v find v(xcore.xcmfb.sense) at=0
meas dc cmfb_v find v(cmfb) at=0
meas dc pf_v find v(xcore.xcmfb.pf) at=0
meas dc pg_v find v(xcore.xcmfb.pg) at=0

* Drain of the tail under the pair whose output sits at the low window edge.
* It is read as a net, because the extracted core keeps the schematic's net
* names but not its device names.
meas dc dif_pl when v(outp)=0.33
meas dc dif_nl when v(outn)=0.33
meas dc tail_p_v find v(xcore.xcmfb.sa1) at=dif_pl
meas dc tail_n_v find v(xcore.xcmfb.sb1) at=dif_nl
meas dc cm_zero_mv find cmerr at=0
let tail_headroom_mv = min(tail_p_v, tail_n_v) * 1000

echo "error_mv = $&error_mv"
echo "outp_min = $&outp_min"
echo "outp_max = $&outp_max"
echo "outn_min = $&outn_min"
echo "outn_max = $&outn_max"
echo "mirror_sense_v = $&sense_v"
echo "mirror_cmfb_v = $&cmfb_v"
echo "mirror_gap_mv = $&mirror_gap_mv"
echo "fold_pf_v = $&pf_v"
echo "fold_pg_v = $&pg_v"
echo "fold_gap_mv = $&fold_gap_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
.endc
