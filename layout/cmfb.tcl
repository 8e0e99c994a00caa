# ------------------------------------------------------------------------------
# cmfb.tcl   layout of the DDA common-mode feedback
# ------------------------------------------------------------------------------

load cmfb -silent

# ports run on to the left edge
set edge -1.5

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# Tails, centre line at 0. The four pair tails are placed a1 b1 b2 a2, so
# each pair's two tails share a centre.
set right [row nmos 0 0 {
    {mos mta1 5 4 3}
    {mos mtb1 5 4 3}
    {mos mtb2 5 4 3}
    {mos mta2 5 4 3}
    {mos mnt  5 4 8}
}]

# Pairs, centre line at 10.75, in the same order, and the mirror (mns a,
# mnm b) interdigitated with dummies, beyond the tails so that its drops to
# the vss trunk between the rows meet none of theirs
set right [max $right [row nmos 10.75 0 [list \
    {mos     ma1 5    1 8} \
    {mos     mb1 5    1 8} \
    {mos     mb2 5    1 8} \
    {mos     ma2 5    1 8} \
    [list past $right] \
    {matched mm  2.25 2 {x a b x}} \
]]]

# Folding sources (mpf a, mpg b) with a common centroid, their cascodes, and
# the tail bias beyond the rows below, where its drop to the tail trunk
# meets no other drop
set x [row pmos 23.9 0 [list \
    {matched mp  5 1 {x a b x}} \
    {mos     mcf 5 1 2} \
    {mos     mcg 5 1 2} \
    [list past $right] \
    {mos     mpt 4 1 1} \
    {mos     mct 4 1 1} \
]]
set right [max $right $x]

# ------------------------------------------------------------------------------
# Degeneration resistors and compensation
# ------------------------------------------------------------------------------

# each 385 um rppd as 11 segments of 35 um
set dev(rda) [res_chain rda 0.5 385 11 [expr {$right + 1.0}] 5.4]
set xr [expr {[lindex [dict get $dev(rda) bbox] 2] + 1.0}]
set dev(rdb) [res_chain rdb 0.5 385 11 $xr 5.4]
set xc [expr {[lindex [dict get $dev(rdb) bbox] 2] + 4.0}]
hints

set dev(ccp) [mim ccp 8 8 $xc 30]
set dev(ccn) [mim ccn 8 8 [expr {$xc + 14}] 30]

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# two vss trunks, below the tails and between the rows, joined at the left
net vss -4.2 {
    mta1 s 1  mtb1 s 1  mtb2 s 1  mta2 s 1  mnt s 1
    mta1 tie t  mtb1 tie t  mtb2 tie t  mta2 tie t  mnt tie t
} 1
net vss 3.9 {ma1 tie t  mb1 tie t  mb2 tie t  ma2 tie t  mm tie t  mm s l}
jog -1.0 -4.2 3.9
trunk 3.9 {-1.0 0}

net tail 4.5 {mta1 g -1  mtb1 g -1  mtb2 g -1  mta2 g -1  mnt g -1  mnt d 0  mct d 0}
set a1 [net sa1 5.1 {mta1 d 0  ma1 s 1  rda p c}]
set a2 [net sa2 5.7 {mta2 d 0  ma2 s 1  rda n c}]
set b1 [net sb1 6.3 {mtb1 d 0  mb1 s 1  rdb p c}]
set b2 [net sb2 6.9 {mtb2 d 0  mb2 s 1  rdb n c}]

set outp [net outp 14.95 {ma1 g -1} 1]
set outn [net outn 15.55 {mb1 g -1} 1]
net vcm   16.15 {ma2 g -1  mb2 g -1} 1
net pf    16.75 {ma2 d 0  mb2 d 0  mp da f  mcf s 1}
net pg    17.35 {ma1 d 0  mb1 d 0  mp db f  mcg s 1}
net sense 17.95 {mm da f  mm ga f  mm gb l  mcg d 0}
set cm [net cmfb 18.55 {mm db f  mcf d 0} 1]
net vbpc  19.15 {mcf g -1  mcg g -1  mct g -1} 1
net pt    19.75 {mpt d 0  mct s 1}
net vbp   28.4 {mp ga f  mp gb l  mpt g -1} 1
net vdd   29.0 {mp s l  mpt s 1  mp tie t  mcf tie t  mcg tie t  mpt tie t  mct tie t} 1

# capacitor plates: bottoms to the outputs, tops to cmfb
foreach {cap trunk_y drops} [list ccp 14.95 $outp ccn 15.55 $outn] {
    lassign [dict get $dev($cap) bbox] x1 y1 x2 y2
    set xb [expr {$x1 + 1.5}]
    jog $xb [expr {($y1 + $y2) / 2.0}] $trunk_y
    trunk $trunk_y [list [lindex [lsort -real $drops] end] $xb]
    lassign [dict get $dev($cap) top] xt yt
    topvia $xt $yt
    jog $xt $yt 18.55
    trunk 18.55 [list [lindex [lsort -real $cm] end] $xt]
}

finish
