Model parameters lost in Icarus
===============================

The first stage model read its parameter file into a SystemVerilog string and chose the parameter with a case on that string. Icarus 13 compiled the case so that every name matched the first item, and each value was written into vref, while vvp printed "%cmp/u operand width mismatch" and still exited 0. The model then ran on its defaults (code 126 at every corner). The logic testbench, which sets the parameters by hierarchical assignment, showed it with a short parameter file. Names are now read into vectors of 32 characters, which Icarus compares correctly, and the runner fails a model run whose output holds "ERROR". The tests in tests/test_model.py run the model on ideal parameters and check the code and gain against the charge equations, so a lost parameter fails them.
