Clock generator found no operating point at ss_cold
===================================================

The nonoverlap timing deck stopped at ss_cold with "timestep too small" in the transient operating point, because the cross-coupled NOR pair and its delay cells left Newton iterations without a path from the high-impedance internal nodes. The sign-off options now add rshunt=1e12, which ties every node to ground through 1 Tohm, and the deck then converged at every corner with gaps of 0.8 to 1.7 ns.
