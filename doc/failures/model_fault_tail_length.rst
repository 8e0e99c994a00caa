Model fault not caught by the tail length slip
==============================================

With the input pair at twice its gm and the PMOS boost rppd at 4.5 um, the NMOS boost tail typed 10 um long for 1 um (nboost_tail_length) costs less gain than it did on the first cut, because the doubled pair and the boosted PMOS side keep more of the output resistance. The table below gives the ota bench's dc_gain under the slip (`signoff sim signoff/reufold.toml ota --corner CORNER --samples 0` on a patched copy with `make layout`). Without the slip the same bench gives 79.4 to 95.9 dB.

=======  ============
Corner   dc_gain
=======  ============
tt       77.1 dB
ss_cold  79.9 dB
ss_hot   68.5 dB
ff_cold  84.3 dB
ff_hot   67.0 dB
=======  ============

At ff_hot, where the slip hurts most, the model bench gives gain_after_cal_model 0.182% (mean -0.167%, sigma 0.005%), within the 0.2% row, so the fault is no longer caught. The same bench gives 0.071% without the slip. The fault stays in the configuration as a listed miss. These model figures come from copies whose benches, model and configuration are those of commit 2b5f04b, because the model's zero comparison bench had not landed on the OTA's branch when they were run.

Two other slips of the same kind were not caught either. The PMOS boost tail typed 10 um long gives 64.6 dB at ss_hot (70.9 dB at ff_hot) and 0.150% on the model row at ss_hot. The 70 um rppd under refn typed as one 35 um segment gives 65.1 dB at ff_hot and 0.174%. Neither was kept. The slip kept as the second model fault (refn_resistor_length) is the same rppd typed 7 um for 70 um. refn then falls from 0.15 V to 20 mV at ff_hot, the OTA gives 46.2 dB at ff_hot, 51.8 dB at ss_hot, 60.0 dB at tt, 70.3 dB at ff_cold and 71.7 dB at ss_cold, and the model row gives 1.31% at ff_hot (sndr 50.6 dB), so the row catches it.
