Latch noise above its share of the comparison budget
====================================================

The integration-phase estimate used by the preamp block bench gives about 0.5 mV of latch input noise for the first StrongARM (4 um signal pair, no added capacitance), which is 75 uV at the preamp input at tt and alone exceeds the 60 uV budget. The latch devices were doubled and a 38 fF cap_cmim was placed on each pair drain to lengthen the integration phase. The delay at 1 mV of overdrive rose from 0.78 ns to 1.09 ns at ss_cold, still inside 2 ns.
