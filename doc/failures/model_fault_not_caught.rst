Model fault not caught by a quarter tail
========================================

The first slip planted for the model was the NMOS boost amplifier's tail drawn with one finger's width as its total, a quarter of its current. In weak inversion the pair's transconductance fell with the current while the branch's output resistance rose, so the boost amplifier kept most of its gain. The OTA's gain fell from 85.4 to 77.6 dB at tt and from 77.1 to 68.2 dB at ff_hot, and the model's gain_after_cal_model rose from 0.045 to 0.061% at tt and from 0.084 to 0.151% at ff_hot, within the 0.2% row, so the row held and the fault was not caught. The fault stays in the configuration as a listed miss. A second slip, the same tail's length typed as 10 um for 1 um, starves the boost amplifier, gives 62.3 dB at ff_hot and 0.375% on the model row in a patched copy, and is the model fault that is caught.
