# ------------------------------------------------------------------------------
# bias.tcl   layout of the bias block
# ------------------------------------------------------------------------------

load bias -silent

# ports run on to the left edge
set edge -1.5

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# NMOS row, centre line at 0
# The two reference sinks (mn1 a, mn2 b) are interdigitated with dummies.
set right [row nmos 0 0 {
    {matched mn    2  1    {x a b x}}
    {mos     mtail 10 1    4}
    {mos     mrep  4  0.75 2}
    {mos     mnc1  4  1    2}
    {mos     mnc2  4  1    2}
    {mos     meni  1  0.13 1}
    {mos     moffi 2  0.13 1}
    {mos     moffn 1  0.13 1}
    {mos     moffc 1  0.13 1}
}]

# PMOS row, centre line at 19
# Neighbouring wells are 0.7 um apart, over the 0.62 um rule. The two
# sources (mp1 a twice, mp3 b) share a common centroid.
# The enable switches sit beyond the NMOS row, so that their drops into the
# channel never share a column with the NMOS drops.
set x [row pmos 19 0 [list \
    {matched mp    8 1    {x a b a x}} \
    {mos     mpc1  8 1    4} \
    {mos     mpc3  8 1    2} \
    [list past $right] \
    {mos     menip 2 0.13 1} \
    {mos     moffp 2 0.13 1} \
    {mos     moffq 2 0.13 1} \
]]

# ------------------------------------------------------------------------------
# Resistors and decoupling
# ------------------------------------------------------------------------------

set xr [expr {max($right, $x) + 1.0}]
set dev(rin) [res rin 1   2  $xr 9]
set dev(rn)  [res rn  0.5 23 [expr {$xr + 3}] 9]
set dev(rp)  [res rp  0.5 19 [expr {$xr + 6}] 9]
hints

# Two cap_cmim of 25.46 um stand for a 36 um square, beyond the kit's 30 um
# limit. They sit side by side on the vss trunk with their bottom plates
# bridged, and their top plates meet above them and come down to vcmi at
# the left. The second is far enough out that the first's top plate keeps
# the TopMetal1 spacing from the drop between them.
set vss -7.45
set xc [expr {$xr + 12.5}]
set dev(cd1) [mim cd1 25.46 25.46 $xc [expr {$vss - 0.15}]]
set dev(cd2) [mim cd2 25.46 25.46 [expr {$xc + 31.1}] [expr {$vss - 0.15}]]
rect metal5 [expr {$xc + 26.1}] [expr {$vss + 2.0}] [expr {$xc + 31.65}] [expr {$vss + 22.0}]
set strip [expr {$vss + 28.6}]
lassign [dict get $dev(cd1) top] xt y1
lassign [dict get $dev(cd2) top] xs y2
rect metal6 [expr {$xt - 0.85}] $y1 [expr {$xt + 0.85}] [expr {$strip + 0.85}]
rect metal6 [expr {$xs - 0.85}] $y2 [expr {$xs + 0.85}] [expr {$strip + 0.85}]
rect metal6 [expr {$xt - 0.85}] [expr {$strip - 0.85}] [expr {$xs + 0.85}] [expr {$strip + 0.85}]
topvia $xt 11.8

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

set drops [net vss $vss {
    mtail s 1  mn s l  meni s 1  moffi s 1  moffn s 1  moffc s 1
    mtail tie t  mrep tie t  mn tie t  mnc1 tie t  mnc2 tie t
    meni tie t  moffi tie t  moffn tie t  moffc tie t
} 1 1.2]
trunk $vss [list [lindex $drops 0] [expr {$xc + 1.0}]] "" 1.2

net tail  7.0 {mtail d 0  mtail g -1  mrep s 1}
net nmid  7.6 {mn da f  mnc1 s 1}
net pbot  8.2 {mn db f  mnc2 s 1}
net iref  8.8 {moffi d 0  rin p c} 1
net vbn   9.4 {mn ga f  mn gb l  mnc1 d 0  moffn d 0  rn n c} 1
net vbnc 10.0 {mnc1 g -1  mnc2 g -1  moffc d 0  rin n c  rn p c} 1
net enb  10.6 {meni d 0  moffi g -1  moffn g -1  moffc g -1  menip d 0}
net en   11.2 {meni g -1  menip g -1  moffp g -1  moffq g -1} 1
set drops [net vcmi 11.8 {mrep d 0  mrep g -1  mpc3 d 0} 1]
trunk 11.8 [list [lindex [lsort -real $drops] end] $xt]
net vbpc 12.4 {mnc2 d 0  mpc1 g -1  mpc3 g -1  moffq d 0  rp n c} 1
net vbp  25.6 {mp ga f  mp gb l  mpc1 d 0  moffp d 0  rp p c} 1
net pmid 26.2 {mp da f  mpc1 s 1}
net pcm  26.8 {mp db f  mpc3 s 1}
net vdd  28.05 {
    mp s l  menip s 1  moffp s 1  moffq s 1
    mp tie t  mpc1 tie t  mpc3 tie t  menip tie t  moffp tie t  moffq tie t
} 1 1.2

finish
