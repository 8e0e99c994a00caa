Model settling tail taken from the wrong step
=============================================

The model first took the part of a step still owed at 42 ns from a step of the amplify loop alone, with 1 Gohm resistors for the DC levels, comparing the output at 42 ns with the output at 100 ns. At tt the model's calibrated gain error was then -0.015%, against -0.047% for the transistors at the same code (128), a gap of 0.032% against the 0.05% row. A longer run of that deck showed the cause: its output was still drifting, -0.39970 V at 104 ns, -0.39936 V at 500 ns and -0.39808 V at 2 us, through the resistors, so the reference was not final, and the loop started from a settled state rather than from the end of a sample phase. The tail now comes from the settling bench, the whole stage's full-scale step, as the residue at 42 ns against the residue at 150 ns. At tt the tail is 125 ppm, the model gives -0.034%, and the gap falls to 0.013% (calibration run of the working tree of commit 3631200, its post run again by hand).
