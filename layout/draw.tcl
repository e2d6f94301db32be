# Drawing procs and terminal readers.
# Shared by layout/bias.tcl and layout/pdsw.tcl (sourced by
# both after the cell is loaded; draws nothing itself): rectangles and vias snapped to the grid,
# placement of the kit's generated devices, and the devices' metal1 terminals, read from each
# generated subcell, grouped into connected shapes and moved into the calling cell (um).

# ---------------------------------------------------------------- small drawing procs
proc sn {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    paint $layer
}
# straight vertical wire of width w
proc vw {layer x y1 y2 w} { r $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
# via1 (metal1-metal2) centred at x y, both metals 0.26 wide and 0.32 tall
proc via1 {x y} {
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    r metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    r metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}
# via1 on a horizontal 0.23 um metal1 bar (gate bar): metal1 pad widened along the bar
proc via1h {x y} {
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    r metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    r metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}
# via1 and via2 landing on a horizontal metal2 track: the metal2 enclosure runs along the track
proc via1t {x y} {
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    r metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    r metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc via2t {x y} {
    r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    r metal2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    r metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}
# via2 (metal2-metal3) centred at x y
proc via2 {x y} {
    r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    r metal2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    r metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}

# ---------------------------------------------------------------- device placement
# place a kit device with its FIXED_BBOX lower-left at x y (um); rot 90 turns it a quarter
proc place {inst dev x y params {rot 0}} {
    box [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    eval magic::gencell sky130::sky130_fd_pr__$dev $inst $params
    if {$rot != 0} { select cell $inst; rotate $rot; select clear }
}
# size of a placed device (um): width height
proc dsize {inst} {
    lassign [instance list abutment $inst] x1 y1 x2 y2
    return [list [expr {($x2-$x1)*0.005}] [expr {($y2-$y1)*0.005}]]
}
# move a placed device by dx dy (um)
proc dmove {inst dx dy} {
    select cell $inst
    if {$dx > 0} { move e [sn $dx]um } elseif {$dx < 0} { move w [sn [expr {-$dx}]]um }
    if {$dy > 0} { move n [sn $dy]um } elseif {$dy < 0} { move s [sn [expr {-$dy}]]um }
    select clear
}
# row placement: the next device goes gap um right of the previous one; devB devices hang
# from y = 0 (tops aligned, their terminals face the channel above)
set XC 0
proc devB {gap inst dev params {rot 0}} {
    global XC INSTB
    lappend INSTB $inst
    set XC [expr {$XC + $gap}]
    place $inst $dev $XC 0 $params $rot
    lassign [dsize $inst] w h
    dmove $inst 0 [expr {-$h}]
    set XC [expr {$XC + $w}]
}

# ---------------------------------------------------------------- tracks and row-B stubs
# each script sets TRK(net), the y of each net's channel track, and YT, where a stub changes from
# metal2 to metal1; LAND(net) collects the x of every landing on the net's track
proc tracky {net} { global TRK; return $TRK($net) }
proc landing {net x} { global LAND; lappend LAND($net) $x }
# row-B stub: metal2 from a via at (x, y) up to YT, then metal1 up to the net's track
proc stubB {x y net} {
    global YT
    set t [tracky $net]
    via1 $x $y
    vw metal2 $x [expr {$y-0.16}] [expr {$YT+0.16}] 0.26
    via1 $x $YT
    vw metal1 $x [expr {$YT-0.16}] [expr {$t+0.16}] 0.26
    via1t $x $t
    landing $net $x
}
# row-B stub straight on metal1 (from a ring bar at y)
proc stubB1 {x y net} {
    set t [tracky $net]
    vw metal1 $x $y [expr {$t+0.16}] 0.26
    via1t $x $t
    landing $net $x
}

# ---------------------------------------------------------------- gate bars and row-B MOSFETs
# gate bar: joins the gate pads on one side (T/B) and runs out to x gx; returns its centre y
proc gatebar {pads gx} {
    set x1 $gx; set x2 $gx; set y1 0; set y2 0
    foreach p $pads { lassign $p a b c d; set x1 [expr {min($x1,$a)}]; set x2 [expr {max($x2,$c)}]; set y1 $b; set y2 $d }
    r metal1 [expr {$x1 < $gx ? $x1 : $gx - 0.16}] $y1 [expr {$x2 > $gx ? $x2 : $gx + 0.16}] $y2
    return [expr {($y1+$y2)/2.0}]
}
# the gate via position of a row-B device: left of its first strip, on the top gate bar
proc gateposB {inst} {
    lassign [mosterm $inst] strips padT padB ringT ringB
    set s0 [lindex $strips 0]
    set gx [expr {([lindex $s0 0] + [lindex $s0 2])/2.0 - 0.42}]
    set gy [gatebar $padT $gx]
    return [list $gx $gy]
}
# row-B MOSFET: strips alternate s d s d ...; gate left of the strips; ring on metal1 to the right
proc mosB {inst s d g b} {
    lassign [mosterm $inst] strips padT padB ringT ringB
    set i 0
    foreach st $strips {
        lassign $st x1 y1 x2 y2
        stubB [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}] [expr {$i % 2 ? $d : $s}]
        incr i
    }
    if {$g ne "-"} { lassign [gateposB $inst] gx gy; via1h $gx $gy; stubB $gx $gy $g }
    set sl [lindex $strips end]
    set rx [expr {min(([lindex $sl 0]+[lindex $sl 2])/2.0 + 0.42, [lindex $ringT 2] - 0.13)}]
    stubB1 $rx [lindex $ringT 1] $b
}

# ---------------------------------------------------------------- ports
# each port {net x width}: a metal3 riser from the net's track to a labelled metal2 pin whose upper
# edge is the block's top edge ytop
proc portsup {ports ytop} {
    global TRK
    foreach {n x w} $ports {
        via2t $x $TRK($n)
        vw metal3 $x [expr {$TRK($n)-0.17}] [expr {$ytop-0.43}] 0.34
        via2 $x [expr {$ytop-0.6}]
        r metal2 [expr {$x-$w/2}] [expr {$ytop-1.2}] [expr {$x+$w/2}] $ytop
        box [sn [expr {$x-$w/2}]]um [sn [expr {$ytop-1.2}]]um [sn [expr {$x+$w/2}]]um [sn $ytop]um
        label $n n metal2
    }
}

# ---------------------------------------------------------------- terminal geometry
proc readrects {file layers} {
    set f [open $file]; set sec ""; set out {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {[lsearch $layers $sec] >= 0 && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend out [list $a $b $c $d]
        }
    }
    close $f
    return $out
}
proc groups {rects} {
    set g {}
    foreach rr $rects { lappend g $rr }
    set changed 1
    while {$changed} {
        set changed 0
        set n [llength $g]
        for {set i 0} {$i < $n && !$changed} {incr i} {
            for {set j [expr {$i+1}]} {$j < $n && !$changed} {incr j} {
                lassign [lindex $g $i] a1 b1 c1 d1
                lassign [lindex $g $j] a2 b2 c2 d2
                if {$a1 <= $c2 && $a2 <= $c1 && $b1 <= $d2 && $b2 <= $d1} {
                    set m [list [expr {min($a1,$a2)}] [expr {min($b1,$b2)}] [expr {max($c1,$c2)}] [expr {max($d1,$d2)}]]
                    set g [lreplace $g $j $j]
                    set g [lreplace $g $i $i $m]
                    set changed 1
                }
            }
        }
    }
    return $g
}
proc readgeom {cell} {
    global G ORG
    set f [open $cell.mag]; set tr {}
    set inst ""
    while {[gets $f line] >= 0} {
        if {[regexp {^use (\S+) +(\S+)} $line -> cd inst]} { set CD($inst) $cd }
        if {[regexp {^transform (.*)} $line -> t]} { set TR($inst) $t }
    }
    close $f
    foreach inst [array names CD] {
        lassign $TR($inst) a b c d e f
        set out {}
        foreach gg [groups [readrects $CD($inst).mag {metal1 viali}]] {
            lassign $gg x1 y1 x2 y2
            set X1 [expr {$a*$x1 + $b*$y1 + $c}]; set Y1 [expr {$d*$x1 + $e*$y1 + $f}]
            set X2 [expr {$a*$x2 + $b*$y2 + $c}]; set Y2 [expr {$d*$x2 + $e*$y2 + $f}]
            lappend out [list [expr {min($X1,$X2)*0.005}] [expr {min($Y1,$Y2)*0.005}] \
                             [expr {max($X1,$X2)*0.005}] [expr {max($Y1,$Y2)*0.005}]]
        }
        set G($inst) $out
        set ORG($inst) [list [expr {$c*0.005}] [expr {$f*0.005}]]
    }
}
# MOSFET terminals (unrotated device): strips sorted by x; gate pads above (T) or below (B) the
# strips; ring bars T/B (the generator's viagt/viagb metal1)
proc mosterm {inst} {
    global G ORG
    set yc [lindex $ORG($inst) 1]
    set strips {}; set padT {}; set padB {}; set ringT {}; set ringB {}
    # the strips span the device's centre line (the generator draws about the cell origin)
    foreach g $G($inst) { lassign $g x1 y1 x2 y2; if {$y1 < $yc && $y2 > $yc} { lappend strips $g } }
    set sx1 1e9; set sx2 -1e9
    foreach g $strips { set sx1 [expr {min($sx1,[lindex $g 0])}]; set sx2 [expr {max($sx2,[lindex $g 2])}] }
    # a ring bar spans all strips, a gate pad does not
    foreach g $G($inst) {
        lassign $g x1 y1 x2 y2
        if {$y1 < $yc && $y2 > $yc} continue
        set ring [expr {$x1 <= $sx1 && $x2 >= $sx2}]
        if {$y1 > $yc} { if {$ring} { set ringT $g } else { lappend padT $g } } \
        else           { if {$ring} { set ringB $g } else { lappend padB $g } }
    }
    return [list [lsort -real -index 0 $strips] [lsort -real -index 0 $padT] [lsort -real -index 0 $padB] $ringT $ringB]
}
