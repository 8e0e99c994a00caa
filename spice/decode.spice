* ------------------------------------------------------------------------------
* decode.spice   sub-ADC decisions to DAC switch controls
* ------------------------------------------------------------------------------

.subckt decode vdd vss dhi dhib dlo dlob cal pol ph2 selp selpb selz selzb seln selnb

* valid decisions only
* A level is chosen only when both latch outputs differ, so a metastable
* comparator leaves every DAC switch open and never shorts two references.
xnhi    nhi  dhib dhi     vdd vss sg13g2_nor2b_1
xnlo    nlo  dlo  dlob    vdd vss sg13g2_nor2b_1
xmid    mida dhi  dhib    vdd vss sg13g2_nor2b_1
xmidb   midb dlob dlo     vdd vss sg13g2_nor2b_1
xmidn   midn mida midb    vdd vss sg13g2_nand2_1

* calibration forces d by polarity
xpolb   polb pol          vdd vss sg13g2_inv_1
xmuxp   wantp nhi polb cal vdd vss sg13g2_mux2_1
xmuxn   wantn nlo pol  cal vdd vss sg13g2_mux2_1
xzero   wantz midn cal    vdd vss sg13g2_nor2_1

* gate with ph2 and drive
xselpb  selpb wantp ph2   vdd vss sg13g2_nand2_1
xselp   selp  selpb       vdd vss sg13g2_inv_2
xselnb  selnb wantn ph2   vdd vss sg13g2_nand2_1
xseln   seln  selnb       vdd vss sg13g2_inv_2
xselzb  selzb wantz ph2   vdd vss sg13g2_nand2_1
xselz   selz  selzb       vdd vss sg13g2_inv_2
.ends decode
