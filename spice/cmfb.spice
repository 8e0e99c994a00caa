* ------------------------------------------------------------------------------
* cmfb.spice   folded DDA common-mode feedback
* ------------------------------------------------------------------------------

.subckt cmfb vdd vss outp outn vcm cmfb vbp vbpc

* ---- folding sources ---------------------------------------------------------------
* Each source carries its side's two pair currents and only 1.7 uA more for
* the mirror, because every current error at the fold reaches the output
* common mode through the DDA transconductance alone.
xmpf   pf    vbp   vdd  vdd  sg13_lv_pmos w=32u l=4u   ng=8   $ 6.0 uA, long and large for 0.19 mV of Vt sigma
xmpg   pg    vbp   vdd  vdd  sg13_lv_pmos w=32u l=4u   ng=8   $ as xmpf
xmcf   cmfb  vbpc  pf   vdd  sg13_lv_pmos w=10u l=1u   ng=2   $ holds pf, 1.7 uA
xmcg   sense vbpc  pg   vdd  sg13_lv_pmos w=10u l=1u   ng=2   $ holds pg

* ---- tail bias -----------------------------------------------------------------------
xmpt   pt    vbp   vdd  vdd  sg13_lv_pmos w=4u  l=1u   ng=1   $ 2.6 uA
xmct   tail  vbpc  pt   vdd  sg13_lv_pmos w=4u  l=1u   ng=1
xmnt   tail  tail  vss  vss  sg13_lv_nmos w=40u l=4u   ng=8   $ weak inversion, tail Vdsat 90 mV at ss_cold

* ---- degenerated pairs ---------------------------------------------------------------
* Each tail sits under its own device, so a pair stays odd over the swing.
* The output devices fold into the diode side, the vcm devices into cmfb.
* Twice the tail current over half the degeneration of the first cut doubles
* the transconductance (about 29 uS for both pairs at tt) at the same
* steering at full swing, which halves every current error at the fold.
xmta1  sa1   tail  vss  vss  sg13_lv_nmos w=30u l=4u   ng=6   $ 2.2 uA at tt, weak inversion
xmta2  sa2   tail  vss  vss  sg13_lv_nmos w=30u l=4u   ng=6
xmtb1  sb1   tail  vss  vss  sg13_lv_nmos w=30u l=4u   ng=6
xmtb2  sb2   tail  vss  vss  sg13_lv_nmos w=30u l=4u   ng=6
xma1   pg    outp  sa1  vss  sg13_lv_nmos w=80u l=1u   ng=16  $ wide for low Vgs at 0.33 V, tail drain 113 mV at ss_cold
xma2   pf    vcm   sa2  vss  sg13_lv_nmos w=80u l=1u   ng=16
xmb1   pg    outn  sb1  vss  sg13_lv_nmos w=80u l=1u   ng=16
xmb2   pf    vcm   sb2  vss  sg13_lv_nmos w=80u l=1u   ng=16
xrda   sa1   sa2   vss       rppd w=0.5u l=198u b=0          $ 103 kohm, lower costs gain at full swing
xrdb   sb1   sb2   vss       rppd w=0.5u l=198u b=0

* ---- NMOS mirror -------------------------------------------------------------------------
* The diode sits 23 to 60 mV below cmfb over the corners, which sets the
* output common mode about 1 mV high at zero swing, against the 3 to 4 mV
* that the tails' output conductance takes off it at full swing.
xmns   sense sense vss  vss  sg13_lv_nmos w=9u l=4u ng=4     $ 1.7 uA, 0.65 mV Vt sigma, larger slows the sense pole
xmnm   cmfb  sense vss  vss  sg13_lv_nmos w=9u l=4u ng=4

* ---- compensation ---------------------------------------------------------------------
* Miller capacitors from each output to the sink gates, equal so that the
* differential signal cancels and only the common mode is compensated
xccp   cmfb  outp            cap_cmim w=15u l=15u               $ 0.35 pF, damps the loop at twice the DDA transconductance
xccn   cmfb  outn            cap_cmim w=15u l=15u
.ends cmfb
