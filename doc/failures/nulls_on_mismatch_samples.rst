Nulls of a mismatch sample outside its trials
=============================================

In the clean-clone run of commit 34e9623, the calibration post of tt samples 2 and 4 stopped with "every trial's residue has one sign", so gain_after_cal_mismatch had no value from them. A sample's comparison offset holds the trials of a pass several steps from the residue's zero, and no two trials bracket it. The nulls feed only null_gap, which is judged at the corners, so the post now reads them at the corners only and says so on a sample. At a corner a comparison that misreads the trial nearest the null leaves the crossing a step beyond the trials (tt with capdac drawn, pass 1 at 128.20), and the crossing is then extrapolated from the two nearest trials if it lies within one step of them.
