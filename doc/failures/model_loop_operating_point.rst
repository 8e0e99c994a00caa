Model loop deck railed at its operating point
=============================================

The first amplify-loop deck of the model opened the loop with inductors at the OTA inputs and gave the summing nodes their DC level from vcmi through inductors, as the stability bench does. The loop gain came out at -30 dB at 10 kHz with no unity crossing, and the operating point showed one output at vdd. Two faults were behind it. The deck's shared supply lines define a control node named on, and the negative output had been given the same name, so it was tied to vdd. With that mended, the OTA still had no DC feedback, and its own offset in the extracted core, times 85 dB, railed the outputs. The outputs are now named outp and outn, and 1 Gohm resistors from each output and from vcmi set the summing nodes' level, far above the capacitors' impedance above 10 kHz. The loop then gave a time constant of 2.9 ns and 86 degrees at tt.
