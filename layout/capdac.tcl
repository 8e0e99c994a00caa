# ------------------------------------------------------------------------------
# capdac.tcl   layout of the capacitor arrays and their switches
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl

# The generator spaces the gate contacts of 0.13 um fingers 0.08 um apart on
# metal1, so every transistor here has its gate contacts joined.
rename place kit_place
proc place {name generator parameters x y} {
    if {[string match sg13_lv_* $generator] && ![dict exists $parameters conn_gates]} {
        dict set parameters conn_gates 1
    }
    return [kit_place $name $generator $parameters $x $y]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# ---- narrow transistors -----------------------------------------------------------
# One finger narrower than 2 um. The generator's own vias would put the
# drain and source metal2 within 0.21 um of the gate's, so its vias are left
# out: the drain and source take a via1 on the centre line and run out on
# metal2 to bars left and right of the guard ring, and the gate takes one on
# its upper contact with a pad up to its bar. The returned box includes the
# bars.
proc small {name type w l x y} {
    set parameters [list w $w l $l nf 1 guard 1 viasrc 0 viadrn 0 viagate 0 conn_gates 0]
    lassign [place $name sg13_lv_$type $parameters [expr {$x + 1.5}] $y] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set bars [dict create bbox [list $x1 $y1 $x2 $y2]]
    set tied [tie $bars]

    # drain and source
    set ys $y
    foreach {term sign} {d -1 s 1} {
        set xk [expr {$xc + $sign * $pitch / 2.0}]
        set xe [expr {$sign < 0 ? $x1 - 0.3 : $x2 + 0.3}]
        rect via1 [expr {$xk - 0.1}] [expr {$ys - 0.1}] [expr {$xk + 0.1}] [expr {$ys + 0.1}]
        rect metal2 [expr {$xk - $sign * 0.145}] [expr {$ys - 0.1}] [expr {$xe + $sign * 0.15}] [expr {$ys + 0.1}]
        rect via2 [expr {$xe - 0.1}] [expr {$ys - 0.1}] [expr {$xe + 0.1}] [expr {$ys + 0.1}]
        set xa [expr {$sign < 0 ? $x1 - 1.5 : $x2 + 0.1}]
        set xb [expr {$sign < 0 ? $x1 - 0.1 : $x2 + 1.5}]
        rect metal3 $xa [expr {$ys - 0.15}] $xb [expr {$ys + 0.15}]
        dict set tied $term [list $xa [expr {$ys - 0.15}] $xb [expr {$ys + 0.15}]]
        dict set tied ${term}f [expr {($xa + $xb) / 2.0}]
    }

    # gate: both contacts widened on metal1 for its area rule, a via1 on the
    # upper one and a metal2 pad up to a via2 under the bar
    set yg [expr {$y + $w / 2.0 + 0.22}]
    foreach yc [list $yg [expr {2 * $y - $yg}]] {
        rect metal1 [expr {$xc - 0.3}] [expr {$yc - 0.105}] [expr {$xc + 0.3}] [expr {$yc + 0.105}]
    }
    rect via1 [expr {$xc - 0.1}] [expr {$yg - 0.1}] [expr {$xc + 0.1}] [expr {$yg + 0.1}]
    rect metal2 [expr {$xc - 0.15}] [expr {$yg - 0.1}] [expr {$xc + 0.15}] [expr {$yg + 0.45}]
    rect via2 [expr {$xc - 0.1}] [expr {$yg + 0.2}] [expr {$xc + 0.1}] [expr {$yg + 0.4}]
    set ga [expr {$yg + 0.15}]
    set gb [expr {$yg + 0.45}]
    rect metal3 [expr {$xc - 0.65}] $ga [expr {$xc + 0.65}] $gb
    dict set tied g [list [expr {$xc - 0.65}] $ga [expr {$xc + 0.65}] $gb]
    dict set tied bbox [list [expr {$x1 - 1.5}] $y1 [expr {$x2 + 1.5}] $y2]
    return $tied
}

# ---- high-resistance poly ----------------------------------------------------------
# As res, on the kit's rhigh generator, with pads 2.4 um long.
proc rhi {name w l x y} {
    return [res $name $w $l $x $y rhigh 1.2]
}

# ---- rows ----------------------------------------------------------------------------
# Places devices left to right on the centre line y from x, each item one of
#   mos NAME W L NF   small NAME W L   rhi NAME W L   gap X
# or pmos NAME W L NF for a PMOS in an NMOS row
# 1.4 um apart, which leaves room for the drops of both rows, and returns the
# x where the next one would go.
proc line {type y x items} {
    upvar #0 dev dev
    set gap 1.1
    foreach item $items {
        lassign $item kind name w l nf
        switch -- $kind {
            mos   {set dev($name) [mos $name $type $w $l $nf $x $y]}
            pmos  {set dev($name) [mos $name pmos $w $l $nf $x $y]}
            small {set dev($name) [small $name $type $w $l $x $y]}
            rhi   {set dev($name) [rhi $name $w $l [expr {$x + 0.3}] $y]}
            gap   {set x [expr {$x + $name}]; continue}
        }
        set ::rowof($name) $type
        # Bars and the tie's pad are drawn out along the device, so that
        # their drops have columns to choose from.
        lassign [dict get $dev($name) bbox] b1 b2 b3 b4
        set terms [expr {$kind in {mos pmos} ? {d s g} : $kind eq "small" ? {g} : {}}]
        set inset [expr {$kind in {mos pmos} ? 0.35 : 1.55 + 0.35}]
        foreach term $terms {
            lassign [dict get $dev($name) $term] t1 t2 t3 t4
            set t1 [min $t1 [expr {$b1 + $inset}]]
            set t3 [max $t3 [expr {$b3 - $inset}]]
            rect metal3 $t1 $t2 $t3 $t4
            dict set dev($name) $term [list $t1 $t2 $t3 $t4]
        }
        if {[dict exists $dev($name) tie]} {
            lassign [dict get $dev($name) tie] t1 t2 t3 t4
            rect metal3 $t1 $t2 [expr {$t1 + 1.3}] $t4
            dict set dev($name) tie [list $t1 $t2 [expr {$t1 + 1.3}] $t4]
        }
        set x [expr {[lindex [dict get $dev($name) bbox] 2] + $gap}]
    }
    return $x
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# As draw.tcl's free, except that two lines of one net must either lie on
# one column or keep the spacing, because two lines 0.2 um apart do not meet.
proc free {x ya yb} {
    foreach v $::verticals {
        lassign $v xv y1 y2 owner
        set same [expr {$owner ne "" && $owner eq $::current && abs($xv - $x) < 1e-6}]
        if {!$same && abs($xv - $x) < 0.41 && $ya < $y2 + 0.21 && $yb > $y1 - 0.21} {return 0}
    }
    return 1
}

# As draw.tcl's claim, naming the line that is in the way.
proc claim {x ya yb} {
    if {![free $x $ya $yb]} {
        foreach v $::verticals {
            lassign $v xv y1 y2 owner
            if {abs($xv - $x) < 0.41 && $ya < $y2 + 0.21 && $yb > $y1 - 0.21} {
                puts stderr "metal4 line at x = $x ($ya to $yb) of $::current runs into $owner at $xv ($y1 to $y2)"
            }
        }
        exit 1
    }
    lappend ::verticals [list $x $ya $yb $::current]
}

# A metal4 line at x from a via4 on metal5 at ya to one at yb, with metal5
# pads at both ends; returns x.
proc riser {x ya yb} {
    claim $x [expr {min($ya, $yb) - 0.16}] [expr {max($ya, $yb) + 0.16}]
    foreach y [list $ya $yb] {
        rect metal5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect metal4 [expr {$x - 0.1}] [expr {min($ya, $yb) - 0.16}] [expr {$x + 0.1}] [expr {max($ya, $yb) + 0.16}]
    return $x
}

# As drop, trying every free column along the bar at half the pitch, nearest
# first, with at least 0.8 um of metal4 for its area rule.
proc reach {bars term x y} {
    return [drop $bars $term $x $y 0.105 39 0.8]
}

# As net, with the columns of other lines that already reach the trunk.
proc wire {name y items {extra {}} {port 0}} {
    set ::current $name
    set xs $extra
    foreach {device term k} $items {
        upvar #0 dev($device) bars
        lappend xs [reach $bars $term [column $bars $term $k] $y]
    }
    trunk $y $xs [expr {$port ? $name : ""}]
    set ::current ""
    return $xs
}

# TopMetal1 up to TopMetal2 through a TopVia2 at (x, y), on 2 um pads
proc tv2 {x y} {
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via6   [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect metal7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# ------------------------------------------------------------------------------
# Unit capacitors
# ------------------------------------------------------------------------------

# One cap_cmim of side a in a cell of its own, centred on the origin. The
# generator's own minimum of 2 um is lowered to the rules' (MIM.a, MIM.f),
# and its via region is drawn to the plate's edge, because inset by 0.2 um
# it holds no via cut below 1.54 um (MIM.h).
proc unitcell {cell a} {
    load $cell -silent
    place unit cap_cmim [list w $a l $a wmin 1.14 lmin 1.14 cap_surround 0] [expr {-($a + 1.2) / 2.0}] 0
    finish
}

# an instance of a unit cell centred at (x, y)
proc unit {cell name x y} {
    box [r $x] [r $y] [r $x] [r $y]
    getcell $cell
    identify $name
    lassign [box values] x1 y1 x2 y2
    move [r [expr {$x - ($x1 + $x2) / 2.0}]] [r [expr {$y - ($y1 + $y2) / 2.0}]]
    select clear
}

unitcell unit_main 5.72
unitcell unit_trim 1.15

# ------------------------------------------------------------------------------
# One side
# ------------------------------------------------------------------------------

# The positive side, drawn with the mirror axis at y = 0: the capacitor
# arrays along the axis, a channel of the nets that reach them, then three
# bands of switches, each an NMOS row, a channel and a PMOS row. Inputs,
# references and controls leave at the left edge; the summing node, the
# output, vcm and vcmi at the right edge, which faces the core.
load half -silent
set left  -3.0

# ---- trim array -----------------------------------------------------------------------
# 255 units of 1.15 um at a pitch of 2.95 um on a 16 x 16 grid, a column a
# bit where the bit has eight units or more, and the last column shared by
# bits 3 to 0, which leaves its top corner empty. Each column's bottom plates are joined by metal4 lines
# underneath, one a net, through a via4 in each plate's lower margin. Every
# top plate is the bridge, under one TopMetal1 sheet.
set tp  2.95
set tx0 3.0
set ty0 2.0
set order {7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 m}
set shared {3 3 3 3 3 3 3 3 2 2 2 2 1 1 0}
set offset {3 -0.63 2 -0.21 1 0.21 0 0.63}
for {set c 0} {$c < 16} {incr c} {
    set bit [lindex $order $c]
    set xc [expr {$tx0 + $c * $tp}]
    for {set row 0} {$row < 16} {incr row} {
        if {$bit eq "m" && $row == 15} continue
        set yc [expr {$ty0 + $row * $tp}]
        unit unit_trim t${c}_$row $xc $yc
        set net [expr {$bit eq "m" ? [lindex $shared $row] : $bit}]
        set dx [expr {$bit eq "m" ? [dict get $offset $net] : 0}]
        rect via4 [expr {$xc + $dx - 0.1}] [expr {$yc - 0.975}] [expr {$xc + $dx + 0.1}] [expr {$yc - 0.775}]
        lappend trimcol($net) [list [expr {$xc + $dx}] [expr {$yc - 0.875}]]
    }
}
set ttop [expr {$ty0 + 15 * $tp}]
rect metal6 [expr {$tx0 - 0.82}] [expr {$ty0 - 0.82}] [expr {$tx0 + 15 * $tp + 0.82}] [expr {$ttop + 0.82}]

# ---- bridge capacitor -----------------------------------------------------------------
set cbx 55.0
set cby 40.0
set dev(cb) [place cb cap_cmim {w 9.06 l 9.06} [expr {$cbx - 5.13}] $cby]

# ---- main array ------------------------------------------------------------------------
# Cs (s) and Cf (f) interleaved on 3 x 7 units of 5.72 um at a pitch of
# 7.6 um, common-centroid, inside a ring of dummies; the two dummies at the
# ends of the middle row are joined to the ring. Columns of one net are
# joined by a metal4 line under them. The summing node is one TopMetal1
# sheet over the 19 units, taken out over the ring on TopMetal2.
set mp  7.6
set mx0 64.6
set my0 4.0
set pattern {
    {f s f s f s f}
    {x s f s f s x}
    {f s f s f s f}
}
proc mx {c} {expr {$::mx0 + $c * $::mp}}
proc my {r} {expr {$::my0 + $r * $::mp}}
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 9} {incr c} {
        unit unit_main m${c}_$r [mx $c] [my $r]
        set kind x
        if {$r >= 1 && $r <= 3 && $c >= 1 && $c <= 7} {
            set kind [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
        }
        if {$kind ne "x"} {
            rect via4 [expr {[mx $c] - 0.1}] [expr {[my $r] - 3.26}] [expr {[mx $c] + 0.1}] [expr {[my $r] - 3.06}]
            lappend maincol($kind) [list [mx $c] [expr {[my $r] - 3.16}]]
        }
    }
}

# ring of dummies: plates joined on metal5 and TopMetal1
foreach {layer h} {metal5 3.46 metal6 2.66} {
    rect $layer [expr {[mx 0] - $h}] [expr {[my 0] - $h}] [expr {[mx 8] + $h}] [expr {[my 0] + $h}]
    rect $layer [expr {[mx 0] - $h}] [expr {[my 4] - $h}] [expr {[mx 8] + $h}] [expr {[my 4] + $h}]
    rect $layer [expr {[mx 0] - $h}] [expr {[my 0] - $h}] [expr {[mx 0] + $h}] [expr {[my 4] + $h}]
    rect $layer [expr {[mx 8] - $h}] [expr {[my 0] - $h}] [expr {[mx 8] + $h}] [expr {[my 4] + $h}]
    rect $layer [expr {[mx 0]}] [expr {[my 2] - $h}] [expr {[mx 1] + $h}] [expr {[my 2] + $h}]
    rect $layer [expr {[mx 7] - $h}] [expr {[my 2] - $h}] [expr {[mx 8]}] [expr {[my 2] + $h}]
}

# summing-node sheet
rect metal6 [expr {[mx 1] - 2.66}] [expr {[my 1] - 2.66}] [expr {[mx 7] + 2.66}] [expr {[my 1] + 2.66}]
rect metal6 [expr {[mx 1] - 2.66}] [expr {[my 3] - 2.66}] [expr {[mx 7] + 2.66}] [expr {[my 3] + 2.66}]
rect metal6 [expr {[mx 2] - 2.66}] [expr {[my 1] - 2.66}] [expr {[mx 6] + 2.66}] [expr {[my 3] + 2.66}]

# ------------------------------------------------------------------------------
# Lower channel: bridge and summing node between vss shields, the bottom plates
# ------------------------------------------------------------------------------

set ly {vssa 50.0 bridge 51.0 vssb 52.0 sum 53.0 vssc 54.0 vssd 61.6}
set low {bs 55.2 bf 55.8 b0 56.4 b1 57.0 b2 57.6 b3 58.2 b4 58.8 b5 59.4 b6 60.0 b7 60.6}

# trim columns up to their trunks
foreach {net name} {0 b0 1 b1 2 b2 3 b3 4 b4 5 b5 6 b6 7 b7} {
    set xs {}
    foreach end $trimcol($net) {lappend xs [lindex $end 0]}
    foreach x [lsort -unique -real $xs] {
        set ys {}
        foreach end $trimcol($net) {
            if {abs([lindex $end 0] - $x) < 1e-6} {lappend ys [lindex $end 1]}
        }
        set ::current $name
        set ya [expr {[lindex [lsort -real $ys] 0] - 0.1}]
        claim $x [expr {$ya - 0.1}] [expr {[dict get $low $name] + 0.16}]
        rect metal4 [expr {$x - 0.1}] [expr {$ya - 0.1}] [expr {$x + 0.1}] [expr {[dict get $low $name] + 0.16}]
        rect via4 [expr {$x - 0.1}] [expr {[dict get $low $name] - 0.1}] [expr {$x + 0.1}] [expr {[dict get $low $name] + 0.1}]
        lappend lowreach($name) $x
    }
}

# main columns up to theirs
foreach {kind name} {s bs f bf} {
    set xs {}
    foreach end $maincol($kind) {lappend xs [lindex $end 0]}
    foreach x [lsort -unique -real $xs] {
        set ::current $name
        set ya [expr {[my 1] - 3.36}]
        claim $x [expr {$ya - 0.1}] [expr {[dict get $low $name] + 0.16}]
        rect metal4 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] [expr {[dict get $low $name] + 0.16}]
        rect via4 [expr {$x - 0.1}] [expr {[dict get $low $name] - 0.1}] [expr {$x + 0.1}] [expr {[dict get $low $name] + 0.1}]
        lappend lowreach($name) $x
    }
}
set ::current ""

# bridge: the trim sheet and the bottom plate of cb
set bx [expr {$tx0 + 7.5 * $tp}]
rect metal6 [expr {$bx - 1.0}] [expr {$ttop}] [expr {$bx + 1.0}] [expr {[dict get $ly bridge] + 0.85}]
topvia $bx [dict get $ly bridge]
set ::current bridge
lappend reach(bridge) $bx [riser [expr {$cbx + 3.0}] [expr {$cby + 4.53 + 0.3}] [dict get $ly bridge]]

# summing node: cb's top plate, and the main sheet through TopMetal2
set ::current sum
rect metal6 [expr {$cbx - 1.0}] $cby [expr {$cbx + 1.0}] [expr {[dict get $ly sum] + 0.85}]
topvia $cbx [dict get $ly sum]
set sx [mx 4]
tv2 $sx [my 3]
tv2 $sx [expr {[dict get $ly sum] + 2.6}]
rect metal7 [expr {$sx - 1.0}] [my 3] [expr {$sx + 1.0}] [expr {[dict get $ly sum] + 2.6}]
rect metal6 [expr {$sx - 1.0}] [expr {[dict get $ly sum] - 0.85}] [expr {$sx + 1.0}] [expr {[dict get $ly sum] + 3.6}]
topvia $sx [dict get $ly sum]
lappend reach(sum) $cbx $sx

# ring to vss
set ::current vss
set vx [expr {([mx 0] + [mx 1]) / 2.0}]
topvia $vx [my 4]
lappend reach(vssa) [riser [expr {[mx 0] - 2.0}] [expr {[my 4] + 3.16}] [dict get $ly vssa]]
set ::current ""

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

set yn    {67.0 91.8 117.5}
set yp    {79.7 109.9 129.1}
set ycap  80.0
set fold  115.0

# bit switch sizes (n width, p width, as fingers of mos or small)
set bitn {0 {small 0.5} 1 {small 0.5} 2 {small 0.5} 3 {small 0.5}
          4 {small 1} 5 {mos 2 1} 6 {mos 4 1} 7 {mos 4 2}}
set bitp {0 {small 1} 1 {small 1} 2 {small 1} 3 {small 1}
          4 {mos 2 1} 5 {mos 4 1} 6 {mos 4 2} 7 {mos 4 4}}
proc sized {kind name spec} {
    lassign $spec how w nf
    if {$how eq "small"} {return [list small $name $w 0.13]}
    return [list mos $name $w 0.13 $nf]
}

# Devices are placed in groups, the NMOS and PMOS devices of a group from
# one x, so that the nets of a group stay short in the channel.
set groups {}
set resistors {}
# bootstraps: one for Cs (b1) and one for Cf (b2)
foreach b {1 2} {
    lappend groups [list \
        [list [list mos msw$b 2 0.13 3] [list mos mbot$b 4 0.13 6] [list small msd$b 0.5 0.13] \
              [list mos mdc$b 3 0.13 2] [list small mdd$b 0.5 0.4] [list small mdum$b 1.4 0.13] \
              [list mos min$b 2 0.13 1] [list small mcd$b 0.5 0.13]] \
        [list [list small mch$b 1 0.13] [list small mcdum$b 0.5 0.13] [list small mtg$b 1 0.13] \
              [list mos mcu$b 4 0.13 1]]]
    lappend resistors [list rhi rslow$b 0.5 16] [list rhi rphd$b 0.5 8]
}
# switches of the side
# Both halves of the summing-node and bridge resets sit in the NMOS row, so
# that no drop of those two nets crosses the main channel: each crossing of a
# trim bit's trunk couples that bit straight to the summing node, about
# 0.03 fF, a tenth of a step at the summing node.
lappend groups [list [list [list mos rsn 4 0.13 2] [list pmos rsp 4 0.13 4] [list small rstn 1 0.13] [list pmos rstp 2 0.13 1]] {}]
foreach {name nw nf pw pf} {cz 4 2 4 4  cfa 4 1 4 2  cfb 4 1 4 2
                            fb 4 2 4 4  dp 4 2 4 4  dn 4 2 4 4  dz 4 2 4 4} {
    lappend groups [list [list [list mos ${name}n $nw 0.13 $nf]] [list [list mos ${name}p $pw 0.13 $pf]]]
}
# trim bits: code buffers and switches
for {set i 0} {$i < 8} {incr i} {
    lappend groups [list \
        [list [list small ian$i 0.74 0.13] [list small ibn$i 0.74 0.13] \
              [sized n s${i}n [dict get $bitn $i]] [sized n z${i}n [dict get $bitn $i]]] \
        [list [list small iap$i 1.12 0.13] [list small ibp$i 1.12 0.13] \
              [sized p s${i}p [dict get $bitp $i]] [sized p z${i}p [dict get $bitp $i]]]]
}

# The side's devices are folded into three bands, one above the other, each
# an NMOS row, a channel and a PMOS row as the single long row had, so that
# the rows are no longer than the arrays are wide. No drop crosses another
# band. The rhigh resistors stand at the start of the first NMOS row.
set start [line nmos [lindex $yn 0] 4.0 $resistors]
foreach item $resistors {set bandof([lindex $item 1]) 0}
set x $start
set band 0
set ends {}
foreach group $groups {
    lassign $group nitems pitems
    if {$band < [llength $yn] - 1 && $x > $fold} {
        lappend ends $x
        incr band
        set x 4.0
    }
    set xa [line nmos [lindex $yn $band] $x $nitems]
    set xb [line pmos [lindex $yp $band] $x $pitems]
    foreach item [concat $nitems $pitems] {set bandof([lindex $item 1]) $band}
    set x [max $xa $xb]
}
lappend ends $x

# bootstrap capacitors between the middles of the first PMOS row and the
# second NMOS row, where no trunk runs
set x $start
foreach b {1 2} {
    set dev(cbt$b) [mim cbt$b 10 10 $x $ycap]
    set x [expr {[lindex [dict get $dev(cbt$b) bbox] 2] + 10.0}]
    set dev(cct$b) [mim cct$b 3 3 $x [expr {$ycap + 3.5}]]
    set x [expr {[lindex [dict get $dev(cct$b) bbox] 2] + 10.0}]
}
set xn [lindex [lsort -real [concat $ends $x]] end]
hints

set right [expr {max($xn, [mx 8] + 3.46) + 2.0}]

# ------------------------------------------------------------------------------
# Nets of the side
# ------------------------------------------------------------------------------

# Each net lists its terminals as device and bar; the gate, drain and source
# of a mos take the columns -1, 0 and 1 about its centre, and the bars of a
# small device their own centres.
proc pin {net args} {
    foreach {device term} $args {lappend ::terminals($net) $device $term}
}
foreach b {1 2} out {bs bf} {
    pin gate$b  msw$b g  mch$b g  mdc$b d  min$b g  mtg$b d
    pin top$b   mch$b s  mch$b tie  mtg$b s  mtg$b tie
    pin bot$b   mbot$b d  min$b d  mcd$b s
    pin slow$b  mbot$b g  msd$b s  rslow$b n
    pin mid$b   mdc$b s  mdd$b d  mdum$b d  mdum$b s
    pin ctl$b   mcdum$b d  mcdum$b s  mtg$b g  mcu$b d  mcd$b d
    pin phd$b   mcu$b g  rphd$b n
    pin $out    msw$b d
    pin in      msw$b s  min$b s
    pin vdd     mch$b d  mdc$b g  mcu$b s  mcdum$b tie  mcu$b tie
    pin vss     mbot$b s  mdd$b s
    pin trackb  msd$b d  msd$b g  mdd$b g  mcdum$b g  rslow$b p
    pin track   mdum$b g  mcd$b g  rphd$b p
    foreach device {msw mbot msd mdc mdd mdum min mcd} {pin vss $device$b tie}
}
foreach {name a b on onb} {
    rs  sum    vcmi ph1e ph1eb
    cz  bs     vcm  calz calzb
    cfa bf     refa calp calpb
    cfb bf     refb caln calnb
    fb  bf     out  ph2  ph2b
    dp  bs     refa selp selpb
    dn  bs     refb seln selnb
    dz  bs     vcm  selz selzb
    rst bridge vcm  ph1e ph1eb
} {
    pin $a ${name}n d ${name}p d
    pin $b ${name}n s ${name}p s
    pin $on ${name}n g
    pin $onb ${name}p g
    pin vss ${name}n tie
    pin vdd ${name}p tie
}
for {set i 0} {$i < 8} {incr i} {
    pin b$i s${i}n d s${i}p d z${i}n d z${i}p d
    pin bs s${i}n s s${i}p s
    pin vcm z${i}n s z${i}p s
    pin t$i s${i}n g z${i}p g ibn$i d ibp$i d
    pin t${i}b s${i}p g z${i}n g ian$i d iap$i d ibn$i g ibp$i g
    pin trim$i ian$i g iap$i g
    pin vss ian$i s ibn$i s ian$i tie ibn$i tie s${i}n tie z${i}n tie
    pin vdd iap$i s ibp$i s iap$i tie ibp$i tie s${i}p tie z${i}p tie
}

# items lists the terminals in the band being wired.
set band 0
proc items {net} {
    set list {}
    foreach {device term} $::terminals($net) {
        if {[info exists ::bandof($device)] && $::bandof($device) != $::band} continue
        set bars $::dev($device)
        if {$term eq "tie"} {
            set k t
        } elseif {[dict exists $bars ${term}f]} {
            set k f
        } elseif {[dict exists $bars ${term}x]} {
            set k c
        } else {
            set k [dict get {g -1 d 0 s 1 p c n c} $term]
        }
        lappend list $device $term $k
    }
    return $list
}

# ---- lower channel ----------------------------------------------------------------
set span [list $left $right]
# Every vss terminal of the NMOS row drops to the trunk just below it, above
# the bottom-plate trunks.
foreach net {vssa vssb vssc} {trunk [dict get $ly $net] [concat $span [expr {[info exists reach($net)] ? $reach($net) : {}}]]}
set ::current vss
jog [expr {$left + 0.5}] [dict get $ly vssa] [dict get $ly vssb] [dict get $ly vssc] [dict get $ly vssd]
set ::current ""
set edge $left
wire vss [dict get $ly vssd] [items vss] [concat $span [expr {$left + 0.5}]] 1

set edge $right
wire bridge [dict get $ly bridge] [items bridge] $reach(bridge)
wire sum    [dict get $ly sum]    [items sum]    $reach(sum) 1
set edge ""

# ---- main channels ------------------------------------------------------------------
# Nets of the NMOS row run in the lower half of the channel and nets of the
# PMOS row in the upper half, so that no drop crosses the channel. A net of
# both rows has a trunk in each half, joined by a riser where a column is
# free. Ports leave from the lower trunk. A channel runs from the middle of
# its NMOS row to the middle of its PMOS row, over the devices, which carry
# nothing above metal3.
set main {
    track left  ph1e left  ph2 left  selp left  seln left  selz left
    calz left  calp left  caln left  slow1 -  mid1 -  slow2 -  mid2 -
    bs -  bf -  b0 -  b1 -  b2 -  b3 -  b4 -  b5 -  b6 -  b7 -  vcm right
    in left  refa left  refb left  out right  vcmi right  trackb left
    bot1 -  gate1 -  ctl1 -  phd1 -  bot2 -  gate2 -  ctl2 -  phd2 -
    trim0 left  trim1 left  trim2 left  trim3 left  trim4 left  trim5 left  trim6 left  trim7 left
    t0b -  t1b -  t2b -  t3b -  t4b -  t5b -  t6b -  t7b -
    t0 -  t1 -  t2 -  t3 -  t4 -  t5 -  t6 -  t7 -
    top1 -  top2 -  ph1eb left  ph2b left  selpb left  selnb left  selzb left
    calzb left  calpb left  calnb left  vdd left  vss left
}
proc rows_of {net} {
    set found {}
    foreach {device term k} [items $net] {
        if {$::rowof($device) ni $found} {lappend found $::rowof($device)}
    }
    return [lsort -unique $found]
}
proc items_in {net type} {
    set list {}
    foreach {device term k} [items $net] {
        if {$::rowof($device) eq $type} {lappend list $device $term $k}
    }
    return $list
}
# Trunks share a track wherever their spans leave 0.3 um between them. A
# trunk spans the bars that drop to it, the capacitors that reach it, and,
# where it has them, its edge and the risers from the lower channel. The
# riser between the two trunks of a net of both rows lands within the bars
# and capacitors, so both trunks cover those.
proc bars_span {net} {
    set xs {}
    foreach {device term k} [items $net] {
        lassign [dict get $::dev($device) $term] x1 y1 x2 y2
        lappend xs $x1 $x2
    }
    return $xs
}

proc widen {span xs} {
    lassign $span a b
    foreach x $xs {
        set a [min $a [expr {$x - 0.5}]]
        set b [max $b [expr {$x + 0.5}]]
    }
    return [list $a $b]
}

proc pack {nets y0 spans} {
    set order [lsort -real -index 1 [lmap net $nets {list $net [lindex [dict get $spans $net] 0]}]]
    set ends {}
    set placed {}
    foreach pair $order {
        set net [lindex $pair 0]
        lassign [dict get $spans $net] a b
        set track -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.3 < $a} {set track $k; break}
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $b
        } else {
            lset ends $track $b
        }
        lappend placed $net [expr {$y0 + $track * 0.6}]
    }
    return [list $placed [expr {$y0 + [llength $ends] * 0.6}]]
}

# bootstrap capacitors down to the upper trunks, each at the first free
# column: the bottom plate from under the plate, the top plate from its
# TopMetal1 tab, drawn 3 um further left
proc down {net xa xb y} {
    set ::current $net
    set half [expr {[dict exists $::lyp $net] ? "p" : "n"}]
    set yt [dict get [expr {$half eq "p" ? $::lyp : $::ly}] $net]
    for {set x $xb} {$x >= $xa} {set x [expr {$x - 0.21}]} {
        if {[free $x [expr {$yt - 0.16}] [expr {$y + 0.16}]]} {
            riser $x $y $yt
            trunk $yt [concat $::legs($net,$half) $x]
            set ::current ""
            return $x
        }
    }
    puts stderr "no free column for $net"
    exit 1
}

# Each band has a channel of its own. The vss terminals of the first band
# drop to the lower channel, those of the others to a trunk in their band.
set lylow $ly
foreach band [lsearch -all $yn *] {
    set lower {}
    set upper {}
    set both {}
    foreach {net side} $main {
        if {[items $net] eq "" || ($net eq "vss" && $band == 0)} continue
        set rows [rows_of $net]
        if {$rows eq "nmos"} {lappend lower $net} elseif {$rows eq "pmos"} {lappend upper $net} else {lappend both $net}
    }
    set core {}
    foreach {net side} $main {
        if {$net ni [concat $lower $both $upper]} continue
        set xs [lsort -real [bars_span $net]]
        dict set core $net [list [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}]]
    }
    foreach b [expr {$band == 0 ? {1 2} : {}}] {
        foreach {cap net} [list cbt$b top$b cct$b ctl$b cbt$b bot$b cct$b bot$b] {
            lassign [dict get $dev($cap) top] xt yt
            lassign [dict get $dev($cap) bbox] x1 y1 x2 y2
            lassign [dict get $core $net] lo hi
            dict set core $net [list [min $lo [expr {$xt - 3.5}]] [max $hi [expr {$x2 + 0.5}]]]
        }
    }
    set lowspan {}
    set upspan {}
    foreach {net side} $main {
        if {![dict exists $core $net]} continue
        set edge [expr {$side eq "left" ? $left : $side eq "right" ? $right : {}}]
        set extra [expr {[info exists reach($net)] ? $reach($net) : {}}]
        if {$net in {bs bf b0 b1 b2 b3 b4 b5 b6 b7}} {lappend extra $left}
        dict set lowspan $net [widen [dict get $core $net] [concat $extra $edge]]
        dict set upspan $net [widen [dict get $core $net] [expr {$net in $upper ? $edge : {}}]]
    }
    set y0 [expr {[lindex $yn $band] + 0.0}]
    lassign [pack [concat $lower $both] $y0 $lowspan] ly_main y
    set ly [dict merge $lylow $ly_main]
    lassign [pack [concat $both $upper] $y $upspan] lyp y
    if {$y > [lindex $yp $band] + 0.0} {
        puts stderr "main channel ($y) runs into the PMOS row ([lindex $yp $band])"
        exit 1
    }

    # bottom-plate trunks up from the lower channel, left of the rows
    set k 0
    foreach net {bs bf b0 b1 b2 b3 b4 b5 b6 b7} {
        if {![dict exists $ly $net]} {incr k; continue}
        set ::current $net
        set x [expr {$left + 1.0 + $k * 0.5}]
        lappend reach($net) [riser $x [dict get $low $net] [dict get $ly $net]]
        trunk [dict get $low $net] [concat $lowreach($net) $x]
        incr k
    }

    foreach {net side} $main {
        if {$net ni [concat $lower $both $upper]} continue
        set edge [expr {$side eq "left" ? $left : $side eq "right" ? $right : ""}]
        set extra [expr {[info exists reach($net)] ? $reach($net) : {}}]
        set upextra [expr {[info exists upreach($net)] ? $upreach($net) : {}}]
        if {$net in $lower} {
            set legs($net,n) [wire $net [dict get $ly $net] [items $net] $extra [expr {$side ne "-"}]]
        } elseif {$net in $upper} {
            set legs($net,p) [wire $net [dict get $lyp $net] [items $net] $upextra [expr {$side ne "-"}]]
        } else {
            set legs($net,n) [wire $net [dict get $ly $net] [items_in $net nmos] $extra [expr {$side ne "-"}]]
            set edge ""
            set legs($net,p) [wire $net [dict get $lyp $net] [items_in $net pmos] $upextra]
        }
    }
    set edge ""

    # risers between the two trunks of each net of both rows
    foreach net $both {
        set ::current $net
        set all [lsort -real [concat $legs($net,n) $legs($net,p)]]
        set centre [lindex $all [expr {[llength $all] / 2}]]
        set ya [expr {[dict get $ly $net] - 0.16}]
        set yb [expr {[dict get $lyp $net] + 0.16}]
        set chosen ""
        for {set step 0} {$step < 2000 && $chosen eq ""} {incr step} {
            foreach sign {1 -1} {
                set x [expr {$centre + $sign * $step * 0.21}]
                lassign [dict get $core $net] lo hi
                if {$chosen eq "" && $x > max($lo + 0.6, $left + 5.0) && $x < min($hi - 0.6, $right - 1.0) && [free $x $ya $yb]} {set chosen $x}
            }
        }
        if {$chosen eq ""} {
            puts stderr "no free column for the riser of $net"
            exit 1
        }
        riser $chosen [dict get $ly $net] [dict get $lyp $net]
        trunk [dict get $ly $net] [concat $legs($net,n) $chosen]
        trunk [dict get $lyp $net] [concat $legs($net,p) $chosen]
    }
    set ::current ""

    foreach b [expr {$band == 0 ? {1 2} : {}}] {
        foreach {cap top} [list cbt$b top$b cct$b ctl$b] {
            lassign [dict get $dev($cap) top] xt yt
            lassign [dict get $dev($cap) bbox] x1 y1 x2 y2
            rect metal6 [expr {$xt - 3.85}] [expr {$yt - 0.85}] $xt [expr {$yt + 0.85}]
            set x [down $top [expr {$xt - 3.0}] [expr {$x1 - 1.0}] $yt]
            topvia $x $yt
            down bot$b [expr {$x1 + 0.8}] [expr {$x2 - 0.8}] [expr {($y1 + $y2) / 2.0}]
        }
    }

}

finish

# ------------------------------------------------------------------------------
# Both sides
# ------------------------------------------------------------------------------

# The negative side is the positive one mirrored about the axis y = 0, 2 um
# apart, and the pins are metal4 columns beyond the two edges, reached by
# metal5 stubs from the sides' trunks.
load capdac -silent
lassign $bbox(half) hx1 hy1 hx2 hy2
foreach {name flip} {xp 0 xn 1} {
    box [r 0] [r 0] [r 0] [r 0]
    getcell half
    identify $name
    if {$flip} {upsidedown}
    lassign [box values] x1 y1 x2 y2
    if {$flip} {
        move [r [expr {$hx1 - $x1}]] [r [expr {-1.0 - $y2}]]
    } else {
        move [r [expr {$hx1 - $x1}]] [r [expr {1.0 - $y1}]]
    }
    select clear
    foreach key [array names ports half,*] {
        set port [lindex [split $key ,] 1]
        set ports($name,$port) {}
        foreach end $ports($key) {
            lassign $end px py
            set gy [expr {$flip ? -1.0 - ($py - $hy1) : 1.0 + ($py - $hy1)}]
            lappend ports($name,$port) [list $px $gy]
        }
    }
}

set pins {
    left  vss    {xp vss xn vss}       left  vdd    {xp vdd xn vdd}
    left  vinp   {xp in}               left  vinn   {xn in}
    left  vrefp  {xp refa xn refb}     left  vrefn  {xp refb xn refa}
    left  track  {xp track xn track}   left  trackb {xp trackb xn trackb}
    left  ph1e   {xp ph1e xn ph1e}     left  ph1eb  {xp ph1eb xn ph1eb}
    left  ph2    {xp ph2 xn ph2}       left  ph2b   {xp ph2b xn ph2b}
    left  selp   {xp selp xn selp}     left  selpb  {xp selpb xn selpb}
    left  seln   {xp seln xn seln}     left  selnb  {xp selnb xn selnb}
    left  selz   {xp selz xn selz}     left  selzb  {xp selzb xn selzb}
    left  calz   {xp calz xn calz}     left  calzb  {xp calzb xn calzb}
    left  calp   {xp calp xn calp}     left  calpb  {xp calpb xn calpb}
    left  caln   {xp caln xn caln}     left  calnb  {xp calnb xn calnb}
    left  trim0  {xp trim0 xn trim0}   left  trim1  {xp trim1 xn trim1}
    left  trim2  {xp trim2 xn trim2}   left  trim3  {xp trim3 xn trim3}
    left  trim4  {xp trim4 xn trim4}   left  trim5  {xp trim5 xn trim5}
    left  trim6  {xp trim6 xn trim6}   left  trim7  {xp trim7 xn trim7}
    right sump   {xp sum}              right sumn   {xn sum}
    right voutp  {xp out}              right voutn  {xn out}
    right vcm    {xp vcm xn vcm}       right vcmi   {xp vcmi xn vcmi}
}
set column(left)  [expr {$hx1 - 1.0}]
set column(right) [expr {$hx2 + 1.0}]
# A pin of one side shares its column with the next pin of the other side
# (vinp and vinn, sump and sumn, voutp and voutn).
set alone(left) ""
set alone(right) ""
foreach {side net ends} $pins {
    set halves [lsort -unique [lmap {name port} $ends {set name}]]
    if {[llength $halves] == 1 && $alone($side) ne "" && [lindex $alone($side) 0] ne $halves} {
        set cx [lindex $alone($side) 1]
        set alone($side) ""
    } else {
        set cx $column($side)
        set column($side) [expr {$side eq "left" ? $cx - 0.5 : $cx + 0.5}]
        set alone($side) [expr {[llength $halves] == 1 ? [list $halves $cx] : ""}]
    }
    set ys {}
    foreach {name port} $ends {
        foreach end $ports($name,$port) {
            lassign $end px py
            rect metal5 $cx [expr {$py - 0.15}] $px [expr {$py + 0.15}]
            rect metal5 [expr {$cx - 0.2}] [expr {$py - 0.2}] [expr {$cx + 0.2}] [expr {$py + 0.2}]
            rect via4 [expr {$cx - 0.1}] [expr {$py - 0.1}] [expr {$cx + 0.1}] [expr {$py + 0.1}]
            lappend ys $py
        }
    }
    set ys [lsort -real $ys]
    set ya [expr {min([lindex $ys 0] - 0.2, [lindex $ys end] - 0.8)}]
    rect metal4 [expr {$cx - 0.1}] $ya [expr {$cx + 0.1}] [expr {[lindex $ys end] + 0.2}]
    label $net c metal4
    port make
}

finish
gds write capdac.gds
quit -noprompt
