Settling tail from the preamp's Miller capacitance
==================================================

For the full-scale step at ff_cold the residue came within 3.9 mV at 10 ns and then followed a tail with a time constant near 14 ns, 0.70 mV off at 42 ns against 0.4 mV. The boost loops were first suspected, but with a linear single-pole model in place of the OTA the same deck still gave 0.645 mV (run outside the configuration), and with the preamp powered down it gave 0.0006 mV (``signoff sim signoff/reufold.toml settling --corner ff_cold``, commit 4e79a76 with the preamp's en tied low in a copy). The preamp's input pair hangs on the stage outputs, and its gate-drain capacitance, multiplied by the preamp gain, draws a current that follows the preamp's output pole (12.5 MHz, 13 ns). The zero comparison is needed only in calibration, so the preamp is now enabled by en and cal together. In amplify outside calibration its input pair is off and its gates are a plain load. The same run then gave 0.0006 mV at ff_cold and 0.019 mV at ss_cold.
