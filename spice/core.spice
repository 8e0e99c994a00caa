* ------------------------------------------------------------------------------
* core.spice   analog core: bias, OTA and CMFB
* ------------------------------------------------------------------------------

* The CMFB output (cmfb_out) and the OTA sink gates (cmfb_in) are separate
* ports, joined by the level above, so that a bench can open the common-mode
* loop on the same core that the stage uses, drawn or not. The output short
* of ph1 sits in the core, between the outputs it joins.
.subckt core vdd vss iref en vcm inp inn outp outn vcmi vbn cmfb_out cmfb_in ph1 ph1b
xbias  vdd vss iref en vbn vbnc vbp vbpc vcmi bias
xota   vdd vss inp inn outp outn cmfb_in vbn vbnc vbp vbpc ota
xcmfb  vdd vss outp outn vcm cmfb_out vbp vbpc cmfb
xshort vdd vss outp outn ph1 ph1b tgate wn=4u wp=8u  $ outputs to their common mode within ph1
.ends core
