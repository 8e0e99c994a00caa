CMFB follower slewing at wake
=============================

In the start-up testbench at ff_cold and ff_hot the output common mode never settled and swung between vss and about 1.2 V with a period near 50 ns, although the operating point there is correct and a 10 mV step on vcm settles. Only the 10 uA follower tail pulled the sink gates down, at about 17 mV/ns, so every overshoot of the cmfb net held the strong ff sinks on long enough to drive the outputs to the opposite rail. The tail is now 40 uA, and the follower is four times wider so that its Vgs and the level of the high node are unchanged.

After the change the wake settled at ff_cold in the start-up testbench, while ff_hot still ended about 19 mV from vcm from the static CMFB offset, which is on the pending list.
