Summing node coupled to the output in the redrawn core
======================================================

The first redraw of the core put each input column of the level above beside the output column of its own half, 0.6 um apart over about 40 um. The extracted core then held 1.30 fF from inp to outn and from inn to outp, against 0.033 fF in the first floorplan, whose inputs ran between vss columns. In the stage, inp is sump and outn is voutp, so this coupling sits in parallel with Cf in amplify and lowers the gain by about 0.26%, while the calibration's zero comparison does not see it. `signoff sim signoff/reufold.toml calibration --corner tt --samples 0` gave a gain error after calibration of -0.297% (limit 0.2%), a model agreement of 0.254% and a null gap of 0.252 codes, with the search at code 128 and the transistors' null at 128.69 as before.

The inputs now take the innermost column of each channel, with a vss column between them and the outputs that the main amplifier's vss stubs take up where they cross it, and stay beside the main amplifier instead of running on to the core's edge. That left 0.034 fF from each input to its own output and none to the other, from the drain drop of the NMOS cascode passing under the input trunk. The gain after calibration was then -0.0425% at tt, but the null gap rose to 0.2549 codes at ss_hot (0.1962 on the first floorplan, limit 0.25), because the first floorplan's inputs crossed both outputs alike and the two couplings cancelled. The NMOS cascodes now take the outputs down to trunks below the sinks, so that no output drop passes under an input trunk, and each input holds 0.0017 fF to its own output.

The null gap did not move with it: `signoff sim signoff/reufold.toml calibration --corner ss_hot --samples 0` reads 0.2546 codes on commit d86caf1 (transistors' null 128.51, model's 128.76), against 0.1962 on the first floorplan (128.55 and 128.75), and 0.2353 at tt. The transistors' null is 0.04 code lower and the model's 0.01 code higher than before. Its cause is not isolated, and the row misses at ss_hot.
