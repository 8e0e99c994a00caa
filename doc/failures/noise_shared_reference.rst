Noise deck starved its amplify loop of bias current
===================================================

The noise deck gave 512 uV at ff_hot with the OTA term at 447 uV. Its capacitance probe, a second copy of the core, was tied to the same 20 uA reference source as the core of the amplify loop, so each bias block received 10 uA and every vbn unit carried about 5 uA instead of 10 uA. The OTA, the CMFB and the preamp of the loop ran at half their current. The probe now has its own 20 uA source. With the first-cut preamp and latch the same deck then gives 357 uV at ff_hot, with the OTA term at 254 uV.
