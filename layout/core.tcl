# ------------------------------------------------------------------------------
# core.tcl   layout of the analog core: bias, OTA and CMFB
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/bias.tcl
source $here/ota.tcl
source $here/cmfb.tcl

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The blocks are stacked with their left edges at x = 0, and every port runs
# out to that edge, so that all wiring between them lies in one channel on
# the left.
load core -silent
set y 0
foreach {cell name} {
    bias     xbias
    otaref   xref
    nboost   xbn1
    nboost   xbn2
    ota_main xmain
    pboost   xbp1
    pboost   xbp2
    cmfb     xcmfb
} {
    lassign [inst $cell $name 0 $y] x1 y1 x2 y2
    set y [expr {$y2 + 2.0}]
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# Columns from the blocks outward, 0.6 um apart. The summing-node inputs
# run between vss columns, on the far side of the channel from the outputs.
set nets {
    vbn      {xbias vbn xref vbn xbn1 vbn xbn2 vbn xmain vbn xbp1 vbn xbp2 vbn}
    vbnc     {xbias vbnc xbn1 vbnc xbn2 vbnc}
    vbp      {xbias vbp xref vbp xbn1 vbp xbn2 vbp xmain vbp xbp1 vbp xbp2 vbp xcmfb vbp}
    vbpc     {xbias vbpc xbp1 vbpc xbp2 vbpc xcmfb vbpc}
    refn     {xref refn xbn1 ref xbn2 ref}
    refp     {xref refp xbp1 ref xbp2 ref}
    sinkn    {xmain sinkn xbn1 sense}
    sinkp    {xmain sinkp xbn2 sense}
    gnn      {xmain gnn xbn1 out}
    gnp      {xmain gnp xbn2 out}
    foldn    {xmain foldn xbp1 sense}
    foldp    {xmain foldp xbp2 sense}
    gpn      {xmain gpn xbp1 out}
    gpp      {xmain gpp xbp2 out}
    outp     {xmain outp xcmfb outp}
    outn     {xmain outn xcmfb outn}
    cmfb_in  {xmain cmfb}
    cmfb_out {xcmfb cmfb}
    vcm      {xcmfb vcm}
    vcmi     {xbias vcmi}
    en       {xbias en}
    iref     {xbias iref}
    vdd      {xbias vdd xref vdd xbn1 vdd xbn2 vdd xmain vdd xbp1 vdd xbp2 vdd xcmfb vdd}
    vss      {xbias vss xref vss xbn1 vss xbn2 vss xmain vss xbp1 vss xbp2 vss xcmfb vss}
    shield1  {}
    inp      {xmain inp}
    shield2  {}
    inn      {xmain inn}
    shield3  {}
}
set pins {vdd vss iref en vcm inp inn outp outn vcmi vbn cmfb_out cmfb_in}

set x -1.0
foreach {net ends} $nets {
    set column($net) $x
    set x [expr {$x - 0.6}]
}
set shields [list $column(vss) $column(shield1) $column(shield2) $column(shield3)]

# stubs from each port end out to its column, through every vss column
foreach {net ends} $nets {
    set ys {}
    foreach {name port} $ends {
        foreach end $::ports($name,$port) {
            lassign $end px py
            set stops [expr {$net eq "vss" ? $shields : [list $column($net)]}]
            set far [lindex [lsort -real $stops] 0]
            # A vss stub is as tall as the pads it runs through, or each gap
            # between two pads is a notch.
            set h [expr {$net eq "vss" ? 0.2 : 0.15}]
            rect metal5 $far [expr {$py - $h}] $px [expr {$py + $h}]
            foreach cx $stops {
                rect metal5 [expr {$cx - 0.2}] [expr {$py - $h}] [expr {$cx + 0.2}] [expr {$py + $h}]
                rect via4 [expr {$cx - 0.1}] [expr {$py - 0.1}] [expr {$cx + 0.1}] [expr {$py + 0.1}]
            }
            lappend ys $py
        }
    }
    set span($net) [lsort -real $ys]
}

# the columns; the shields run the length of the inputs and meet every vss stub
set low  [lindex $span(vss) 0]
set high [lindex $span(vss) end]
foreach net {shield1 shield2 shield3} {set span($net) [list $low $high]}
foreach {net ends} $nets {
    set cx $column($net)
    # at least 1 um long, for the metal4 area rule
    set ya [expr {min([lindex $span($net) 0] - 0.2, [lindex $span($net) end] - 0.8)}]
    set yb [expr {[lindex $span($net) end] + 0.2}]
    rect metal4 [expr {$cx - 0.1}] $ya [expr {$cx + 0.1}] $yb
    if {$net in $pins} {
        label $net c metal4
        port make
    }
}

finish
gds write core.gds
quit -noprompt
