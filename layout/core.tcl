# ------------------------------------------------------------------------------
# core.tcl   layout of the analog core: bias, OTA, CMFB and output short
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/bias.tcl
source $here/ota.tcl
source $here/cmfb.tcl

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The OTA is mirrored about x = 0: the main amplifier on the axis, each
# boost amplifier beside its own half, the PMOS ones above and the NMOS ones
# below, with their ports facing out. The CMFB (with the ph1 short) is
# centred below them, and the bias and the boost references below it. The
# core is meant to sit a quarter turn round in the stage, so that the axis
# is the stage's own, with the top edge, nearest the inputs, facing capdac
# and the bottom edge facing the comparators. Blocks are 0.6 um apart,
# except 2 um above and below the main amplifier, whose supply stubs widen
# into those gaps.
load core -silent
foreach cell {bias otaref nboost pboost ota_main cmfb} {
    lassign $bbox($cell) x1 y1 x2 y2
    set wide($cell) [expr {$x2 - $x1}]
    set tall($cell) [expr {$y2 - $y1}]
}
set half [expr {$wide(cmfb) / 2.0}]
set close 0.6
set gap 2.0
set buses {refn refp vbnc vbpc}
set bottom -1.0

set y 0
inst bias xbias [expr {-$half}] $y
inst otaref xref [expr {$half - $wide(otaref)}] $y flip
set y [expr {$y + max($tall(bias), $tall(otaref)) + $close}]
inst cmfb xcmfb [expr {-$half}] $y
set y [expr {$y + $tall(cmfb) + $close}]
inst nboost xbn1 [expr {-1.0 - $wide(nboost)}] $y
inst nboost xbn2 1.0 $y flip
set y [expr {$y + $tall(nboost) + $gap}]
inst ota_main xmain [expr {-$wide(ota_main) / 2.0}] $y
set y [expr {$y + $tall(ota_main) + $gap}]
inst pboost xbp1 [expr {-1.0 - $wide(pboost)}] $y
inst pboost xbp2 1.0 $y flip
set top [expr {$y + $tall(pboost)}]

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# One channel on each side, columns 0.6 um apart from the blocks outward.
# A pair of the OTA's halves takes the same column on both sides, first,
# the inputs innermost with a vss column between them and the outputs: in
# amplify any coupling from a summing node to the output that it feeds
# back from adds to Cf, where the calibration cannot see it.
# Nets that both halves need run in both channels and cross on buses along
# the bottom edge or on the main amplifier's own trunks.
set pairs {
    inp inn  shield shield  outn outp  sinkn sinkp  gnn gnp  foldn foldp  gpn gpp
}
set sides {
    outn     {xmain outn xcmfb outn}
    outp     {xmain outp xcmfb outp}
    inp      {xmain inp}
    inn      {xmain inn}
    sinkn    {xmain sinkn xbn1 sense}
    sinkp    {xmain sinkp xbn2 sense}
    gnn      {xmain gnn xbn1 out}
    gnp      {xmain gnp xbn2 out}
    foldn    {xmain foldn xbp1 sense}
    foldp    {xmain foldp xbp2 sense}
    gpn      {xmain gpn xbp1 out}
    gpp      {xmain gpp xbp2 out}
    vbn      {xbias vbn xmain vbn xbn1 vbn xbn2 vbn xbp1 vbn xbp2 vbn xref vbn}
    vbp      {xbias vbp xmain vbp xbn1 vbp xbn2 vbp xbp1 vbp xbp2 vbp xref vbp xcmfb vbp}
    vbnc     {xbias vbnc xbn1 vbnc xbn2 vbnc}
    vbpc     {xbias vbpc xbp1 vbpc xbp2 vbpc xcmfb vbpc}
    refn     {xref refn xbn1 ref xbn2 ref}
    refp     {xref refp xbp1 ref xbp2 ref}
    cmfb_in  {xmain cmfb}
    cmfb_out {xcmfb cmfb}
    vcm      {xcmfb vcm}
    vcmi     {xbias vcmi}
    en       {xbias en}
    iref     {xbias iref}
    ph1      {xcmfb ph1}
    ph1b     {xcmfb ph1b}
    sa1      {xcmfb sa1}
    sa2      {xcmfb sa2}
    sb1      {xcmfb sb1}
    sb2      {xcmfb sb2}
}
set pins {iref en vcm inp inn outp outn vcmi vbn cmfb_out cmfb_in ph1 ph1b}

# port ends of each net on each side
foreach {net items} $sides {
    foreach side {left right} {set ends($net,$side) {}}
    foreach {name port} $items {
        foreach end $::ports($name,$port) {
            lassign $end px py
            lappend ends($net,[expr {$px < 0 ? "left" : "right"}]) [list $px $py]
        }
    }
}

# Columns: pairs first, mirrored, then the rest on each side outward. They
# stay 0.6 um apart, because at 0.48 um the model's null moved away from
# the transistors' (null gap at tt 0.234 to 0.251 codes).
set inner [expr {$half + 0.6}]
set pitch 0.6
set count(left) 0
set count(right) 0
foreach {n p} $pairs {
    set column($n,left) [expr {-$inner - $pitch * $count(left)}]
    set column($p,right) [expr {$inner + $pitch * $count(right)}]
    incr count(left)
    incr count(right)
}
foreach {net items} $sides {
    foreach side {left right} {
        if {[info exists column($net,$side)]} continue
        if {$ends($net,$side) eq "" && !($net in $buses)} continue
        set sign [expr {$side eq "left" ? -1 : 1}]
        set column($net,$side) [expr {$sign * ($inner + $pitch * $count($side))}]
        incr count($side)
    }
}

# Stubs on metal5 from each end out to its column. Two stubs of one side
# closer than 0.55 um in y would short, so the script stops there.
set stubs {}
proc stub {net side px py} {
    set cx $::column($net,$side)
    foreach other $::stubs {
        lassign $other onet oside oy
        if {$oside eq $side && $onet ne $net && abs($oy - $py) < 0.55} {
            puts stderr "stubs of $net and $onet at y = $py and $oy run into each other"
            exit 1
        }
    }
    lappend ::stubs [list $net $side $py]
    rect metal5 $cx [expr {$py - 0.15}] $px [expr {$py + 0.15}]
    rect metal5 [expr {$cx - 0.2}] [expr {$py - 0.2}] [expr {$cx + 0.2}] [expr {$py + 0.2}]
    rect via4 [expr {$cx - 0.1}] [expr {$py - 0.1}] [expr {$cx + 0.1}] [expr {$py + 0.1}]
}

# Buses across, each with a pad on both of its columns. They run below the
# channels' ends, under the vss strap across the bottom.
set bus_y {}
foreach net $buses {lappend bus_y [expr {$bottom - 0.3 - 0.6 * [llength $bus_y]}]}
foreach net $buses by $bus_y {
    set xa $column($net,left)
    set xb $column($net,right)
    rect metal5 [expr {$xa - 0.2}] [expr {$by - 0.15}] [expr {$xb + 0.2}] [expr {$by + 0.15}]
    foreach cx [list $xa $xb] {
        rect metal5 [expr {$cx - 0.2}] [expr {$by - 0.2}] [expr {$cx + 0.2}] [expr {$by + 0.2}]
        rect via4 [expr {$cx - 0.1}] [expr {$by - 0.1}] [expr {$cx + 0.1}] [expr {$by + 0.1}]
    }
    lappend ends($net,left) [list $xa $by]
    lappend ends($net,right) [list $xb $by]
}

# The columns of a pair both span the ends of either, so that they match.
set ceiling $top
foreach {net items} $sides {
    foreach side {left right} {
        set span($net,$side) [lsort -real [lmap end $ends($net,$side) {lindex $end 1}]]
    }
}
foreach {n p} $pairs {
    if {$n eq "shield"} continue
    set both [lsort -real [concat $span($n,left) $span($p,right)]]
    set span($n,left) $both
    set span($p,right) $both
}
foreach {net items} $sides {
    foreach side {left right} {
        if {![info exists column($net,$side)]} continue
        foreach end $ends($net,$side) {
            lassign $end px py
            if {abs($px - $column($net,$side)) > 1e-6} {stub $net $side $px $py}
        }
        set ys $span($net,$side)
        set ya [expr {[lindex $ys 0] - 0.2}]
        set yb [expr {[lindex $ys end] + 0.2}]
        # capdac's nets reach the top edge, the comparators' the bottom. The
        # inputs stay beside the main amplifier, because every crossing on the
        # way up would add to their coupling to the outputs.
        if {$net in {outp outn vcmi vcm}} {set yb $ceiling}
        if {$net in {outp outn vbn ph1 ph1b}} {set ya $bottom}
        if {$yb - $ya < 1.0} {set yb [expr {$ya + 1.0}]}
        set cx $column($net,$side)
        rect metal4 [expr {$cx - 0.1}] $ya [expr {$cx + 0.1}] $yb
        if {$net in $pins && ($side eq "left" || $ends($net,left) eq "")} {
            set labelled [expr {$net in {vbn ph1 ph1b} ? $ya : $yb - 0.2}]
            box [r [expr {$cx - 0.1}]] [r $labelled] [r [expr {$cx + 0.1}]] [r [expr {$labelled + 0.2}]]
            label $net c metal4
            port make
        }
    }
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# vdd and vss are straps of TopMetal1, 4 um wide and 2 um apart, down both
# sides over the channels: vdd inside, joined across the top, where its port
# is, and vss outside, joined across the bottom, where its port is. Every
# supply trunk of a block runs on metal5 under the straps to its own, up
# through TopVia1 cuts. The channels' metal4 columns pass under the straps.
# The strap across the top lies over the PMOS boost amplifiers' top rows and
# the one across the bottom under the channels' ends, each 2 um from the
# capacitors' TopMetal1 (the PMOS boost amplifiers' and the bias block's).
set ring 4.0
set space 2.0
foreach side {left right} {
    set edge_x($side) [expr {max($inner, $inner + $pitch * $count($side) + 1.0 - 2 * $ring - $space)}]
}
set across_top [expr {$top + 0.3 - $ring}]
set across_bottom [expr {$bottom + 0.25}]
set rings(vdd) [list [expr {-$edge_x(left)}] [expr {$edge_x(right)}] [expr {$across_bottom + $space}] $across_top]
set rings(vss) [list [expr {-$edge_x(left) - $ring - $space}] [expr {$edge_x(right) + $ring + $space}] \
    $across_bottom $across_top]
foreach net {vdd vss} {
    lassign $rings($net) xl xr yb yt
    set low [expr {$net eq "vdd" ? $yb : $yb - $ring}]
    rect metal6 [expr {$xl - $ring}] $low $xl [expr {$yt + $ring}]
    rect metal6 $xr $low [expr {$xr + $ring}] [expr {$yt + $ring}]
    if {$net eq "vdd"} {
        rect metal6 [expr {$xl - $ring}] $yt [expr {$xr + $ring}] [expr {$yt + $ring}]
        box [r -1.0] [r $yt] [r 1.0] [r [expr {$yt + $ring}]]
    } else {
        rect metal6 [expr {$xl - $ring}] [expr {$yb - $ring}] [expr {$xr + $ring}] $yb
        box [r -1.0] [r [expr {$yb - $ring}]] [r 1.0] [r $yb]
    }
    label $net c metal6
    port make
}

# TopVia1 cuts are 0.42 um at 0.84 um pitch, 0.42 um inside TopMetal1.
proc cuts {length width} {
    set along [expr {int(($length - 0.84 - 0.42) / 0.84) + 1}]
    set across [expr {int(($width - 0.2 - 0.42) / 0.84) + 1}]
    return [expr {max(1, $along) * max(1, $across)}]
}

set blocks {xbias bias xref ref xbn1 nboost1 xbn2 nboost2 xmain ota
            xbp1 pboost1 xbp2 pboost2 xcmfb cmfb}
set table {}
foreach net {vdd vss} {
    lassign $rings($net) xl xr yb yt
    set feeds(left) {}
    set feeds(right) {}
    foreach {name block} $blocks {
        set supply $::ports($name,$net)
        set where {}
        foreach end $supply {lappend where [expr {[lindex $end 0] < 0 ? "left" : "right"}]}
        set both [expr {"left" in $where && "right" in $where}]
        # Of several trunks the widest alone counts, with the whole current.
        set widest [lindex [lsort -real -decreasing -index 2 $supply] 0 2]
        set counted 0
        set order [lsort -real -index 1 [lmap end $supply side $where {concat $end $side}]]
        set supply [lmap item $order {lrange $item 0 end-1}]
        set where [lmap item $order {lindex $item end}]
        foreach end $supply side $where {
            lassign $end px py width length
            set far [expr {$side eq "left" ? $xl - $ring : $xr + $ring}]
            set near [expr {$side eq "left" ? $xl : $xr}]
            set pad [max $width 1.0]
            rect metal5 $far [expr {$py - $width / 2.0}] $px [expr {$py + $width / 2.0}]
            # The main amplifier's supply stubs widen into the gaps above and
            # below it, vss down by 1.7 um and vdd up by 2 um.
            set stub_width $width
            if {$name eq "xmain" && $width > 1.0} {
                set down [expr {$net eq "vss" ? 1.7 : 0.0}]
                set up [expr {$net eq "vdd" ? 2.0 : 0.0}]
                set stub_width [expr {$width + $down + $up}]
                rect metal5 $far [expr {$py - $width / 2.0 - $down}] $px [expr {$py + $width / 2.0 + $up}]
            }
            # A trunk within 1.2 um of one already taken up is joined to it
            # inside its block, and its pad would make a notch.
            set near_pad 0
            foreach taken [array names padded $net,$side,*] {
                if {abs([lindex [split $taken ,] 2] - $py) < 1.21} {set near_pad 1}
            }
            if {$near_pad} continue
            set padded($net,$side,$py) 1
            rect metal5 $far [expr {$py - $pad / 2.0}] $near [expr {$py + $pad / 2.0}]
            rect via5 [expr {min($far, $near) + 0.5}] [expr {$py - $pad / 2.0 + 0.1}] \
                [expr {max($far, $near) - 0.5}] [expr {$py + $pad / 2.0 - 0.1}]
            # A block fed at both ends counts its left feed alone, with its
            # whole current drawn at the middle of its trunk.
            if {($both && $side eq "right") || $width < $widest || $counted} continue
            set counted 1
            lappend feeds($side) [list $py $block]
            lappend table [list $net via5 [cuts $ring $pad] 0 $block]
            lappend table [list $net metal5 [expr {abs($px - $near)}] $stub_width $block]
            lappend table [list $net metal5 [expr {$both ? $length / 4.0 : $length}] $width $block]
        }
    }
    # from the port across to the corner of each side, then along the side,
    # each run carrying every block fed beyond it
    foreach side {left right} {
        set order [expr {$net eq "vdd" ? "-decreasing" : "-increasing"}]
        set fed [lsort -real $order -index 0 $feeds($side)]
        set all [lmap feed $fed {lindex $feed 1}]
        if {$all eq ""} continue
        set corner [expr {$side eq "left" ? abs($xl) : abs($xr)}]
        lappend table [list $net metal6 [expr {$corner + $ring}] $ring {*}$all]
        set from [expr {$net eq "vdd" ? $yt + $ring / 2.0 : $yb - $ring / 2.0}]
        set below $all
        foreach feed $fed {
            lassign $feed py block
            lappend table [list $net metal6 [expr {abs($from - $py)}] $ring {*}$below]
            set below [lrange $below 1 end]
            set from $py
        }
    }
}

# The vss columns between the inputs and the outputs, taken up by the main
# amplifier's vss stubs that cross them beside the inputs.
foreach side {left right} {
    set cx $column(shield,$side)
    set lo [expr {[lindex $span(inp,left) 0] - 1.0}]
    set hi [expr {[lindex $span(inp,left) end] + 1.0}]
    set ys {}
    foreach end $::ports(xmain,vss) {
        lassign $end px py
        if {($px < 0) == ($side eq "left") && $py > $lo && $py < $hi} {lappend ys $py}
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$cx - 0.1}] [expr {[lindex $ys 0] - 0.2}] [expr {$cx + 0.1}] [expr {[lindex $ys end] + 0.2}]
    foreach py $ys {
        rect metal5 [expr {$cx - 0.2}] [expr {$py - 0.2}] [expr {$cx + 0.2}] [expr {$py + 0.2}]
        rect via4 [expr {$cx - 0.1}] [expr {$py - 0.1}] [expr {$cx + 0.1}] [expr {$py + 0.1}]
    }
}

# Static drop table for python3 -m reufold.core. It leaves out the metal4
# drops and via stacks inside the blocks, from their supply trunks down to
# the device bars, and the bars themselves.
set file [open core_straps.txt w]
puts $file "# net layer length_or_cuts width blocks"
foreach row $table {puts $file [join $row " "]}
close $file

finish
gds write core.gds
quit -noprompt
