# ------------------------------------------------------------------------------
# cmfb.tcl   layout of the DDA common-mode feedback
# ------------------------------------------------------------------------------

load cmfb -silent

# ports run on to the left edge
set edge -1.5

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# Tails and their diode share one diffusion, centre line at 0. The letters
# are ta1 a, tb1 b, ta2 c, tb2 d and mnt e, placed so that the output-side
# tails (a, b) and the vcm-side tails (c, d) share a centre.
set right [row nmos 0 0 {
    {common tl 5 4 {x a c d b e e b d c a e e a c d b x}}
}]

# Pairs, centre line at 10.75, each device in two halves mirrored about the
# row's centre, so that every pair and the output side against the vcm side
# share a centre. The mirror (mns a, mnm b) is common-centroid with dummies,
# over the right end of the tails, which take their drops at the left.
set right [max $right [row nmos 10.75 0 [list \
    {mos     ma1a 5    1 8} \
    {mos     ma2a 5    1 8} \
    {mos     mb2a 5    1 8} \
    {mos     mb1a 5    1 8} \
    {mos     mb1b 5    1 8} \
    {mos     mb2b 5    1 8} \
    {mos     ma2b 5    1 8} \
    {mos     ma1b 5    1 8} \
    {matched mm  2.25 4 {x a b b a x}} \
]]]

# Folding sources (mpf a, mpg b) common-centroid with dummies, their
# cascodes, and the tail bias over the gap between the pairs and the mirror,
# where its drop to the tail trunk meets no other drop
set x [row pmos 23.9 0 [list \
    {matched mp  4 4 {x a b b a a b b a x}} \
    {mos     mcf 5 1 2} \
    {mos     mcg 5 1 2} \
    [list past [expr {[lindex [dict get $dev(ma1b) bbox] 2] - 3.0}]] \
    {mos     mpt 4 1 1} \
    {mos     mct 4 1 1} \
]]

# The core's ph1 short between the outputs, beside the tail bias on the
# output trunks, each device as two halves with their drains on opposite
# outputs, so that the gate bar beside each drain couples its clock to both
# outputs alike. The NMOS well ties sit 2.5 um from the PMOS well.
set x [row nmos 23.9 [expr {$x + 1.8}] {{mos shn 2 0.13 1} {mos shm 2 0.13 1}}]
set x [row pmos 23.9 [expr {$x + 2.1}] {{mos shp 4 0.13 1} {mos shq 4 0.13 1}}]

# ------------------------------------------------------------------------------
# Degeneration resistors and compensation
# ------------------------------------------------------------------------------

# Each 198 um rppd as 11 segments of 18 um, in a row above the sources,
# with the capacitors mirrored about the block's centre beside them. Their
# ends take trunks of their own, which the level above joins to the trunks
# below.
set right [max $right $x]
set redge [expr {$right + 1.5}]
set xm [expr {($edge + $redge) / 2.0}]
set dev(rda) [res_chain rda 0.5 198 11 0 42.0]
set xr [expr {[lindex [dict get $dev(rda) bbox] 2] + 1.0}]
set dev(rdb) [res_chain rdb 0.5 198 11 $xr 42.0]
hints

set dev(ccn) [mim ccn 15 15 [expr {$xm - 3.0 - 16.2}] 34.0]
set dev(ccp) [mim ccp 15 15 [expr {$xm + 3.0}] 34.0]

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# two vss trunks, below the tails and between the rows, joined at the left
net vss -4.65 {tl s l  tl tie t} 1 1.2
net vss 3.9 {
    ma1a tie t  ma2a tie t  mb2a tie t  mb1a tie t
    mb1b tie t  mb2b tie t  ma2b tie t  ma1b tie t
    mm tie t  mm s l
} 1
jog -1.0 -4.65 3.9
trunk 3.9 {-1.0 0}

net tail 4.5 {tl g f  tl de f  mct d 0}
# The sources of the pairs and the resistor ends leave by the right edge,
# with the short's gates, so that both sides of the level above carry a
# like number of trunks.
set edge $redge
net sa1 5.1 {tl da f  ma1a s 1  ma1b s 1} 1
net sa2 5.7 {tl dc f  ma2a s 1  ma2b s 1} 1
net sb1 6.3 {tl db f  mb1a s 1  mb1b s 1} 1
net sb2 6.9 {tl dd f  mb2a s 1  mb2b s 1} 1
set edge -1.5

# The outputs run the block's width, outp to the right edge, each between
# two vcm trunks.
net vcm 14.35 {ma2a g -1  ma2b g -1  mb2a g -1  mb2b g -1} 1
trunk 14.35 [list $edge $redge]
set edge $redge
net outp 14.95 {ma1a g -1  ma1b g -1  shn d 0  shm s 1  shp d 0  shq s 1} 1
set edge -1.5
trunk 14.95 [list $edge $redge]
trunk 15.55 [list $edge $redge] vcm
net outn 16.15 {mb1a g -1  mb1b g -1  shn s 1  shm d 0  shp s 1  shq d 0} 1
trunk 16.15 [list $edge $redge]
trunk 16.75 [list $edge $redge] vcm
net pf    17.35 {ma2a d 0  ma2b d 0  mb2a d 0  mb2b d 0  mp da f  mcf s 1}
net pg    17.95 {ma1a d 0  ma1b d 0  mb1a d 0  mb1b d 0  mp db f  mcg s 1}
net sense 18.55 {mm da f  mm ga f  mm gb l  mcg d 0}
net cmfb  19.15 {mm db f  mcf d 0} 1
net vbpc  19.75 {mcf g -1  mcg g -1  mct g -1} 1
net pt    20.35 {mpt d 0  mct s 1}
set edge $redge
net ph1   20.95 {shn g -1  shm g -1} 1
net ph1b  22.15 {shp g -1  shq g -1} 1
set edge -1.5
net vss   21.55 {shn tie t  shm tie t} 1
net vbp   28.4 {mp ga f  mp gb l  mpt g -1} 1
net vdd   29.45 {mp s f  mp s l  mpt s 1  mp tie t  mcf tie t  mcg tie t  mpt tie t  mct tie t  shp tie t  shq tie t} 1 1.2
trunk 29.45 [list $edge $redge] "" 1.2

# The capacitors' trunks run between the vdd trunk and a vss shield, the
# resistor ends above.
trunk 31.25 [list $edge $redge] vss
set edge $redge
net sa2 31.85 {rda n c} 1
net sb2 32.45 {rdb n c} 1
net sa1 52.2 {rda p c} 1
net sb1 52.8 {rdb p c} 1
set edge -1.5

# capacitor plates: bottoms to the outputs, tops to cmfb
lassign [dict get $dev(ccn) bbox] x1 y1 x2 y2
jog [expr {$x1 + 1.5}] [expr {($y1 + $y2) / 2.0}] 30.65
trunk 30.65 [list $edge [expr {$x1 + 1.5}]] outn
lassign [dict get $dev(ccp) bbox] x1 y1 x2 y2
jog [expr {$x2 - 1.5}] [expr {($y1 + $y2) / 2.0}] 30.65
set edge $redge
trunk 30.65 [list [expr {$x2 - 1.5}]] outp
set edge -1.5
set tops {}
foreach cap {ccn ccp} {
    lassign [dict get $dev($cap) top] xt yt
    topvia $xt $yt
    jog $xt $yt 33.05
    lappend tops $xt
}
trunk 33.05 $tops cmfb

finish
