* ------------------------------------------------------------------------------
* strongarm.spice   StrongARM comparator with threshold pair and SR latch
* ------------------------------------------------------------------------------

.subckt strongarm vdd vss inp inn refp refn clk q qb

* tail
xmtail tail clk  vss  vss sg13_lv_nmos w=8u   l=0.13u ng=4  $ keeps tail drop small

* signal pair
xmsp   dp   inp  tail vss sg13_lv_nmos w=8u   l=0.26u ng=4  $ 4 mV offset sigma, integration noise
xmsn   dn   inn  tail vss sg13_lv_nmos w=8u   l=0.26u ng=4

* threshold pair
* Each reference device sits on the opposite side to its signal device, so the
* decision is (inp - inn) - (refp - refn)/4. The length equals the signal pair's
* to keep the width ratio an exact quarter.
xmrp   dn   refp tail vss sg13_lv_nmos w=2u   l=0.26u ng=1  $ quarter of signal width
xmrn   dp   refn tail vss sg13_lv_nmos w=2u   l=0.26u ng=1

* integration capacitors
* Extra capacitance on the pair drains lengthens the integration phase, which
* lowers the latch noise that the zero comparison sees.
xcip   dp   vss  cap_cmim w=5u   l=5u                       $ 38 fF, latch noise near 0.3 mV
xcin   dn   vss  cap_cmim w=5u   l=5u

* regenerative latch
xmnp   outp outn dp   vss sg13_lv_nmos w=2u   l=0.13u ng=1  $ gm for regeneration
xmnn   outn outp dn   vss sg13_lv_nmos w=2u   l=0.13u ng=1
xmpp   outp outn vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ matches nmos regeneration
xmpn   outn outp vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1

* precharge
xmcp   outp clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ reset well inside the gap
xmcn   outn clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmcdp  dp   clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ clears memory, less kickback
xmcdn  dn   clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1

* output inverters
* Inverters isolate the out nodes from the SR latch, whose input capacitance
* depends on its held state and would otherwise bias the next decision. The
* trip point is skewed high so that an unresolved latch reads as low on both
* sides.
xmip   setp outp vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ strong pull-up, high trip point
xmin   setp outp vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ weak pull-down
xmjp   setn outn vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmjn   setn outn vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* SR latch
* Both set inputs high leave q and qb both low, never opposite.
xsrq   q    setn qb   vdd vss sg13g2_nor2_1
xsrqb  qb   setp q    vdd vss sg13g2_nor2_1

.ends strongarm
