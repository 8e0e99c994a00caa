Summing node coupled to the output in the redrawn core
======================================================

The first redraw of the core put each input column of the level above beside the output column of its own half, 0.6 um apart over about 40 um. The extracted core then held 1.30 fF from inp to outn and from inn to outp, against 0.033 fF in the first floorplan, whose inputs ran between vss columns. In the stage, inp is sump and outn is voutp, so this coupling sits in parallel with Cf in amplify and lowers the gain by about 0.26%, while the calibration's zero comparison does not see it. `signoff sim signoff/reufold.toml calibration --corner tt --samples 0` gave a gain error after calibration of -0.297% (limit 0.2%), a model agreement of 0.254% and a null gap of 0.252 codes, with the search at code 128 and the transistors' null at 128.69 as before.

The inputs now take the innermost column of each channel, with a vss column between them and the outputs that the main amplifier's vss stubs take up where they cross it. The coupling from each input to either output is 0.034 fF.
