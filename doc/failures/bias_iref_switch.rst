Bias enable switch in the iref path
===================================

An NMOS enable switch in series with iref had its source at vbnc, about 0.61 V, and stopped conducting at ss_cold. The iref pin rose to 4.6 V and the reference device carried only 12 uA, so a unit sink at vbn gave 6.2 uA instead of 10 uA. The series switch was removed, and iref now enters through a short rppd, while the off state keeps the switch that diverts iref to vss.
