OTA gain sweep off its feedback line at one point
=================================================

At the crossing of slow transistors, 1.32 V and -40 C, the ota bench gave 36.8 dB against the 66 dB row (``signoff sim benches/crossings/crossings.toml ota --corner ss_1v32_cold``). The sweep's points written out one by one showed that all but one lay on the feedback line, with the output difference equal to the applied one and 12 uV or less between the inputs. The exception was -0.375 V: there ngspice's Newton iteration failed, dynamic gmin stepping, true gmin stepping and source stepping failed in turn, and a last gmin stepping returned a point with the output difference at -0.62 V and 3.4 mV between the inputs, which the 1 Gohm feedback resistors could not have carried. The derivative over that one point gave the low gain. An operating point solved alone at -0.44 V, and the same sweep run downward (90.8 dB), gave the normal state, and the stage's transient benches at that crossing (startup 216 ns, settling 0.106 mV) never left it.

Cause: the feedback resistors of 1 Gohm, a conductance within three decades of gmin, left the sweep's matrix badly conditioned at the slow, cold corner, where the boosted output resistance is highest.

Fix: each input is now taken by a controlled source as the mean of its source and the opposite output, the same equations as the resistors, with no conductance and no load on the outputs. The same corner now gives 91.1 dB, with no step of gmin or source stepping in the sweep (``signoff sim signoff/reufold.toml ota --corner ss_cold --at vdd=1.32``), and ss_hot gives 77.1 dB against 77.0 dB with the resistors. The case is kept as the project row dc_gain_ss_1v32.
