Sign-off over its 30-minute aim
===============================

``.ci/run`` took 31 to 36 minutes on 8 cores, against the specification's
30-minute aim, and 202 to 233 CPU-minutes against the plan's 150. ngspice's
own count (``rusage all``) in a run of the calibration deck at tt showed
where the time goes: 89% of its 330 s was device evaluation, over 73,976
Newton iterations, and three quarters of its 15,258 accepted time points
fall in the 5 ns after each clock edge. The extracted core alone has 314
transistors, one for each drawn finger or dummy (262 fingers in the
schematic), which sign-off's extraction does not merge.

First attempt, taken back. Runs of the first microsecond of the calibration
deck with one option changed at a time found that raising the charge floor
of the truncation-error test from 0.01 fC to 0.1 fC halved the iterations,
while a looser current tolerance, more Newton iterations per step, a larger
step limit or a looser truncation factor changed the count by 3% at most.
Full runs at tt with the new floor moved the calibrated gain by less than
0.00001% and the ramp's residue error by 4 uV, and ``.ci/run`` on a clean
clone of commit 0f5ae07 took 18 minutes. But at ss_cold and ss_hot one ramp
point, 0.12 V, close to the sub-ADC threshold there (118 mV in the StrongARM
block bench at ss_cold), came out with the DAC left open for the whole
amplify phase: the latch's set-reset stage held both outputs low, which
needs both latch nodes low, a state that its cross-coupled pair cannot hold
for 50 ns, and a run of the settling deck at that input stopped with a time
step too small at the same decision. At ff_cold the calibration ended at
code 129, one code away from the earlier runs with ngspice's floor
(model_agreement 0.046% for 0.007%). With ngspice's floor the ramp at
ss_cold was right again (0.201 mV). The floor was put back in every deck.

The runs of this note were made on copies of the decks that sign-off wrote
in the clean-clone runs of commit 7f45c11 (the profile, the charge floor at
tt, the noise and wake decks, the StrongARM bench) and commit 0f5ae07 (the
ramp point at ss_cold, the settling cycles, the ramp start), with only the
setting named changed. The stage is the same in both.

What stays. Three decks held their step far below what their figures need,
or ran longer than their figures need. Each change was run against the old
deck at one corner:

- the noise deck's latch-window transient steps at most 20 ps, not 2 ps:
  the window moved by 0.3 ps of 246 ps and the residue noise by 0.001 uV
  at tt, and the deck took 49 s for 89 s;
- the wake run steps at most 1 ns, not 0.1 ns: the wake time moved by
  0.02 ns of 165 ns at tt, and the run took 7 s for 55 s;
- the settling deck runs eight cycles, not eleven: at ss_cold, the slowest
  wake, the error moved by 0.1 uV and the final value by 0.2 uV, and the
  deck took 39 s for 54 s. Six cycles moved the final value by 30 uV.

Starting the ramp at 0.5 us instead of 1 us was tried at ss_cold and not
taken: its first point moved by 43 uV, the stage still waking.
