Floating summing nodes in the stability testbench
=================================================

The amplify loop of the stability testbench is opened by inductors at the OTA inputs, and the summing nodes took their reset level through 1 Gohm. About 0.2 nA of leakage at the input gates was enough to move the operating point, and after a small change inside the CMFB the OTA inputs sat at 0.32 V instead of 0.54 V at tt, where the input tail leaves saturation. The amplify-loop crossover then read 35 MHz instead of 50 MHz. The summing nodes now take vcmi through inductors, which hold the DC level exactly and stay open in the analysed band.
