Ramp figure counted the wake
============================

The first sign-off run of the ramp at tt reported 50 points and 395 mV of residue error, because the measurement counted the ph2 pulses before the ramp began, while the bias was still waking. The ramp post-processing now counts only pulses from 1 us on and requires exactly 41 of them, so a short or truncated run fails.
