CMFB mirror drains at different levels
======================================

In the first-cut CMFB the diode of the PMOS mirror sat one Vsg below vdd, while its output had to carry the follower and the sink gate voltage. The two drains were 0.36 V apart at ss_cold and 0.34 V apart the other way at ff_hot, and the mirror error became a common-mode error of 20 mV at zero swing and 36.1 mV at full swing at ss_cold. A cascoded PMOS mirror had no room at ss_cold, where the follower put its output at 0.95 V of 1.14 V. Driving the sink gates straight from that DDA output did not work either, because the vcm devices then had their drains below their sources at ff_hot (sink gates at 0.22 V, pair sources at 0.40 V).

The DDA is now folded. Its pairs drain into two nodes that PMOS cascodes hold at one level, and an NMOS mirror below the cascodes drives the sink gates directly, so the mirror output sits at the sink gate voltage and the mirror diode at nearly the same voltage. With 0.5 um mirror devices a drain gap of 24 mV at ss_cold still gave 4 mV of common-mode error, because of their low output resistance. The mirror devices are 2 um long, and in the common_mode testbench their drains are within 14 mV of each other at every corner.
