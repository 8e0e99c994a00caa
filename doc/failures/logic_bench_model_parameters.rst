Logic bench lost the model parameters it set by name
====================================================

The first run of the logic bench failed 70 of its 144 checks, every one of them on a case driven by the stage model, while the cases on the testbench comparator passed. The testbench had set the model's capacitors through the model's ``set`` task, and Icarus 13 compiles that task's ``case`` on a string as a comparison with a zero-width vector, so every call matched the first item and wrote ``vref``. vvp printed ``VVP ERROR: %cmp/u operand width mismatch`` on stderr and still exited 0. The testbench now writes each parameter by hierarchical assignment, and ``reufold.logic`` fails a run whose simulator reports an error. The model's parameter file (``+params``) is read through the same task, and in a short Icarus run every name in such a file landed in ``vref``.
