Planted refn slip refused by the extraction
===========================================

Once the stage took its own merged extraction of the core, the build of the planted slip refn_resistor_length ran ``signoff extract``, which matches the layout to the schematic first, and stopped: the 7 um resistor drawn as two segments of 3.5 um extracted as 6 um (clean-clone run of commit 34e9623). A fault whose build fails is no catch. The slip is now drawn as one segment of 7 um, which matches its schematic, and the model's row catches it.
