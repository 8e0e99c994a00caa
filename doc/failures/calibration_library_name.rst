Calibration library built under a hidden name
=============================================

The first build of the d_cosim library left a file named ``.so`` and no ``build/calibration_cosim.so``, so benches/blocks/cosim.sp could not load the logic at tt. vlnggen takes the library name from the first argument ending in ``.v`` and finds none among ``.sv`` sources. The Makefile now links the wrapper into build/ as ``calibration_cosim.v`` and passes that name first.
