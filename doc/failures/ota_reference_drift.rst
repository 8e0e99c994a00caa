OTA boost references drifting with temperature
==============================================

Boost references made as the difference of a diode's and a replica cascode's gate-source voltages moved from 0.09 V at ss_cold to 0.18 V at ss_hot on the sink side. At the cold corners the sinks sat below their saturation voltage, and at ss_hot the NMOS cascode of the low output went into triode. The output window is fixed while the saturation voltages of a stack device and of its cascode rise together, so the best drain level is nearly constant at about 0.18 V from each rail. Each reference is now a bias current times an rppd under a replica cascode diode, which gives 0.14 to 0.19 V for refn and 0.18 to 0.19 V below vdd for refp over the five corners.
