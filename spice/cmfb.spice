* ------------------------------------------------------------------------------
* cmfb.spice   DDA common-mode feedback with follower output
* ------------------------------------------------------------------------------

.subckt cmfb vdd vss outp outn vcm cmfb vbn

* ---- degenerated pairs ---------------------------------------------------------------
* wide inputs in weak inversion keep the tails alive with an output at 0.35 V
xmta1  sa1   vbn   vss  vss  sg13_lv_nmos w=2u  l=2u   ng=1
xmta2  sa2   vbn   vss  vss  sg13_lv_nmos w=2u  l=2u   ng=1
xmtb1  sb1   vbn   vss  vss  sg13_lv_nmos w=2u  l=2u   ng=1
xmtb2  sb2   vbn   vss  vss  sg13_lv_nmos w=2u  l=2u   ng=1
xma1   sense outp  sa1  vss  sg13_lv_nmos w=40u l=1u   ng=8
xma2   high  vcm   sa2  vss  sg13_lv_nmos w=40u l=1u   ng=8
xmb1   sense outn  sb1  vss  sg13_lv_nmos w=40u l=1u   ng=8
xmb2   high  vcm   sb2  vss  sg13_lv_nmos w=40u l=1u   ng=8
xrda   sa1   sa2   vss       rppd w=0.5u l=110u b=0
xrdb   sb1   sb2   vss       rppd w=0.5u l=110u b=0

* ---- mirror load -------------------------------------------------------------------------
xmps   sense sense vdd  vdd  sg13_lv_pmos w=32u l=2u   ng=4
xmpm   high  sense vdd  vdd  sg13_lv_pmos w=32u l=2u   ng=4

* ---- follower to the sink gates -----------------------------------------------------------
* The tail alone discharges the sink gates, so it is 40 uA to avoid a
* slew-limited common-mode limit cycle at wake (ff corners). The follower
* is widened with it to keep its Vgs, and so the level of high.
xmsf   vdd   high  cmfb vss  sg13_lv_nmos w=4u  l=0.5u ng=2
xmsft  cmfb  vbn   vss  vss  sg13_lv_nmos w=8u  l=1u   ng=4

* ---- compensation ---------------------------------------------------------------------
* Miller capacitors from each output to the high node, equal so the
* differential signal cancels and only the common mode is compensated
xccp   high  outp            cap_cmim w=8u l=8u
xccn   high  outn            cap_cmim w=8u l=8u
.ends cmfb
