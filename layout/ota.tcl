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
set xc 53.3
set row1 [expr {[width 11 1] + 0.4 + [width 28 0.5] / 2.0}]

# The pair and the sources are mirrored about xc with their letters
# exchanged, each letter on a common centroid. The four sink units cannot
# be both, so they stay a b b a.
set dev(mns)  [matched mns nmos 10 0.5 {x a b b a x} [expr {$xc - [width 12 0.5] / 2.0}] 0 0 1]
set dev(mnc1) [mos mnc1 nmos 6 0.3 4 [expr {$xc - $row1 - 0.4 - [width 4 0.3]}] 0]
set dev(mnc2) [mos mnc2 nmos 6 0.3 4 [expr {$xc + $row1 + 0.4}] 0]

# The tail of 22 fingers is split 11 and 11 on either side of the pair.
set dev(pair)  [matched pair nmos 5 0.5 {x b a b a a a b b b a b a x} [expr {$xc - [width 28 0.5] / 2.0}] 14.4 0 1]
set dev(tail1) [mos tail1 nmos 2 1 11 [expr {$xc - $row1}] 14.4]
set dev(tail2) [mos tail2 nmos 2 1 11 [expr {$xc + [width 28 0.5] / 2.0 + 0.4}] 14.4]

set half [expr {[width 68 1] / 2.0}]
set sources [concat x [lrepeat 4 a b b a] [lrepeat 4 b a a b] x]
set dev(mps)  [matched mps pmos 7.6 1 $sources [expr {$xc - $half}] 30.15 0 1]
set dev(mpc1) [mos mpc1 pmos 9 0.3 4 [expr {$xc - $half - 0.7 - [width 4 0.3]}] 30.15]
set dev(mpc2) [mos mpc2 pmos 9 0.3 4 [expr {$xc + $half + 0.7}] 30.15]

# ---- nets ----------------------------------------------------------------------
# Each net of the n half runs to the left edge and its partner of the p half
# to the right edge on the same track, from drops mirrored about xc. Shared
# nets span both edges, so that both halves see the same neighbours.
set left  $edge
set right [expr {2 * $xc - $edge}]
proc mirrored {name y n p} {
    set ::edge $::left
    net $name$n $y [lindex $p 0] 1
    set ::edge $::right
    net [lindex $p 1] $y [lindex $p 2] 1
    set ::edge $::left
}
proc shared {name y items {port 0} {width 0.3}} {
    set xs [net $name $y $items $port $width]
    trunk $y [list $::left $::right] "" $width
    if {$port} {lappend ::ports([cellname list self],$name) [list [expr {$::right + 0.25}] $y $width [expr {$::right - $::left + 0.5}]]}
    return $xs
}
proc at {offset} {expr {$::xc + $offset}}

# sinks: vss below, fed at both ends and the middle of each source bar
shared vss -7.55 [list mns s [at -5.0]  mns s [at 0]  mns s [at 5.0] \
    mns tie t  mnc1 tie t  mnc2 tie t] 1 2.0

# The NMOS cascodes' drains take the outputs down, below the sinks, so that
# no output drop passes under an input trunk: there a crossing of an input's
# own output adds to Cf in amplify, where the calibration cannot see it.
mirrored out -5.95 n [list [list mnc1 d 0] outp [list mnc2 d 0]]
shared cmfb 6.58 [list mns ga [at -1.2]  mns gb [at 1.2]] 1
mirrored sink 7.18 n [list [list mns da [at -0.63]  mnc1 s 1] sinkp [list mns db [at 0.63]  mnc2 s -1]]
mirrored gn   7.78 n [list [list mnc1 g -1] gnp [list mnc2 g 1]]
shared tail 8.38 [list pair s [at -1.0]  pair s [at 1.0]  pair st [at -2.0]  pair st [at 2.0] \
    tail1 d 0  tail2 d 0]

# The summing-node inputs leave the pair's gate bars, bottom and top, by
# drops of one length, each to a track between two vss shields.
set edge $left
net inp 9.58 [list pair ga [at -6.0]] 1
set edge $right
net inn 19.22 [list pair gb [at 6.0]] 1
set edge $left
shared vss 10.18 [list mns st [at -5.0]  mns st [at 0]  mns st [at 5.0] \
    pair tie t  tail1 s 1  tail2 s -1  tail1 tie t  tail2 tie t] 1
# The shields leave at both edges as well, so that in the level above each
# input runs between vss stubs too.
foreach y {8.98 18.62 19.82} {
    trunk $y [list $left $right] vss
    lappend ::ports(ota_main,vss) [list [expr {$right + 0.25}] $y 0.3 [expr {$right - $left + 0.5}]]
}

shared vbn 20.42 [list tail1 g -1  tail2 g 1] 1
mirrored fold 21.02 n [list [list pair da [at -4.0]  mps da [at -10.0]  mpc1 s 1] \
    foldp [list pair db [at 4.0]  mps db [at 10.0]  mpc2 s -1]]
mirrored out 21.62 n [list [list mpc1 d 0] outp [list mpc2 d 0]]

mirrored gp 36.35 n [list [list mpc1 g -1] gpp [list mpc2 g 1]]
shared vbp  36.95 [list mps ga [at -1.2]  mps gb [at 1.2]] 1
shared vdd  39.0 [list mps s [at -46.0]  mps s [at -0.6]  mps s [at 46.0] \
    mps st [at -45.5]  mps st [at 0.6]  mps st [at 45.5] \
    mps tie t  mpc1 tie t  mpc2 tie t] 1 2.0

# the vss trunks joined at both edges
jog -1.0 -7.55 8.98 10.18 18.62 19.82
jog [expr {$right - 0.5}] -7.55 8.98 10.18 18.62 19.82

finish

# ------------------------------------------------------------------------------
# Boost amplifiers
# ------------------------------------------------------------------------------

# A boost amplifier's compensation: the cap_cmim from out to cz and the rppd
# from cz to vss, beyond the rows, with cz on a trunk at y below vss. The
# plate's bottom edge is given, so that its centre keeps clear of the out
# trunk: a jog shorter than 0.4 um breaks the metal4 area rule.
proc compensation {cap length x y bottom} {
    upvar #0 dev dev
    set dev(rz) [res rz 0.5 $length $x 0]
    set xc [expr {[lindex [dict get $dev(rz) bbox] 2] + 4.0}]
    set dev(cc) [mim cc $cap $cap $xc $bottom]
    lassign [dict get $dev(cc) bbox] x1 y1 x2 y2
    set xb [expr {$x1 + 1.5}]
    jog $xb [expr {($y1 + $y2) / 2.0}] $y
    trunk $y [list [drop $dev(rz) p [dict get $dev(rz) px] $y] $xb]
    return [dict get $dev(cc) top]
}

# ---- NMOS cascode boost -----------------------------------------------------------
load nboost -silent
set edge -1.5

# NMOS below, PMOS above; the NMOS row is shifted so that no drop into the
# channel between the rows shares a column with one from above.
row nmos 0 0.9 {
    {mos msa 3.2 1 1}
    {mos msb 3.2 1 1}
    {mos mca 2.4 1 1}
    {mos mcb 2.4 1 1}
}
set x [row pmos 13.75 0 {
    {mos     mt   8 1   4}
    {matched pair 5 0.5 {x a b x}}
    {mos     mm   2 0.5 1}
    {mos     mo   2 0.5 1}
}]
lassign [compensation 11 5 [expr {$x + 1.0}] -4.0 -2.0] xt yt
hints

net vss  -3.3 {msa s 1  msb s 1  msa tie t  msb tie t  mca tie t  mcb tie t  rz n c} 1 0.6
net vbn   3.3 {msa g -1  msb g -1} 1
net vbnc  3.9 {mca g -1  mcb g -1} 1
net fa    4.5 {msa d 0  mca s 1  pair da f}
net fb    5.1 {msb d 0  mcb s 1  pair db f}
net md    5.7 {mca d 0  mm d 0  mm g -1  mo g -1}
set out [net out 6.3 {mcb d 0  mo d 0} 1]
net tail  6.9 {mt d 0  pair s l}
net ref   7.5 {pair ga f} 1
net sense 8.1 {pair gb l} 1
net vbp  19.45 {mt g -1} 1
net vdd  20.5 {mt s 1  mm s 1  mo s 1  mt tie t  pair tie t  mm tie t  mo tie t} 1 1.2
topvia $xt $yt
jog $xt $yt 6.3
trunk 6.3 [list [lindex [lsort -real $out] end] $xt]

finish

# ---- PMOS cascode boost -----------------------------------------------------------
load pboost -silent
set edge -1.5

set right [row nmos 0 0 {
    {mos     mt   5.2 1   2}
    {matched pair 6   0.5 {x a b b a x}}
    {mos     mm   1   0.5 2}
    {mos     mo   1   0.5 2}
}]
set x [row pmos 14.95 0.9 {
    {matched ms  7 0.5 {x a b b a a b b a x}}
    {mos     mca 8 0.5 2}
    {mos     mcb 8 0.5 2}
}]
lassign [compensation 19.8 4.5 [expr {max($x, $right) + 1.0}] -5.3 -3.0] xt yt
hints

net vss  -4.25 {mt s 1  mm s 1  mo s 1  mt tie t  pair tie t  mm tie t  mo tie t  rz n c} 1 1.2
net vbn   4.3 {mt g -1} 1
net tail  4.9 {mt d 0  pair s l}
net ref   5.5 {pair ga f} 1
net sense 6.1 {pair gb l} 1
net fa    6.7 {pair da f  ms da f  mca s 1}
net fb    7.3 {pair db f  ms db f  mcb s 1}
net md    7.9 {mm d 0  mm g -1  mo g -1  mca d 0}
set out [net out 8.5 {mo d 0  mcb d 0} 1]
net vbpc 20.65 {mca g -1  mcb g -1} 1
net vbp  21.25 {ms ga f  ms gb l} 1
net vdd  22.3 {ms s f  ms s l  ms tie t  mca tie t  mcb tie t} 1 1.2
topvia $xt $yt
jog $xt $yt 8.5
trunk 8.5 [list [lindex [lsort -real $out] end] $xt]

finish

# ------------------------------------------------------------------------------
# Boost references
# ------------------------------------------------------------------------------

load otaref -silent
set edge -1.5

set right [row nmos 0 0 {
    {mos mnd  3   0.3 1}
    {mos mnc  3   0.3 1}
    {mos mns  4.8 0.5 1}
    {mos mpt1 1   1   1}
    {mos mpt2 1   1   1}
}]
set x [row pmos 14.95 0 {
    {mos mnt1 8   1   1}
    {mos mnt2 8   1   1}
    {mos mpd  4.4 0.3 1}
    {mos mpc  4.4 0.3 1}
    {mos mps  8   1   1}
}]

# each 70 um rppd as two segments of 35 um, both ends at the top
set dev(rn) [res_chain rn 0.5 70 2 [expr {max($x, $right) + 1.0}] 7.0]
set dev(rp) [res_chain rp 0.5 70 2 [expr {[lindex [dict get $dev(rn) bbox] 2] + 1.0}] 7.0]
hints

net vss  -4.95 {mns s 1  mpt1 s 1  mpt2 s 1  rn n c
               mnd tie t  mnc tie t  mns tie t  mpt1 tie t  mpt2 tie t} 1 1.2
net ngc   4.5 {mnt1 d 0  mnd d 0  mnd g -1  mnc g -1}
net nr    5.1 {mnd s 1  rn p c}
net ngs   5.7 {mnt2 d 0  mnc d 0  mns g -1}
net refn  6.3 {mnc s 1  mns d 0} 1
net pgc   6.9 {mpt1 d 0  mpd d 0  mpd g -1  mpc g -1}
net pr    7.5 {mpd s 1  rp n c}
net pgs   8.1 {mpt2 d 0  mpc d 0  mps g -1}
net refp  8.7 {mpc s 1  mps d 0} 1
net vbn   9.3 {mpt1 g -1  mpt2 g -1} 1
net vbp  20.65 {mnt1 g -1  mnt2 g -1} 1
net vdd  21.7 {mnt1 s 1  mnt2 s 1  mps s 1  rp p c
               mnt1 tie t  mnt2 tie t  mpd tie t  mpc tie t  mps tie t} 1 1.2

finish
