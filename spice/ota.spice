* ------------------------------------------------------------------------------
* ota.spice   gain-boosted folded-cascode OTA, NMOS input
* ------------------------------------------------------------------------------

* ---- NMOS cascode boost amplifier -------------------------------------------------
.subckt nboost vdd vss ref sense out vbn vbnc vbp
xmt    tail  vbp   vdd  vdd  sg13_lv_pmos w=32u  l=1u    ng=4
xma    fa    ref   tail vdd  sg13_lv_pmos w=10u  l=0.5u  ng=2
xmb    fb    sense tail vdd  sg13_lv_pmos w=10u  l=0.5u  ng=2
xmsa   fa    vbn   vss  vss  sg13_lv_nmos w=3.2u l=1u    ng=1
xmsb   fb    vbn   vss  vss  sg13_lv_nmos w=3.2u l=1u    ng=1
xmca   md    vbnc  fa   vss  sg13_lv_nmos w=2.4u l=1u    ng=1
xmcb   out   vbnc  fb   vss  sg13_lv_nmos w=2.4u l=1u    ng=1
xmm    md    md    vdd  vdd  sg13_lv_pmos w=2u   l=0.5u  ng=1
xmo    out   md    vdd  vdd  sg13_lv_pmos w=2u   l=0.5u  ng=1
xcc    out   cz    cap_cmim w=11u l=11u
xrz    cz    vss   vss       rppd w=0.5u l=5u b=0
.ends nboost

* ---- PMOS cascode boost amplifier ---------------------------------------------------
.subckt pboost vdd vss ref sense out vbn vbp vbpc
xmt    tail  vbn   vss  vss  sg13_lv_nmos w=5.2u l=1u    ng=1
xma    fa    ref   tail vss  sg13_lv_nmos w=12u  l=0.5u  ng=2
xmb    fb    sense tail vss  sg13_lv_nmos w=12u  l=0.5u  ng=2
xmsa   fa    vbp   vdd  vdd  sg13_lv_pmos w=28u  l=0.5u  ng=4
xmsb   fb    vbp   vdd  vdd  sg13_lv_pmos w=28u  l=0.5u  ng=4
xmca   md    vbpc  fa   vdd  sg13_lv_pmos w=4.8u l=0.5u  ng=1
xmcb   out   vbpc  fb   vdd  sg13_lv_pmos w=4.8u l=0.5u  ng=1
xmm    md    md    vss  vss  sg13_lv_nmos w=1u   l=0.5u  ng=1
xmo    out   md    vss  vss  sg13_lv_nmos w=1u   l=0.5u  ng=1
xcc    out   cz    cap_cmim w=14u l=14u
xrz    cz    vss   vss       rppd w=0.5u l=5u b=0
.ends pboost

* ---- boost references ----------------------------------------------------------------
.subckt otaref vdd vss refn refp vbn vbp
xmnt1  ngc   vbp   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1
xmnd   ngc   ngc   nr   vss  sg13_lv_nmos w=3u   l=0.3u  ng=1
xrn    nr    vss   vss       rppd w=0.5u l=70u b=0
xmnt2  ngs   vbp   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1
xmnc   ngs   ngc   refn vss  sg13_lv_nmos w=3u   l=0.3u  ng=1
xmns   refn  ngs   vss  vss  sg13_lv_nmos w=5.6u l=0.5u  ng=1

xmpt1  pgc   vbn   vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1
xmpd   pgc   pgc   pr   vdd  sg13_lv_pmos w=4.4u l=0.3u  ng=1
xrp    vdd   pr    vss       rppd w=0.5u l=70u b=0
xmpt2  pgs   vbn   vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1
xmpc   pgs   pgc   refp vdd  sg13_lv_pmos w=4.4u l=0.3u  ng=1
xmps   refp  pgs   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1
.ends otaref

* ---- main amplifier ---------------------------------------------------------------------
.subckt ota_main vdd vss inp inn outp outn cmfb vbn vbp foldn foldp sinkn sinkp gpn gpp gnn gnp
xmtail tail  vbn   vss  vss  sg13_lv_nmos w=22u  l=1u    ng=11
xmin1  foldn inp   tail vss  sg13_lv_nmos w=40u  l=0.75u ng=8
xmin2  foldp inn   tail vss  sg13_lv_nmos w=40u  l=0.75u ng=8

xmps1  foldn vbp   vdd  vdd  sg13_lv_pmos w=144u l=1u    ng=18
xmps2  foldp vbp   vdd  vdd  sg13_lv_pmos w=144u l=1u    ng=18
xmpc1  outn  gpn   foldn vdd sg13_lv_pmos w=32u  l=0.3u  ng=4
xmpc2  outp  gpp   foldp vdd sg13_lv_pmos w=32u  l=0.3u  ng=4
xmnc1  outn  gnn   sinkn vss sg13_lv_nmos w=20u  l=0.3u  ng=4
xmnc2  outp  gnp   sinkp vss sg13_lv_nmos w=20u  l=0.3u  ng=4
xmns1  sinkn cmfb  vss  vss  sg13_lv_nmos w=40u  l=0.5u  ng=4
xmns2  sinkp cmfb  vss  vss  sg13_lv_nmos w=40u  l=0.5u  ng=4
.ends ota_main

* ---- OTA -------------------------------------------------------------------------------
.subckt ota vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc
xmain  vdd vss inp inn outp outn cmfb vbn vbp foldn foldp sinkn sinkp gpn gpp gnn gnp ota_main
xref   vdd vss refn refp vbn vbp otaref
xbn1   vdd vss refn sinkn gnn vbn vbnc vbp nboost
xbn2   vdd vss refn sinkp gnp vbn vbnc vbp nboost
xbp1   vdd vss refp foldn gpn vbn vbp vbpc pboost
xbp2   vdd vss refp foldp gpp vbn vbp vbpc pboost
.ends ota
