* ------------------------------------------------------------------------------
* ota.spice   gain-boosted folded-cascode OTA, NMOS input
* ------------------------------------------------------------------------------

* ---- NMOS cascode boost amplifier -------------------------------------------------
* The series RC at the output sets the loop's unity-gain frequency above the
* amplify loop's crossover at every corner and puts a zero near it. With a
* plain capacitor the boost loops kept only 55 to 62 degrees at ff_cold.
.subckt nboost vdd vss ref sense out vbn vbnc vbp
xmt    tail  vbp   vdd  vdd  sg13_lv_pmos w=32u  l=1u    ng=4  $ 21 uA at the vbp density
xma    fa    ref   tail vdd  sg13_lv_pmos w=10u  l=0.5u  ng=2  $ weak inversion, 150 uS sets the loop ugf
xmb    fb    sense tail vdd  sg13_lv_pmos w=10u  l=0.5u  ng=2  $ as xma
xmsa   fa    vbn   vss  vss  sg13_lv_nmos w=3.2u l=1u    ng=1  $ 17 uA, leaves 6 uA for the branch
xmsb   fb    vbn   vss  vss  sg13_lv_nmos w=3.2u l=1u    ng=1  $ as xmsa
xmca   md    vbnc  fa   vss  sg13_lv_nmos w=2.4u l=1u    ng=1  $ vbnc density, fold at 0.27 V
xmcb   out   vbnc  fb   vss  sg13_lv_nmos w=2.4u l=1u    ng=1  $ as xmca
xmm    md    md    vdd  vdd  sg13_lv_pmos w=2u   l=0.5u  ng=1  $ short, mirror pole far above the ugf
xmo    out   md    vdd  vdd  sg13_lv_pmos w=2u   l=0.5u  ng=1  $ as xmm
xcc    out   cz              cap_cmim w=11u l=11u              $ ugf 62 to 117 MHz over corners
xrz    cz    vss   vss       rppd w=0.5u l=5u b=0              $ zero near the ugf, 76 deg or more
.ends nboost

* ---- PMOS cascode boost amplifier ---------------------------------------------------
* folded, because an NMOS pair at the fold node cannot pull the PMOS cascode
* gate down to about 0.4 V
.subckt pboost vdd vss ref sense out vbn vbp vbpc
xmt    tail  vbn   vss  vss  sg13_lv_nmos w=10.4u l=1u   ng=2  $ 69 uA at the vbn density
xma    fa    ref   tail vss  sg13_lv_nmos w=24u  l=0.5u  ng=4  $ 0.67 mS, halves the noise at the fold node
xmb    fb    sense tail vss  sg13_lv_nmos w=24u  l=0.5u  ng=4  $ as xma
xmsa   fa    vbp   vdd  vdd  sg13_lv_pmos w=56u  l=0.5u  ng=8  $ 57 uA, 16 uA or more left at every corner
xmsb   fb    vbp   vdd  vdd  sg13_lv_pmos w=56u  l=0.5u  ng=8  $ as xmsa
xmca   md    vbpc  fa   vdd  sg13_lv_pmos w=16u  l=0.5u  ng=2  $ small fold node, sources at vds 0.15 V
xmcb   out   vbpc  fb   vdd  sg13_lv_pmos w=16u  l=0.5u  ng=2  $ as xmca
xmm    md    md    vss  vss  sg13_lv_nmos w=2u   l=0.5u  ng=2  $ short, mirror pole far above the ugf
xmo    out   md    vss  vss  sg13_lv_nmos w=2u   l=0.5u  ng=2  $ as xmm
xcc    out   cz              cap_cmim w=19.8u l=19.8u          $ twice the area for twice the pair gm
xrz    cz    vss   vss       rppd w=0.5u l=4.5u b=0            $ flat gain gm R below one past the fold pole
.ends pboost

* ---- boost references ----------------------------------------------------------------
* The output window is fixed, and the Vdsat of a stack device and of its
* cascode rise together with temperature, so the best drain level of the
* sinks and of the sources is nearly constant, about 0.18 V from each rail.
* Each level is a current times an rppd, under a replica cascode diode. The
* replica sink and source below the second replica cascode run at the current
* density of the main device, and the boost amplifier holds the main device
* at the same drain voltage.
.subckt otaref vdd vss refn refp vbn vbp
xmnt1  ngc   vbp   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1  $ 5.4 uA at the vbp density
xmnd   ngc   ngc   nr   vss  sg13_lv_nmos w=3u   l=0.3u  ng=1  $ NMOS cascode density
xrn    nr    vss   vss       rppd w=0.5u l=70u b=0             $ refn 0.15 to 0.19 V over corners
xmnt2  ngs   vbp   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1  $ as xmnt1
xmnc   ngs   ngc   refn vss  sg13_lv_nmos w=3u   l=0.3u  ng=1  $ as xmnd
xmns   refn  ngs   vss  vss  sg13_lv_nmos w=4.8u l=0.5u  ng=1  $ sink density, 1.1 uA/um

xmpt1  pgc   vbn   vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1  $ 5.3 uA at the vbn density
xmpd   pgc   pgc   pr   vdd  sg13_lv_pmos w=4.4u l=0.3u  ng=1  $ PMOS cascode density
xrp    vdd   pr    vss       rppd w=0.5u l=70u b=0             $ vdd - refp 0.18 to 0.19 V
xmpt2  pgs   vbn   vss  vss  sg13_lv_nmos w=1u   l=1u    ng=1  $ as xmpt1
xmpc   pgs   pgc   refp vdd  sg13_lv_pmos w=4.4u l=0.3u  ng=1  $ as xmpd
xmps   refp  pgs   vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1  $ source density, 0.63 uA/um
.ends otaref

* ---- main amplifier ---------------------------------------------------------------------
* The sources carry less than the tail, so a fully steered pair empties one
* fold node while the output slews. The folded current is 44 uA at tt, and
* the pair runs at twice that, because the sources' noise per current is
* fixed by their drain level and only the pair's gm divides it.
.subckt ota_main vdd vss inp inn outp outn cmfb vbn vbp foldn foldp sinkn sinkp gpn gpp gnn gnp
xmtail tail  vbn   vss  vss  sg13_lv_nmos w=44u  l=1u    ng=22 $ 214 uA at the vbn density
xmin1  foldn inp   tail vss  sg13_lv_nmos w=60u  l=0.5u  ng=12 $ 1.96 mS at tt, area and input load as at 40u/0.75u
xmin2  foldp inn   tail vss  sg13_lv_nmos w=60u  l=0.5u  ng=12 $ as xmin1

xmps1  foldn vbp   vdd  vdd  sg13_lv_pmos w=243.2u l=1u  ng=32 $ 154 uA, density of the first cut, even fingers for a common centroid
xmps2  foldp vbp   vdd  vdd  sg13_lv_pmos w=243.2u l=1u  ng=32 $ as xmps1
xmpc1  outn  gpn   foldn vdd sg13_lv_pmos w=36u  l=0.3u  ng=4  $ short, small gate load on the boost
xmpc2  outp  gpp   foldp vdd sg13_lv_pmos w=36u  l=0.3u  ng=4  $ as xmpc1
xmnc1  outn  gnn   sinkn vss sg13_lv_nmos w=24u  l=0.3u  ng=4  $ short, small gate load on the boost
xmnc2  outp  gnp   sinkp vss sg13_lv_nmos w=24u  l=0.3u  ng=4  $ as xmnc1
xmns1  sinkn cmfb  vss  vss  sg13_lv_nmos w=40u  l=0.5u  ng=4  $ CMFB sink, 44 uA
xmns2  sinkp cmfb  vss  vss  sg13_lv_nmos w=40u  l=0.5u  ng=4  $ as xmns1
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
