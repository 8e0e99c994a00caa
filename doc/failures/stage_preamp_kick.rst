Preamp reset release disturbed amplify settling
===============================================

The first settling run at tt left 2.2 mV of error 42 ns into ph2. The residue dipped about 20 ns into ph2, when the preamp short opened and its outputs swung to the amplified full-scale residue, kicking the OTA outputs through the preamp input capacitance. The short now acts only in calibration, where the residue is small, and the settling error at tt fell to 0.06 mV.
