CMFB with a mirrored current output
===================================

The first CMFB mirrored the DDA sense current into a self-cascoded diode that set the sink gates. In the operating-point check of the core at tt the output common mode settled at 0.37 V and then at 0.42 V, because a few percent of ratio error between the PMOS sources, the tail and the sinks had to be corrected by a DDA transconductance of only about 50 uS. The DDA now drives a high-impedance node whose voltage reaches the sink gates through a source follower, and equal Miller capacitors from both outputs to that node compensate the common-mode loop.
