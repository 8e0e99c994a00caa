OTA NMOS-side boost amplifier without gain
==========================================

A five-transistor NMOS-side boost amplifier (PMOS pair, NMOS mirror) left its sense device only 0.17 to 0.19 V of drain-source voltage at ss_hot, which is the PMOS pair's source-gate voltage less the NMOS cascode's gate-source voltage. Its gain was 26 dB, and the OTA reached only 66 to 69 dB at the hot corners over the swing. The amplifier was folded (PMOS pair into NMOS sinks on vbn, NMOS cascodes on vbnc, PMOS mirror), so the pair's drains sit near 0.27 V and its gain is 33 to 43 dB at every corner.
