* ------------------------------------------------------------------------------
* cmfb.spice   folded DDA common-mode feedback
* ------------------------------------------------------------------------------

.subckt cmfb vdd vss outp outn vcm cmfb vbp vbpc

* ---- folding sources ---------------------------------------------------------------
* copies of the bias PMOS reference stack at its current density, so both
* fold nodes sit at its drain level and every pair drain sees the same voltage
xmpf   pf    vbp   vdd  vdd  sg13_lv_pmos w=10u l=1u   ng=2   $ 6.5 uA at the reference density
xmpg   pg    vbp   vdd  vdd  sg13_lv_pmos w=10u l=1u   ng=2   $ 6.5 uA at the reference density
xmcf   cmfb  vbpc  pf   vdd  sg13_lv_pmos w=10u l=1u   ng=2   $ holds pf at the reference drain level
xmcg   sense vbpc  pg   vdd  sg13_lv_pmos w=10u l=1u   ng=2   $ holds pg at the reference drain level

* ---- tail bias -----------------------------------------------------------------------
xmpt   pt    vbp   vdd  vdd  sg13_lv_pmos w=4u  l=1u   ng=1   $ 2.6 uA
xmct   tail  vbpc  pt   vdd  sg13_lv_pmos w=4u  l=1u   ng=1
xmnt   tail  tail  vss  vss  sg13_lv_nmos w=40u l=4u   ng=8   $ weak inversion, tail Vdsat 90 mV at ss_cold

* ---- degenerated pairs ---------------------------------------------------------------
* Each tail sits under its own device, so a pair stays odd over the swing.
* The output devices fold into the diode side, the vcm devices into cmfb.
xmta1  sa1   tail  vss  vss  sg13_lv_nmos w=15u l=4u   ng=3   $ 0.96 uA at ss_cold, 1.3 uA at ff_hot
xmta2  sa2   tail  vss  vss  sg13_lv_nmos w=15u l=4u   ng=3
xmtb1  sb1   tail  vss  vss  sg13_lv_nmos w=15u l=4u   ng=3
xmtb2  sb2   tail  vss  vss  sg13_lv_nmos w=15u l=4u   ng=3
xma1   pg    outp  sa1  vss  sg13_lv_nmos w=40u l=1u   ng=8   $ low Vgs at 0.33 V, wider slows the amplify loop
xma2   pf    vcm   sa2  vss  sg13_lv_nmos w=40u l=1u   ng=8
xmb1   pg    outn  sb1  vss  sg13_lv_nmos w=40u l=1u   ng=8
xmb2   pf    vcm   sb2  vss  sg13_lv_nmos w=40u l=1u   ng=8
xrda   sa1   sa2   vss       rppd w=0.5u l=385u b=0          $ 200 kohm, lower costs gain at full swing
xrdb   sb1   sb2   vss       rppd w=0.5u l=385u b=0

* ---- NMOS mirror -------------------------------------------------------------------------
* near the density of the OTA sinks, so sense and cmfb sit at one level
xmns   sense sense vss  vss  sg13_lv_nmos w=4.5u l=2u ng=2   $ 4.3 uA, drain within 15 mV of cmfb, two fingers to interdigitate
xmnm   cmfb  sense vss  vss  sg13_lv_nmos w=4.5u l=2u ng=2   $ 2 um, a drain gap costs little

* ---- compensation ---------------------------------------------------------------------
* Miller capacitors from each output to the sink gates, equal so that the
* differential signal cancels and only the common mode is compensated
xccp   cmfb  outp            cap_cmim w=8u l=8u                 $ 0.1 pF, 71 deg at ph2 load
xccn   cmfb  outn            cap_cmim w=8u l=8u
.ends cmfb
