Sub-ADC kickback sampled by the stage
=====================================

The model's calibrated gain error at ff_hot was -0.061% against -0.122% for the transistors, a gap of 0.061% against the 0.05% agreement row (clean-clone sign-off run of commit 14ebe9a). The settling bench's full-scale residue at ff_hot ended at 0.38915 V where the other corners gave 0.38982 to 0.38990 V and the model's charge balance 0.38975 V. With the input's 50 ohm source resistance replaced by 1 mohm in a copy of that run, the residue came out at 0.38996 V, so the stage was sampling a disturbance of its own input. The sub-ADC comparators latched on ph1e, the same edge that opens the summing-node switches, and at the fast hot corner their kickback reached the bottom plates through the source resistance before the summing nodes were open. The kick depends on the decision and the input, so it is a gain error that the calibration does not see. The comparators now latch two inverters after ph1e, when the summing nodes are open and bottom-plate sampling makes any later disturbance of the bottom plates harmless. In copies of the same runs, the residue came out at 0.38986 V at ff_hot (two inverters and four gave the same) and unchanged at ss_cold. The ramp at ss_cold still gave 0.201 mV of residue error, and the calibration at ff_hot gave -0.027% after calibration (from -0.122%) with a model gap of 0.034% (``signoff sim signoff/reufold.toml calibration --corner ff_hot``).
