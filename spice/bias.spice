* ------------------------------------------------------------------------------
* bias.spice   wide-swing cascode bias from iref, with vcmi
* ------------------------------------------------------------------------------

* vbn is defined so that a unit NMOS sink (sg13_lv_nmos w=2u l=1u) with
* vds >= 0.2 V carries 10 uA at every corner. The reference device below is
* two such units in parallel at the iref of 20 uA, held at vds near 0.25 V.

.subckt bias vdd vss iref en vbn vbnc vbp vbpc vcmi

* ---- enable -------------------------------------------------------------------
xmeni  enb   en    vss  vss  sg13_lv_nmos w=1u  l=0.13u ng=1
xmenip enb   en    vdd  vdd  sg13_lv_pmos w=2u  l=0.13u ng=1

* iref is diverted to vss when off, so the bench source always has a path
xmoffi iref  enb   vss  vss  sg13_lv_nmos w=2u  l=0.13u ng=1
xmoffn vbn   enb   vss  vss  sg13_lv_nmos w=1u  l=0.13u ng=1
xmoffc vbnc  enb   vss  vss  sg13_lv_nmos w=1u  l=0.13u ng=1
xmoffp vbp   en    vdd  vdd  sg13_lv_pmos w=2u  l=0.13u ng=1
xmoffq vbpc  en    vdd  vdd  sg13_lv_pmos w=2u  l=0.13u ng=1

* ---- NMOS reference, 20 uA ------------------------------------------------------
* iref enters through a short rppd rather than a series switch, because an
* NMOS switch with its source at vbnc stops conducting at ss_cold
* iref times rn sets vbnc - vbn, which holds the reference device near 0.25 V
xrin   iref  vbnc  vss       rppd w=1u   l=2u  b=0
xrn    vbnc  vbn   vss       rppd w=0.5u l=23u b=0
xmnc1  vbn   vbnc  nmid vss  sg13_lv_nmos w=8u  l=1u   ng=2
xmn1   nmid  vbn   vss  vss  sg13_lv_nmos w=4u  l=1u   ng=2

* ---- PMOS reference, 20 uA -------------------------------------------------------
xmn2   pbot  vbn   vss  vss  sg13_lv_nmos w=4u  l=1u   ng=2
xmnc2  vbpc  vbnc  pbot vss  sg13_lv_nmos w=8u  l=1u   ng=2
xrp    vbp   vbpc  vss       rppd w=0.5u l=19u b=0
xmpc1  vbp   vbpc  pmid vdd  sg13_lv_pmos w=32u l=1u   ng=4
xmp1   pmid  vbp   vdd  vdd  sg13_lv_pmos w=32u l=1u   ng=4

* ---- input common mode, 10 uA -----------------------------------------------------
* replica of the OTA input device at its current density, on a wide diode
* that stands in for the tail, so vcmi tracks Vgs and the tail keeps headroom
xmp3   pcm   vbp   vdd  vdd  sg13_lv_pmos w=16u l=1u   ng=2
xmpc3  vcmi  vbpc  pcm  vdd  sg13_lv_pmos w=16u l=1u   ng=2
xmrep  vcmi  vcmi  tail vss  sg13_lv_nmos w=8u  l=0.75u ng=2
xmtail tail  tail  vss  vss  sg13_lv_nmos w=40u l=1u   ng=4
* two halves of a 36 um square, each within the kit's 30 um cap_cmim limit
xcdec1 vcmi  vss             cap_cmim w=25.46u l=25.46u
xcdec2 vcmi  vss             cap_cmim w=25.46u l=25.46u
.ends bias
