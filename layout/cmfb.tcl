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
# beyond the tails so that its drops to the vss trunk between the rows meet
# none of theirs.
set right [max $right [row nmos 10.75 0 [list \
    {mos     ma1a 5    1 8} \
    {mos     ma2a 5    1 8} \
    {mos     mb2a 5    1 8} \
    {mos     mb1a 5    1 8} \
    {mos     mb1b 5    1 8} \
    {mos     mb2b 5    1 8} \
    {mos     ma2b 5    1 8} \
    {mos     ma1b 5    1 8} \
    [list past $right] \
    {matched mm  2.25 4 {x a b b a x}} \
]]]

# Folding sources (mpf a, mpg b) common-centroid with dummies, their
# cascodes, and the tail bias beyond the rows below, where its drop to the
# tail trunk meets no other drop
set x [row pmos 23.9 0 [list \
    {matched mp  4 4 {x a b b a a b b a x}} \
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

# each 198 um rppd as 11 segments of 18 um
set dev(rda) [res_chain rda 0.5 198 11 [expr {$right + 1.0}] 5.4]
set xr [expr {[lindex [dict get $dev(rda) bbox] 2] + 1.0}]
set dev(rdb) [res_chain rdb 0.5 198 11 $xr 5.4]
set xc [expr {[lindex [dict get $dev(rdb) bbox] 2] + 4.0}]
hints

set dev(ccp) [mim ccp 15 15 $xc 30]
set dev(ccn) [mim ccn 15 15 [expr {$xc + 22}] 30]

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# two vss trunks, below the tails and between the rows, joined at the left
net vss -4.2 {tl s l  tl tie t} 1
net vss 3.9 {
    ma1a tie t  ma2a tie t  mb2a tie t  mb1a tie t
    mb1b tie t  mb2b tie t  ma2b tie t  ma1b tie t
    mm tie t  mm s l
} 1
jog -1.0 -4.2 3.9
trunk 3.9 {-1.0 0}

net tail 4.5 {tl g f  tl de f  mct d 0}
set a1 [net sa1 5.1 {tl da f  ma1a s 1  ma1b s 1  rda p c}]
set a2 [net sa2 5.7 {tl dc f  ma2a s 1  ma2b s 1  rda n c}]
set b1 [net sb1 6.3 {tl db f  mb1a s 1  mb1b s 1  rdb p c}]
set b2 [net sb2 6.9 {tl dd f  mb2a s 1  mb2b s 1  rdb n c}]

set outp [net outp 14.95 {ma1a g -1  ma1b g -1} 1]
set outn [net outn 15.55 {mb1a g -1  mb1b g -1} 1]
net vcm   16.15 {ma2a g -1  ma2b g -1  mb2a g -1  mb2b g -1} 1
net pf    16.75 {ma2a d 0  ma2b d 0  mb2a d 0  mb2b d 0  mp da f  mcf s 1}
net pg    17.35 {ma1a d 0  ma1b d 0  mb1a d 0  mb1b d 0  mp db f  mcg s 1}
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
