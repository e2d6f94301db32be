# sciburst: the top cell's layout.
# Places the five layout blocks in one row and wires them through a channel above the row.
# Hand-written Magic Tcl; run by `make layout` in build/layout after the blocks' scripts, which
# leave sciburst_BLOCK.mag there.
#
# Block interface (each block script keeps to it): lower-left corner at (0,0); every port a metal2
# pin whose upper edge is the block's top edge, labelled with the port's name; the internal nets
# that benches probe labelled inside the block cell.
# Wiring: one metal3 track a net, horizontal, at the height listed below; from each pin a metal2
# stub rises straight to its net's track and meets it with a via2. Nothing else crosses the
# channel. The cell's pins VDD, VSS, INP, INN and PD leave on their tracks at the left edge, OUT at
# the right edge, each labelled there on metal3.

set um 1.0
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# ---- Blocks, left to right (bias left, pair and summing centre, output right,
# so OUT is short to the right edge and pdsw sits beside the bias nets it ties).
# Each entry: block, instance name (the schematic's, so probed names match), port -> top net.
set blocks {
    bias    xbias  {VDD VDD VSS VSS pd pde pdb pdeb vbp vbp vbn vbn vbpc vbpc vbnc vbnc}
    pdsw    xpdsw  {VDD VDD VSS VSS PD PD pde pde pdeb pdeb pdl pdl pdlb pdlb vbp vbp vbn vbn vbpc vbpc vbnc vbnc tail tail}
    inpair  xin    {VDD VDD VSS VSS INP INP INN INN vbp vbp tail tail dp dp dn dn}
    summing xsum   {VDD VDD VSS VSS vbp vbp vbpc vbpc vbnc vbnc dp dp dn dn gp gp gn gn pd pde pdb pdeb sp1 sp1 sn1 sn1}
    output  xout   {VDD VDD VSS VSS gp gp gn gn OUT OUT pdl pdl pdlb pdlb pde pde sp1 sp1 sn1 sn1}
}
# Internal nets the benches probe, labelled in the top cell as INSTANCE_NET (signoff rewrites a
# probe xdut.xsum.pa to xdut.xsum_pa on the extraction).
set probed {
    xbias {det kg kp nc1 nr nrb pc1 sn vbq vnq}
    xpdsw {a a1 ad m1 my n1 nx}
    xin   {}
    xsum  {pa pb ma mb vsp vsn vsk}
    xout  {cp cn rp rn co}
}

# ---- Channel tracks, bottom to top: net, width (um). gp and gn sit either side of VDD, dp and dn
# side by side (routed alike), the power-down phases at the top, away from the gates.
set tracks {
    VSS 2.0  tail 0.5  dp 0.5  dn 0.5  INP 0.5  INN 0.5  vbn 0.5  vbnc 0.5  sn1 0.5  gn 0.5
    VDD 2.0  gp 0.5  sp1 0.5  OUT 1.5  vbp 0.5  vbpc 0.5  PD 0.5  pde 0.5  pdeb 0.5  pdl 0.5  pdlb 0.5
}
set track_space 0.7 ;# metal3 spacing 0.3 um; 0.7 keeps coupling between neighbours low
set gap 6.0         ;# between blocks
set margin 4.0      ;# left and right of the row, for the pins' track ends
set channel_gap 3.0 ;# from the highest block's top edge to the lowest track

# Labels of a block's .mag: {name layer x1 y1 x2 y2} in um. File units are 0.01 um, or 0.005 um
# under "magscale 1 2" (as Magic saves the kit's cells).
proc mag_labels {file} {
    set f [open $file]
    set out {}
    set per_um 100.0
    foreach line [split [read $f] "\n"] {
        set t [regexp -all -inline {\S+} $line]
        set kind [lindex $t 0]
        if {$kind eq "magscale"} {
            set per_um [expr {100.0 * [lindex $t 2] / [lindex $t 1]}]
            continue
        }
        if {$kind eq "rlabel"} {
            lassign [lrange $t 1 5] layer x1 y1 x2 y2
        } elseif {$kind eq "flabel"} {
            set i [expr {[lindex $t 2] eq "s" ? 3 : 2}]
            set layer [lindex $t 1]
            lassign [lrange $t $i [expr {$i + 3}]] x1 y1 x2 y2
        } else {
            continue
        }
        lappend out [list [lindex $t end] $layer [expr {$x1 / $per_um}] [expr {$y1 / $per_um}] \
                         [expr {$x2 / $per_um}] [expr {$y2 / $per_um}]]
    }
    close $f
    return $out
}

load sciburst
# ---- Place the blocks.
set x $margin
set top 0.0
set pins {}      ;# {net x1 x2 ytop} for every block port
set inner {}     ;# {name layer x1 y1 x2 y2} for every probed internal net
foreach {block inst ports} $blocks {
    box ${x}um 0um ${x}um 0um
    getcell sciburst_$block
    identify $inst
    lassign [box values] bx1 by1 bx2 by2
    set w [expr {($bx2 - $bx1) / 200.0}]
    set h [expr {($by2 - $by1) / 200.0}]
    if {$by1 != 0} { error "sciburst_$block: lower edge not at y=0" }
    set top [expr {max($top, $h)}]
    set labels [mag_labels sciburst_$block.mag]
    foreach {port net} $ports {
        set found 0
        foreach l $labels {
            lassign $l name layer x1 y1 x2 y2
            if {$name eq $port && $layer eq "metal2" && abs($y2 - $h) < 0.005} {
                lappend pins [list $net [expr {$x + $x1}] [expr {$x + $x2}] $h]
                set found 1
                break
            }
        }
        if {!$found} { error "sciburst_$block: no metal2 pin $port at its top edge" }
    }
    foreach name [dict get $probed $inst] {
        set found 0
        foreach l $labels {
            lassign $l lname layer x1 y1 x2 y2
            if {$lname eq $name} {
                lappend inner [list ${inst}_$name $layer [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2]
                set found 1
                break
            }
        }
        if {!$found} { error "sciburst_$block: no label for the probed net $name" }
    }
    set x [expr {$x + $w + $gap}]
}
set right [expr {$x - $gap + $margin}]

# ---- Tracks: each spans its pins, or reaches the cell's edge for the cell's own pins.
set y [expr {$top + $channel_gap}]
set edge_left  {VDD VSS INP INN PD}
set edge_right {OUT}
set port_index {VDD 1 VSS 2 INP 3 INN 4 OUT 5 PD 6}   ;# the schematic's port order
foreach {net tw} $tracks {
    set xs {}
    foreach p $pins {
        if {[lindex $p 0] eq $net} { lappend xs [lindex $p 1] [lindex $p 2] }
    }
    if {$xs eq {}} { error "track $net: no block pin on this net" }
    set x1 [expr {[::tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[::tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net in $edge_left}  { set x1 0.0 }
    if {$net in $edge_right} { set x2 $right }
    set y1 $y
    set y2 [expr {$y + $tw}]
    rect metal3 $x1 $y1 $x2 $y2
    dict set track_y $net [list $y1 $y2]
    # the cell's pins: a label on metal3 at the edge, made a port
    if {$net in $edge_left || $net in $edge_right} {
        set px [expr {$net in $edge_left ? $x1 : $x2 - 1.0}]
        box ${px}um ${y1}um [expr {$px + 1.0}]um ${y2}um
        label $net [expr {$net in $edge_left ? "w" : "e"}] metal3
        port make [dict get $port_index $net]
    } else {
        box [expr {($x1 + $x2) / 2}]um ${y1}um [expr {($x1 + $x2) / 2}]um ${y2}um
        label $net c metal3
    }
    set y [expr {$y2 + $track_space}]
}

# ---- Stubs: metal2 from each pin up to its track, via2 on the track.
foreach p $pins {
    lassign $p net x1 x2 ytop
    lassign [dict get $track_y $net] ty1 ty2
    rect metal2 $x1 [expr {$ytop - 0.5}] $x2 $ty2
    set vw [expr {min($x2 - $x1, $ty2 - $ty1) - 0.1}]
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($ty1 + $ty2) / 2}]
    rect via2 [expr {$cx - $vw / 2}] [expr {$cy - $vw / 2}] [expr {$cx + $vw / 2}] [expr {$cy + $vw / 2}]
}

# ---- Probed internal nets: the blocks' own labels, repeated in the top cell with the instance's name.
# A top-cell label names a net only on top-cell paint, so the label's own rectangle is painted in the
# top cell too, on the block's shape that carries the block's label (same layer, same net).
foreach l $inner {
    lassign $l name layer x1 y1 x2 y2
    if {$x2 - $x1 < 0.14 || $y2 - $y1 < 0.14} { error "$name: the block's label is too small to paint under" }
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

save sciburst
puts "sciburst: [expr {$right}] um wide, channel top [expr {$y}] um"
quit -noprompt
