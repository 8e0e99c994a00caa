OTA fold-node reference too close to vdd
========================================

The first replica for the PMOS boost reference used a narrow cascode, which put the reference 82 mV below vdd in the operating-point check of the core at tt. The PMOS sources were pushed into triode and carried 102 uA instead of 120 uA. The replica cascode now has the current density of the bias cascode, and the fold node sits 174 mV below vdd at tt.
