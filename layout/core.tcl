# ------------------------------------------------------------------------------
# core.tcl   layout of the analog core: bias, OTA and CMFB
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/bias.tcl

gds write bias.gds
quit -noprompt
