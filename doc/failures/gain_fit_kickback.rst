Gain fit read the input during the sampling kickback
====================================================

The gain fit took the input at the stage pins 1 ns before ph2 rose. At that instant the pins still carried the switch charge injection and the sub-ADC comparators' kickback through the 50 ohm source (5.3 mV off at 1.2 ns before ph2 at tt, 0.6 mV at 1 ns), and the error scaled with the input, so every fitted gain came out about 0.15% high and the mismatch spread was mostly the measurement's. The ramp and calibration decks now write the applied source level, ahead of the source resistance, and the fit reads it 5 ns before ph2 rises, before ph1e falls at every corner. The ramp at tt with the trim at code 128 moved from +0.064% to -0.084% (``signoff sim signoff/reufold.toml ramp --corner tt`` on commit 923ff52). The test case kickback.txt puts a 2% kick on vin in the last 1.5 ns before ph2, which the new reading ignores and the old one turns into a gain error near -1.9%.
