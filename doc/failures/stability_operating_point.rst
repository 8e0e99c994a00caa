Operating point of the stability testbench
==========================================

With the three loop-break circuits in one deck the operating point failed at tt and fell back to a transient operating point, which left the CMFB copies with their outputs near 1.1 V and gave no crossover for the CMFB loops. Each circuit converged on its own. Node sets at 0.55 V on the outputs and 0.3 V on the cmfb nets were added to the stability testbench.
