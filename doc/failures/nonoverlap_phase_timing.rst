Early phase led by only 75 ps
=============================

With one short delay cell between ph1e and ph1, ph1e fell only 0.08 ns before ph1 at tt, against 0.5 ns in the timing plan, and the gap between phases was 0.9 ns. A dlygate4sd3 and a dlygate4sd1 now sit in the ph1 path and in each feedback path, which gives a lead of 0.36 to 0.52 ns and gaps of 0.8 to 1.7 ns over tt, ss_cold and ff_hot.
