* ------------------------------------------------------------------------------
* ota.spice   gain-boosted folded-cascode OTA, NMOS input
* ------------------------------------------------------------------------------

.subckt ota vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc

* ---- input pair and tail ---------------------------------------------------------
xmtail tail  vbn   vss  vss  sg13_lv_nmos w=22u  l=1u    ng=11
xmin1  foldn inp   tail vss  sg13_lv_nmos w=40u  l=0.75u ng=8
xmin2  foldp inn   tail vss  sg13_lv_nmos w=40u  l=0.75u ng=8

* ---- output stack ----------------------------------------------------------------
xmps1  foldn vbp   vdd  vdd  sg13_lv_pmos w=192u l=1u    ng=24
xmps2  foldp vbp   vdd  vdd  sg13_lv_pmos w=192u l=1u    ng=24
xmpc1  outn  gpn   foldn vdd sg13_lv_pmos w=80u  l=0.5u  ng=8
xmpc2  outp  gpp   foldp vdd sg13_lv_pmos w=80u  l=0.5u  ng=8
xmnc1  outn  gnn   sinkn vss sg13_lv_nmos w=40u  l=0.5u  ng=4
xmnc2  outp  gnp   sinkp vss sg13_lv_nmos w=40u  l=0.5u  ng=4
xmns1  sinkn cmfb  vss  vss  sg13_lv_nmos w=40u  l=0.5u  ng=4
xmns2  sinkp cmfb  vss  vss  sg13_lv_nmos w=40u  l=0.5u  ng=4

* ---- boost references ---------------------------------------------------------------
* replicas of the sink and source drains, narrow cascodes pull them toward the rails
xmrnd  rntop rntop vdd  vdd  sg13_lv_pmos w=2u   l=0.5u  ng=1
xmrnc  rntop vbnc  refn vss  sg13_lv_nmos w=1u   l=2u    ng=1
xmrns  refn  vbn   vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1
xmrps  refp  vbp   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1
xmrpc  rpbot vbpc  refp vdd  sg13_lv_pmos w=8u   l=1u    ng=1
xmrpd  rpbot rpbot vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1

* ---- NMOS cascode boost, one per side ----------------------------------------------
xmant1 ans1  vbp   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1
xmana1 and1  refn  ans1 vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1
xmanb1 gnn   sinkn ans1 vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1
xmanm1 and1  and1  vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1
xmano1 gnn   and1  vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1

xmant2 ans2  vbp   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1
xmana2 and2  refn  ans2 vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1
xmanb2 gnp   sinkp ans2 vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1
xmanm2 and2  and2  vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1
xmano2 gnp   and2  vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1

* ---- PMOS cascode boost, one per side ------------------------------------------------
* folded, because an NMOS pair at the fold node cannot reach the cascode gate
xmapt1 aps1  vbn   vss  vss  sg13_lv_nmos w=2u   l=2u    ng=1
xmapa1 apd1  refp  aps1 vss  sg13_lv_nmos w=4u   l=0.5u  ng=1
xmapb1 ape1  foldn aps1 vss  sg13_lv_nmos w=4u   l=0.5u  ng=1
xmaps1 apd1  vbp   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1
xmapr1 ape1  vbp   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1
xmapc1 apm1  vbpc  apd1 vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1
xmapd1 gpn   vbpc  ape1 vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1
xmapm1 apm1  apm1  vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1
xmapo1 gpn   apm1  vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1

xmapt2 aps2  vbn   vss  vss  sg13_lv_nmos w=2u   l=2u    ng=1
xmapa2 apd2  refp  aps2 vss  sg13_lv_nmos w=4u   l=0.5u  ng=1
xmapb2 ape2  foldp aps2 vss  sg13_lv_nmos w=4u   l=0.5u  ng=1
xmaps2 apd2  vbp   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1
xmapr2 ape2  vbp   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1
xmapc2 apm2  vbpc  apd2 vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1
xmapd2 gpp   vbpc  ape2 vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1
xmapm2 apm2  apm2  vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1
xmapo2 gpp   apm2  vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1
.ends ota
