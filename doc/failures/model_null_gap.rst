Model on another null than the transistors
==========================================

The noiseless model's null lay 0.6 to 0.8 code below the transistors' at the hot corners (128.16 against 129.00 at ff_hot on the sign-off run of commit 2b25369), and the agreement row hid it, because it compares final codes. The model compared its residue 42 ns into amplify, while the zero latch is clocked as ph2 falls, 48 to 49 ns in, and it had no comparison error at all.

The model now compares at the latch instant, which the settling deck reads from ph2b, with what the stage still owes then, and it takes the residue that each polarity reads as zero from the zero comparison's bench. On the repaired stage (``signoff sim signoff/reufold.toml calibration --corner C --samples 0`` on the working tree of commit 3096e80) the null gap was still 0.64 code at ff_hot (128.25 against 128.88) and 0.26 code at ss_hot. The trials' residues showed why: the transistors read about 220 uV more than the model in pol 0 and about as much less in pol 1, so the difference reverses with pol and moves the null, which an offset would not.

The settling deck held in calibration at code 128 at ff_hot gave the same reversing part, 246 uV, and 27 uV with the summing-node reset switches at 1u/2u in place of 8u/16u, against 24 uV in the model. The share of the reset switch's channel charge that stays on the summing node depends on how the reference switches hold the bottom plates, so it differs between vrefp and vrefn and reverses with pol. The settling deck now runs four calibration cycles at code 128 before its measured step, and the model adds the reversing part of the difference between those residues and its own first trials. The null gap is then 0.17, 0.17, 0.20, 0.04 and 0.03 code at tt, ss_cold, ss_hot, ff_cold and ff_hot in the same runs on the working tree of commit 40f60ea. The trials at code 128 of the search and of the held calibration differ by 20 to 30 uV, which is most of what is left.
