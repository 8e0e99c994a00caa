Operating point lost at ss_cold and ff_cold
===========================================

The calibration bench at ss_cold and the stability bench at ff_cold gave no value in the first full sign-off run, because the plain Newton start of the operating point failed and the transient fallback stopped with "timestep too small" or left the CMFB loop copy in a wrong state. The sign-off options now carry noopiter, which goes straight to gmin stepping, and the calibration bench at ss_cold then converged. The stability bench at ff_cold still falls into the transient fallback after the later CMFB change and gives no phase margin, so that case stays on the pending list.
