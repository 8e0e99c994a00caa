# ------------------------------------------------------------------------------
# ota.tcl   layout of the gain-boosted folded-cascode OTA
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Main amplifier
# ------------------------------------------------------------------------------

load ota_main -silent
set edge -1.5

# Rows from the bottom: NMOS sinks between their cascodes, the input pair
# between the two halves of its tail, the PMOS sources between their
# cascodes, each row centred on xc. The NMOS cascodes sit beyond the pair's
# row, so that their drops to the output trunks above it meet none of its.
set xc 34.0
set row1 [expr {[width 6 1] + 0.4 + [width 20 0.75] / 2.0}]

set dev(mns)  [matched mns nmos 10 0.5 {x a b b a x} [expr {$xc - [width 12 0.5] / 2.0}] 0]
set dev(mnc1) [mos mnc1 nmos 5 0.3 4 [expr {$xc - $row1 - 0.4 - [width 4 0.3]}] 0]
set dev(mnc2) [mos mnc2 nmos 5 0.3 4 [expr {$xc + $row1 + 0.4}] 0]

# The tail of 11 fingers is split 6 and 5 on either side of the pair.
set dev(pair)  [matched pair nmos 5 0.75 {x a b b a a b b a x} [expr {$xc - [width 20 0.75] / 2.0}] 14.4]
set dev(tail1) [mos tail1 nmos 2 1 6 [expr {$xc - $row1}] 14.4]
set dev(tail2) [mos tail2 nmos 2 1 5 [expr {$xc + [width 20 0.75] / 2.0 + 0.4}] 14.4]

set half [expr {[width 40 1] / 2.0}]
set dev(mps)  [matched mps pmos 8 1 {x a b b a a b b a a b b a a b b a a b x} [expr {$xc - $half}] 29.65]
set dev(mpc1) [mos mpc1 pmos 8 0.3 4 [expr {$xc - $half - 0.7 - [width 4 0.3]}] 29.65]
set dev(mpc2) [mos mpc2 pmos 8 0.3 4 [expr {$xc + $half + 0.7}] 29.65]

# ---- nets ----------------------------------------------------------------------
net vss -6.7 {mns s l  mns tie t  mnc1 tie t  mnc2 tie t} 1

net cmfb  6.65 {mns ga f  mns gb l} 1
net sinkn 7.25 {mns da f  mnc1 s 1} 1
net sinkp 7.85 {mns db f  mnc2 s 1} 1
net gnn   8.45 {mnc1 g -1} 1
net gnp   9.05 {mnc2 g -1} 1
net tail  9.65 {pair s l  tail1 d 0  tail2 d 0}
net vss  10.25 {pair tie t  tail1 s 1  tail2 s 1  tail1 tie t  tail2 tie t} 1

# The summing-node inputs run between vss shields, away from the outputs.
set inp [net inp 19.2 {pair ga f} 1]
set inn [net inn 20.4 {pair gb l} 1]
set shield [list [lindex $inp 0] [lindex $inn 0]]
foreach y {18.6 19.8 21.0} {trunk $y $shield vss}
net vbn   21.6 {tail1 g -1  tail2 g -1} 1
net foldn 22.2 {pair da f  mps da f  mpc1 s 1} 1
net foldp 22.8 {pair db f  mps db f  mpc2 s 1} 1
net outn  23.4 {mnc1 d 0  mpc1 d 0} 1
net outp  24.0 {mnc2 d 0  mpc2 d 0} 1

net gpn   35.35 {mpc1 g -1} 1
net gpp   35.95 {mpc2 g -1} 1
net vbp   36.55 {mps ga f  mps gb l} 1
net vdd   37.15 {mps s l  mps tie t  mpc1 tie t  mpc2 tie t} 1

# the vss trunks joined at the left
jog -1.0 -6.7 10.25 18.6 19.8 21.0

finish
