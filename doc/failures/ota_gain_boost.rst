OTA gain without cascode boosting
=================================

Device sweeps at tt and ss_hot gave gm/gds of only 16 to 35 for sg13_lv devices of 0.5 to 2 um length at the 0.15 to 0.3 V of drain-source voltage that the output window leaves. A plain folded cascode therefore reaches about 46 dB by hand estimate, far below the 66 dB limit, so both cascodes were given boost amplifiers. The PMOS-side boost amplifier is folded, because an NMOS pair at the fold node cannot pull the PMOS cascode gate down to about 0.4 V.
