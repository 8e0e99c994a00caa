Model settling tail taken from the wrong step
=============================================

The model first took the part of a step still owed at 42 ns from a step of the amplify loop alone, with 1 Gohm resistors for the DC levels, comparing the output at 42 ns with the output at 100 ns. At tt the model's calibrated gain error was then -0.015%, against -0.047% for the transistors at the same code (128), a gap of 0.032% against the 0.05% row. A longer run of that deck showed the cause: its output was still drifting, -0.39970 V at 104 ns, -0.39936 V at 500 ns and -0.39808 V at 2 us, through the resistors, so the reference was not final, and the loop started from a settled state rather than from the end of a sample phase. The tail now comes from the settling bench, the whole stage's full-scale step, as the residue at 42 ns against the residue at 150 ns. At tt the tail is 125 ppm, the model gives -0.034%, and the gap falls to 0.013% (calibration run of the working tree of commit 3631200, its post run again by hand).

The clean-clone sign-off run of commit 14ebe9a then showed the tail itself to be the wrong shape. Three copies of the settling run at ss_cold gave 0.142 mV still owed at 42 ns for a residue of 0.39 V with d = +1, 0.110 mV for -0.10 V with d = +1, and 0.021 mV for +0.10 V with d = 0, so the remainder follows the DAC step, not the residue, and the gain fit takes it into its DAC term. Scaled with the residue, it had added 365 ppm to the model's gain at ss_cold, and the gap there was 0.038% with both at code 128. The model now adds the remainder in proportion to the DAC step. Run by hand on the parameters of that sign-off run, it then gave gaps of 0.001% at tt and 0.002% at ss_cold, where the transistors and the model chose the same code, and 0.027 to 0.040% at ss_hot, ff_cold and ff_hot, where the transistors ended one code higher (129) than the model (128).
