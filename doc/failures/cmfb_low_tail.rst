DDA tail at the low window edge
===============================

In the first cut, with an output at the 0.33 V window edge at ss_cold, the source of the DDA device that senses it fell near 46 mV, where the 2u/2u tail on vbn loses 30 to 40% of its current. The tails now run in weak inversion from their own diode, fed from vbp, at about 1 uA each, where their saturation voltage is about 90 mV at ss_cold. The degeneration resistor was lowered from 300 to 200 kohm, so that the device at the low edge carries less current and its source sits higher, which raised the tail drain from 101 to 116 mV at ss_cold. Pair devices of twice the width gave the same headroom but lowered the amplify-loop crossover by 4.5% at tt through their gate capacitance on the outputs.

The tails lose about 12% of their current between zero swing and the window edge at ss_cold. That loss comes from their output conductance, not from the knee, and the common_mode testbench shows at most 6.1 mV of common-mode error over the window at any corner.
