Smoke deck code read from analog inverter levels
================================================

benches/blocks/cosim.sp printed ``final_code = 99.9997`` at ff_hot, because the code was a weighted sum of the inverter output voltages and the levels were not exactly at the rails. The model comparator now weights each bit through a step at half of vdd, so the code is an integer at every corner.
