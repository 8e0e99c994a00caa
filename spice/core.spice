* ------------------------------------------------------------------------------
* core.spice   analog core: bias, OTA and CMFB
* ------------------------------------------------------------------------------

.subckt core vdd vss iref en vcm inp inn outp outn vcmi vbn
xbias vdd vss iref en vbn vbnc vbp vbpc vcmi bias
xota  vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc ota
xcmfb vdd vss outp outn vcm cmfb vbn cmfb
.ends core
