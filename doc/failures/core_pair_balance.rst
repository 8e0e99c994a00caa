Core pairs unbalanced on the first redraw
=========================================

The first redraw of the core mirrored the OTA's halves about one axis and put each pair of nets on one track, the n net to the left edge and the p net to the right. Its extracted capacitances still differed by 8.28% (sinkn 61.9 against sinkp 56.8 fF), 8.00% (foldn 128.3 against foldp 118.0 fF), 6.00% (inp 68.8 against inn 64.7 fF) and 5.73% (outn 183.2 against outp 172.7 fF), from `signoff run signoff/core.toml` at tt. Four causes were found in the extracted coupling. The split arrays put both drain bands under the top source bar, so the first letter ran beside vdd (foldn 36.5 against 22.7 fF). Only the left end of the main amplifier's cmfb trunk was taken to a channel, so the sinkn stub alone ran beside a cmfb stub (15.6 against 10.8 fF). The vss shields of the inputs ended at the amplifier's edges, so in the level above inp ran beside a vss stub and inn beside the vbn stub. In the CMFB the capacitor's outn trunk ran 55 um beside the sb2 trunk (11.5 fF), while the outp trunk had no neighbour.

In a split array the first letter's drains now lie under the top source bar and the second's over the bottom one, both bands and both gate bars over the whole array. Every shared trunk of the amplifier and the input shields leave by both edges, and the capacitors' output trunks of the CMFB share one track between the vdd trunk and a vss shield. The worst pair is now sink at 2.44% (59.4 against 60.9 fF), the others are within 1.03%, and each boost amplifier matches its partner net by net within 0.1%.

The ph1 short, first drawn as one NMOS and one PMOS with their drains on outp, coupled its clocks to outp alone (1.58 fF from ph1 and 1.89 fF from ph1b, against 0.16 and 0.14 fF to outn), because a drain bar of the kit's transistor runs beside its gate bar. Each device is now two halves with their drains on opposite outputs, and the couplings are 1.49 and 1.38 fF to outp against 1.43 and 1.34 fF to outn.
