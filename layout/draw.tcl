# ------------------------------------------------------------------------------
# draw.tcl   placement, straps and wiring on the kit's generators
# ------------------------------------------------------------------------------

# Every coordinate is in um. Each device gets its drains, sources and gates
# strapped on metal3 bars. A net is a metal5 trunk, reached from each bar by a
# via3, a metal4 drop and a via4.

proc r {v} {return [format %.3fum $v]}
proc max {a b} {expr {$a > $b ? $a : $b}}
proc min {a b} {expr {$a < $b ? $a : $b}}

proc rect {layer x1 y1 x2 y2} {
    box [r [min $x1 $x2]] [r [min $y1 $y2]] [r [max $x1 $x2]] [r [max $y1 $y2]]
    paint $layer
}

# ------------------------------------------------------------------------------
# Generated cells
# ------------------------------------------------------------------------------

# Places a generated cell with its left edge at x and its centre line at y,
# and returns its bounding box.
proc place {name generator parameters x y} {
    box [r $x] [r $y] [r $x] [r $y]
    magic::gencell sg13g2::$generator $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [r [expr {$x - $x1}]] [r [expr {$y - ($y1 + $y2) / 2.0}]]
    set placed [box values]
    select clear
    return $placed
}

# width of a generated transistor cell of nf fingers
proc width {nf l} {expr {$nf * ($l + 0.38) + 1.94}}

# ---- transistors --------------------------------------------------------------
# One transistor of nf fingers of width w, with its own guard ring. Drains
# sit on the even stripes and are strapped above the middle, sources below.
proc mos {name type w l nf x y} {
    lassign [place $name sg13_lv_$type [list w $w l $l nf $nf guard 1] $x $y] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set hs [expr {$w / 2.0 - 0.19}]
    set hb [min 0.3 [expr {($hs * 2 - 0.21) / 2.0}]]
    set pad [max 0.2 [expr {$l - 0.22}]]
    set bars [dict create bbox [list $x1 $y1 $x2 $y2]]

    # drains and sources
    # Each bar is at least 1.3 um long, for the metal3 area rule and room
    # for three drops.
    foreach {term parity ya yb} [list d 0 [expr {$hs - $hb}] $hs s 1 [expr {-$hs}] [expr {-$hs + $hb}]] {
        set xs {}
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set xk [expr {$xc + ($k - $nf / 2.0) * $pitch}]
            lappend xs $xk
            rect via2 [expr {$xk - 0.1}] [expr {$y + $ya}] [expr {$xk + 0.1}] [expr {$y + $yb}]
        }
        set grow [max 0.15 [expr {(1.3 - ([lindex $xs end] - [lindex $xs 0])) / 2.0}]]
        set xa [expr {[lindex $xs 0] - $grow}]
        set xb [expr {[lindex $xs end] + $grow}]
        rect metal3 $xa [expr {$y + $ya}] $xb [expr {$y + $yb}]
        dict set bars $term [list $xa [expr {$y + $ya}] $xb [expr {$y + $yb}]]
    }

    # gates along the top pads
    # Pads narrower than 0.5 um are lengthened on metal2, top and bottom, for
    # its area rule.
    set ga [expr {$y + $w / 2.0 + 0.075}]
    set gb [expr {$y + $w / 2.0 + 0.365}]
    set gm [max $gb [expr {$ga + 0.16 / $pad}]]
    set gx {}
    for {set j 0} {$j < $nf} {incr j} {
        set xj [expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch}]
        rect metal2 [expr {$xj - $pad / 2}] $ga [expr {$xj + $pad / 2}] $gm
        rect metal2 [expr {$xj - $pad / 2}] [expr {2 * $y - $gm}] [expr {$xj + $pad / 2}] [expr {2 * $y - $ga}]
        rect via2 [expr {$xj - $pad / 2}] $ga [expr {$xj + $pad / 2}] $gb
        lappend gx $xj
    }
    set grow [max [expr {$pad / 2 + 0.05}] [expr {(1.3 - ([lindex $gx end] - [lindex $gx 0])) / 2.0}]]
    set xa [expr {[lindex $gx 0] - $grow}]
    set xb [expr {[lindex $gx end] + $grow}]
    rect metal3 $xa $ga $xb $gb
    dict set bars g [list $xa $ga $xb $gb]
    return [tie $bars]
}

# ---- interdigitated arrays ------------------------------------------------------
# Transistors that share a source, drawn as one diffusion of two-finger
# units. The pattern gives a letter for each unit, or x for a dummy. Each
# unit is a drain stripe between two source stripes. The gates of the first
# letter are strapped along the top pads and those of the second along the
# bottom pads. With common set, the transistors share their gate too, and
# the gates of every letter are strapped along the top pads on one bar (g),
# so that more than two letters may share the diffusion. A dummy has its
# gate and drain on the source. With split set, the sources are strapped at
# the top of the stripes as well (bar st), and the drains of two letters lie
# between the source bars, the first's under the top bar and the second's
# over the bottom one, and both gate bars run the whole array, so that the
# two letters see the same neighbours.
proc matched {name type w l pattern x y {common 0} {split 0}} {
    set nf [expr {2 * [llength $pattern]}]
    lassign [place $name sg13_lv_$type [list w $w l $l nf $nf guard 1] $x $y] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set hs [expr {$w / 2.0 - 0.19}]
    set hb 0.3
    set pad [max 0.2 [expr {$l - 0.22}]]
    set letters {}
    foreach letter $pattern {
        if {$letter ne "x" && $letter ni $letters} {lappend letters $letter}
    }
    set bars [dict create bbox [list $x1 $y1 $x2 $y2]]

    # sources, and the drains of the dummies
    set ya [expr {$y - $hs}]
    set yb [expr {$ya + $hb}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {lappend stripes [expr {$xc + ($k - $nf / 2.0) * $pitch}]}
    for {set k 0} {$k <= $nf} {incr k} {
        set unit [lindex $pattern [expr {$k / 2}]]
        if {$k % 2 == 0 || $unit eq "x"} {
            set xk [lindex $stripes $k]
            rect via2 [expr {$xk - 0.1}] $ya [expr {$xk + 0.1}] $yb
        }
    }
    set xa [expr {[lindex $stripes 0] - 0.15}]
    set xb [expr {[lindex $stripes end] + 0.15}]
    rect metal3 $xa $ya $xb $yb
    dict set bars s [list $xa $ya $xb $yb]
    dict set bars sf [lindex $stripes 0]
    dict set bars sl [lindex $stripes end]
    set top $hs
    if {$split} {
        set ya [expr {$y + $hs - $hb}]
        set yb [expr {$y + $hs}]
        for {set k 0} {$k <= $nf} {incr k} {
            set unit [lindex $pattern [expr {$k / 2}]]
            if {$k % 2 == 0 || $unit eq "x"} {
                set xk [lindex $stripes $k]
                rect via2 [expr {$xk - 0.1}] $ya [expr {$xk + 0.1}] $yb
            }
        }
        rect metal3 $xa $ya $xb $yb
        dict set bars st [list $xa $ya $xb $yb]
        dict set bars stf [lindex $stripes 0]
        dict set bars stl [lindex $stripes end]
        set top [expr {$hs - $hb - 0.25}]
    }

    # drains, one band a letter, down from the top of the stripes
    set band 0
    set drains {}
    set u 0
    foreach unit $pattern {
        if {$unit ne "x"} {lappend drains [lindex $stripes [expr {2 * $u + 1}]]}
        incr u
    }
    foreach letter $letters {
        set ya [expr {$y + $top - ($band + 1) * $hb - $band * 0.25}]
        if {$split && $band == 1} {set ya [expr {$y - $hs + $hb + 0.25}]}
        set yb [expr {$ya + $hb}]
        set xs {}
        set u 0
        foreach unit $pattern {
            if {$unit eq $letter} {
                set xk [lindex $stripes [expr {2 * $u + 1}]]
                lappend xs $xk
                rect via2 [expr {$xk - 0.1}] $ya [expr {$xk + 0.1}] $yb
            }
            incr u
        }
        set grow [max 0.15 [expr {(0.75 - ([lindex $xs end] - [lindex $xs 0])) / 2.0}]]
        set xa [expr {[lindex $xs 0] - $grow}]
        set xb [expr {[lindex $xs end] + $grow}]
        if {$split} {
            set xa [expr {[lindex $drains 0] - 0.15}]
            set xb [expr {[lindex $drains end] + 0.15}]
        }
        rect metal3 $xa $ya $xb $yb
        dict set bars d$letter [list $xa $ya $xb $yb]
        dict set bars d${letter}f [lindex $xs 0]
        dict set bars d${letter}l [lindex $xs end]
        incr band
    }

    # gates
    # Pads narrower than 0.5 um are lengthened outward on metal2, for its
    # area rule.
    set top    [list [expr {$y + $w / 2.0 + 0.075}] [expr {$y + $w / 2.0 + 0.365}]]
    set bottom [list [expr {$y - $w / 2.0 - 0.365}] [expr {$y - $w / 2.0 - 0.075}]]
    set reach [max 0.29 [expr {0.16 / $pad}]]
    for {set j 0} {$j < $nf} {incr j} {
        set xj [expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch}]
        set ga [lindex $top 0]
        set gb [lindex $bottom 1]
        rect metal2 [expr {$xj - $pad / 2}] $ga [expr {$xj + $pad / 2}] [expr {$ga + $reach}]
        rect metal2 [expr {$xj - $pad / 2}] [expr {$gb - $reach}] [expr {$xj + $pad / 2}] $gb
    }
    # one gate bar a letter, on alternate sides, or a single one on top for
    # every letter where they share a gate
    set gates {}
    if {$common} {
        set gates [list {} top]
    } else {
        foreach letter $letters side {top bottom} {lappend gates $letter $side}
    }
    foreach {letter side} $gates {
        lassign [set $side] ga gb
        set xs {}
        set u 0
        foreach unit $pattern {
            if {$unit ne "x" && ($common || $unit eq $letter)} {
                foreach j [list [expr {2 * $u}] [expr {2 * $u + 1}]] {
                    set xj [expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch}]
                    lappend xs $xj
                    rect via2 [expr {$xj - $pad / 2}] $ga [expr {$xj + $pad / 2}] $gb
                }
            }
            incr u
        }
        set xa [expr {[lindex $xs 0] - $pad / 2 - 0.05}]
        set xb [expr {[lindex $xs end] + $pad / 2 + 0.05}]
        if {$split} {
            set first [lsearch -not $pattern x]
            set last [lsearch -not -all $pattern x]
            set xa [expr {$xc + (2 * $first + 0.5 - $nf / 2.0) * $pitch - $pad / 2 - 0.05}]
            set xb [expr {$xc + (2 * [lindex $last end] + 1.5 - $nf / 2.0) * $pitch + $pad / 2 + 0.05}]
        }
        rect metal3 $xa $ga $xb $gb
        dict set bars g$letter [list $xa $ga $xb $gb]
        dict set bars g${letter}f [lindex $xs 0]
        dict set bars g${letter}l [lindex $xs end]
    }

    # dummy gates down to the source bar
    lassign $bottom ga gb
    set u 0
    foreach unit $pattern {
        if {$unit eq "x"} {
            foreach j [list [expr {2 * $u}] [expr {2 * $u + 1}]] {
                set xj [expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch}]
                rect via2 [expr {$xj - $pad / 2}] $ga [expr {$xj + $pad / 2}] $gb
                rect metal3 [expr {$xj - $pad / 2 - 0.05}] $ga [expr {$xj + $pad / 2 + 0.05}] [expr {$y - $hs + $hb}]
            }
        }
        incr u
    }
    return [tie $bars]
}

# ---- rows of transistors --------------------------------------------------------
# Places transistors left to right on the centre line y from x, each in its
# own guard ring, and returns the x where the next one would go. Rings are
# 0.4 um apart in an NMOS row and wells 0.7 um apart in a PMOS row (over the
# 0.62 um well rule). Each item is one of
#   mos NAME W L NF            a single transistor
#   matched NAME W L PATTERN   a matched array (see matched)
#   common NAME W L PATTERN    a matched array with one gate (see matched)
#   past X                     go on from X if the row has not reached it
# and each placed device goes into the global dev array under its name.
proc row {type y x items} {
    upvar #0 dev dev
    set gap [expr {$type eq "nmos" ? 0.4 : 0.7}]
    foreach item $items {
        lassign $item kind name w l last
        switch -- $kind {
            mos     {set dev($name) [mos $name $type $w $l $last $x $y]}
            matched {set dev($name) [matched $name $type $w $l $last $x $y]}
            common  {set dev($name) [matched $name $type $w $l $last $x $y 1]}
            past    {set x [max $x $name]; continue}
            default {error "row: unknown item $item"}
        }
        set x [expr {[lindex [dict get $dev($name) bbox] 2] + $gap}]
    }
    return $x
}

# ---- guard ring tap -------------------------------------------------------------
# A via stack on the guard ring's lower-left corner, up to a metal3 pad
# (bar tie). The generator draws the ring's metal1 0.38 um inside the cell.
proc tie {bars} {
    lassign [dict get $bars bbox] x1 y1 x2 y2
    set x [expr {$x1 + 0.35}]
    set y [expr {$y1 + 0.34}]
    stack $x $y 1 3
    dict set bars tie [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
    return $bars
}

# ---- resistors ------------------------------------------------------------------
# A vertical rppd, or another generator's resistor. Its ends get metal3 pads
# (bars p at the top and n at the bottom), and each end takes its drop
# 0.55 um to its own side, so that a drop running past the far end never
# shares its column. A half length gives both pads that length each way.
set extblock {}
proc res {name w l x y {generator rppd} {half 0}} {
    lassign [place $name $generator [list w $w l $l bar 0] $x $y] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set bars [dict create bbox [list $x1 $y1 $x2 $y2]]
    foreach {term sign} {p 1 n -1} {
        set yt [expr {$y + $sign * ($l / 2.0 + 0.24)}]
        rect metal2 [expr {$xc - 0.2}] [expr {$yt - 0.2}] [expr {$xc + 0.2}] [expr {$yt + 0.2}]
        rect via2 [expr {$xc - 0.1}] [expr {$yt - 0.1}] [expr {$xc + 0.1}] [expr {$yt + 0.1}]
        if {$half > 0} {
            set xa [expr {$xc - $half}]
            set xb [expr {$xc + $half}]
        } else {
            set xa [expr {$xc - 0.2 - ($sign > 0 ? 0.6 : 0)}]
            set xb [expr {$xc + 0.2 + ($sign < 0 ? 0.6 : 0)}]
        }
        rect metal3 $xa [expr {$yt - 0.2}] $xb [expr {$yt + 0.2}]
        dict set bars $term [list $xa [expr {$yt - 0.2}] $xb [expr {$yt + 0.2}]]
        dict set bars ${term}x [expr {$xc - $sign * 0.55}]
    }

    # Magic writes no EXTBlock over an rppd or rhigh, so its body gets a mask hint
    set ex [expr {$w / 2.0 + 0.18}]
    set ey [expr {$l / 2.0 + 0.18}]
    lappend ::extblock [expr {$xc - $ex}] [expr {$y - $ey}] [expr {$xc + $ex}] [expr {$y + $ey}]
    return $bars
}

proc hints {} {
    if {$::extblock eq ""} return
    set current [units]
    units microns
    property MASKHINTS_EXTBLOCK [join [lmap v $::extblock {format %.3f $v}] " "]
    units {*}$current
    set ::extblock {}
}

# ---- MIM capacitors -------------------------------------------------------------
# A cap_cmim with its lower-left corner at (x, y). The top plate is taken out
# on TopMetal1 to the left, far enough to keep the plate's spacing, and its
# end is returned as top. The bottom plate is the cell's metal5.
proc mim {name w l x y} {
    lassign [place $name cap_cmim [list w $w l $l] $x 0] x1 y1 x2 y2
    select cell $name
    move [r 0] [r [expr {$y - $y1}]]
    lassign [box values] x1 y1 x2 y2
    select clear
    set yc [expr {($y1 + $y2) / 2.0}]
    set xt [expr {$x1 - 2.5}]
    rect metal6 [expr {$xt - 0.85}] [expr {$yc - 0.85}] [expr {$x1 + 3.0}] [expr {$yc + 0.85}]
    return [dict create bbox [list $x1 $y1 $x2 $y2] top [list $xt $yc]]
}

# TopMetal1 down to a metal5 trunk
proc topvia {x y} {
    rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

set metals {metal1 metal2 metal3 metal4 metal5}
set cuts   {via1 via2 via3 via4}

# single cuts at (x, y) from metal level a to level b, on 0.4 um pads
proc stack {x y a b} {
    for {set k $a} {$k <= $b} {incr k} {
        rect [lindex $::metals [expr {$k - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set k $a} {$k < $b} {incr k} {
        rect [lindex $::cuts [expr {$k - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Every metal4 line is kept. A drop that would run within 0.41 um of another
# line's column over a common stretch moves along its bar to the nearest
# free column, and one that finds none stops the script, because the two
# nets would short.
# Lines of the net being drawn (current) may touch.
set verticals {}
set current ""
proc free {x ya yb} {
    foreach v $::verticals {
        lassign $v xv y1 y2 owner
        if {$owner ne "" && $owner eq $::current} continue
        if {abs($xv - $x) < 0.41 && $ya < $y2 + 0.21 && $yb > $y1 - 0.21} {return 0}
    }
    return 1
}
proc claim {x ya yb} {
    if {![free $x $ya $yb]} {
        puts stderr "metal4 line at x = $x ($ya to $yb) of $::current runs into another"
        exit 1
    }
    lappend ::verticals [list $x $ya $yb $::current]
}

# a via3 on a metal3 bar near x, a metal4 drop to the trunk at y, and a via4.
# The first free column within steps pitches of x is taken, nearest first,
# and the metal4 is made at least least um long.
proc drop {bars term x y {pitch 0.21} {steps 6} {least 0}} {
    lassign [dict get $bars $term] x1 y1 x2 y2
    set yb [expr {($y1 + $y2) / 2.0}]
    set up [expr {$y > $yb ? 1 : -1}]
    set ya [expr {$yb - $up * (($y2 - $y1) / 2.0 + 0.06)}]
    set ye [expr {$y + $up * 0.16}]
    set chosen $x
    set order {0}
    for {set step 1} {$step <= $steps} {incr step} {lappend order $step [expr {-$step}]}
    foreach step $order {
        set xs [expr {$x + $step * $pitch}]
        if {$xs < $x1 + 0.15 || $xs > $x2 - 0.15} continue
        if {[free $xs [min $ya $ye] [max $ya $ye]]} {
            set chosen $xs
            break
        }
    }
    set x $chosen
    if {abs($ye - $ya) < $least} {set ye [expr {$ya + $up * $least}]}
    claim $x [min $ya $ye] [max $ya $ye]
    rect via3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    rect metal4 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $ye
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    return $x
}

# A metal5 trunk at y over the drops at xs. A named trunk is a port: it is
# labelled, runs on to the cell's edge at x = edge, and its end is kept in
# ports(CELL,NAME) for the level above, with the trunk's width and length.
set edge ""
proc trunk {y xs {name ""} {width 0.3}} {
    if {$name ne "" && $::edge ne ""} {lappend xs $::edge}
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.25}]
    set x2 [expr {[lindex $xs end] + 0.25}]
    rect metal5 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
    if {$name ne ""} {
        label $name c metal5
        port make
        set cell [cellname list self]
        set end [expr {$::edge ne "" && abs($::edge - [lindex $xs 0]) < 1e-6 ? $x1 : $x2}]
        lappend ::ports($cell,$name) [list $end $y $width [expr {$x2 - $x1}]]
    }
}

# The column of a drop: k = -1, 0 or 1 about a device's centre for its gate,
# drain and source, @n for the n-th 0.42 um column about the centre, f or l
# for the first or last stripe or finger of a bar of a matched group, c for
# a resistor end, t for the guard ring tap, or a number for itself.
proc column {bars term k} {
    lassign [dict get $bars bbox] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    switch -glob -- $k {
        c          {return [dict get $bars ${term}x]}
        f - l      {return [dict get $bars $term$k]}
        t          {lassign [dict get $bars tie] a b c d; return [expr {($a + $c) / 2.0}]}
        -1 - 0 - 1 {return [expr {$centre + $k * 0.42}]}
        @*         {return [expr {$centre + [string range $k 1 end] * 0.42}]}
        default    {return $k}
    }
}

# a net: drops from {device terminal column ...} to a trunk at y, 0.3 um
# wide unless given
proc net {name y items {port 0} {width 0.3}} {
    set ::current $name
    set xs {}
    foreach {device term k} $items {
        upvar #0 dev($device) bars
        lappend xs [drop $bars $term [column $bars $term $k] $y]
    }
    trunk $y $xs [expr {$port ? $name : ""}] $width
    set ::current ""
    return $xs
}

# ---- long resistors ---------------------------------------------------------------
# A long rppd as n vertical segments in series, side by side from x, joined
# alternately at the bottom and the top on metal3. Keep each segment a whole
# number of um: 27.5 um segments were extracted as 27 um each. Returns bars p (the first
# segment's top) and n (the last segment's free end) with their columns.
proc res_chain {name w l n x y} {
    set segment [expr {$l / $n}]
    set ends {}
    for {set i 0} {$i < $n} {incr i} {
        set bars [res $name$i $w $segment $x $y]
        lappend ends $bars
        set x [expr {[lindex [dict get $bars bbox] 2] + 0.4}]
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set term [expr {$i % 2 == 0 ? "n" : "p"}]
        lassign [dict get [lindex $ends $i] $term] x1 y1 x2 y2
        lassign [dict get [lindex $ends [expr {$i + 1}]] $term] a1 b1 a2 b2
        rect metal3 $x1 $y1 $a2 $b2
    }
    set first [lindex $ends 0]
    set last [lindex $ends end]
    set free [expr {$n % 2 == 0 ? "p" : "n"}]
    lassign [dict get $first bbox] x1 y1
    lassign [dict get $last bbox] a1 b1 x2 y2
    return [dict create bbox [list $x1 $y1 $x2 $y2] \
        p [dict get $first p] px [dict get $first px] \
        n [dict get $last $free] nx [dict get $last ${free}x]]
}

# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

# Saves the cell being drawn and keeps its bounding box for the level above.
# Its metal4 drops are forgotten, because the level above keeps its own
# wiring out of the cell.
proc finish {} {
    set cell [cellname list self]
    select top cell
    set ::bbox($cell) [box values]
    select clear
    save $cell
    set ::verticals {}
    set ::edge ""
}

# Places a drawn cell with its left edge at x and its bottom at y, mirrored
# left to right with flip, and keeps the ends of its ports as
# ports(NAME,PORT) in this cell's coordinates.
proc inst {cell name x y {flip ""}} {
    box [r $x] [r $y] [r $x] [r $y]
    getcell $cell
    identify $name
    if {$flip eq "flip"} {sideways}
    lassign [box values] x1 y1 x2 y2
    move [r [expr {$x - $x1}]] [r [expr {$y - $y1}]]
    lassign [box values] x1 y1 x2 y2
    select clear
    lassign $::bbox($cell) lx1 ly1 lx2 ly2
    foreach key [array names ::ports $cell,*] {
        set port [lindex [split $key ,] 1]
        set ::ports($name,$port) {}
        foreach end $::ports($key) {
            set px [lindex $end 0]
            set py [lindex $end 1]
            set gx [expr {$flip eq "flip" ? $x2 - ($px - $lx1) : $x1 + ($px - $lx1)}]
            lappend ::ports($name,$port) [concat [list $gx [expr {$y1 + ($py - $ly1)}]] [lrange $end 2 end]]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# the end of an instance's port, or of its k-th trunk of that name
proc terminal {name port {k 0}} {
    return [lindex $::ports($name,$port) $k]
}

# metal5 at (x, y) for each y joined through a metal4 jog at x
proc jog {x args} {
    set ys [lsort -real $args]
    set ya [expr {[lindex $ys 0] - 0.16}]
    set yb [expr {[lindex $ys end] + 0.16}]
    claim $x $ya $yb
    foreach y $ys {
        rect metal5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect metal4 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
}
