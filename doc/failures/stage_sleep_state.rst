Mismatch samples found no operating point
=========================================

Four of ten mismatch samples of the calibration bench at tt stopped with "Transient op failed", because with en low the clock generator held both phases low and left the trim bridges, the next-stage top plates and the cross-coupled pair without a defined state. Asleep, the clock generator now rests in ph1, so every summing and bridge node sits at its reset level, and the next-stage load keeps its top plates on vcm.
