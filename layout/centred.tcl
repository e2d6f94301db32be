# Drawing procs for the centred blocks.
# Shared by layout/inpair.tcl and layout/summing.tcl (sourced after the cell is loaded;
# draws nothing itself). Coordinates are in um; the caller's origin offset (ox, oy), zero unless the
# caller sets it, is added to every shape and placement. Devices are placed by the centre of their
# diffusion; `cell` is the caller's cell.
if {![info exists ox]} { set ox 0.0 }
if {![info exists oy]} { set oy 0.0 }

proc um {v} { return [format "%.3fum" $v] }
proc bx {x1 y1 x2 y2} {
    global ox oy
    box [um [expr {$x1+$ox}]] [um [expr {$y1+$oy}]] [um [expr {$x2+$ox}]] [um [expr {$y2+$oy}]]
}
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# square of side s centred on (x, y)
proc sq {layer x y s} { set h [expr {$s/2.0}]; rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc via1 {x y} { sq metal1 $x $y 0.32; sq metal2 $x $y 0.32; sq via1 $x $y 0.26 }
proc via2 {x y} { sq metal2 $x $y 0.38; sq metal3 $x $y 0.40; sq via2 $x $y 0.28 }

# place a kit device so that the centre of its diffusion lands on (cx, cy).
# yoff: y of the diffusion centre in the generated cell (-0.18 with a top gate contact only,
# +0.18 with a bottom one only).
proc place {name dev cx cy yoff args} {
    global cell ox oy
    box 0 0 0 0
    magic::gencell sky130::$dev $name {*}$args
    set d [instance list celldef $name]
    load $d
    select top cell
    set cb [box values]
    load $cell
    select cell $name
    set llx [expr {$cx + $ox + [lindex $cb 0]*0.005}]
    set lly [expr {$cy - $yoff + $oy + [lindex $cb 1]*0.005}]
    move to [um $llx] [um $lly]
    select clear
}

# tap ring of kind n or p (centre lines x1..x2, y1..y2, width w): diffusion, contact, li, mcon and
# metal1 all round
proc tapring {kind x1 y1 x2 y2 w} {
    set d [expr {$kind eq "n" ? "nsd" : "psd"}]
    set c [expr {$kind eq "n" ? "nsc" : "psc"}]
    foreach {l ww} [list $d $w locali $w $c 0.17 metal1 $w mcon 0.17] {
        set h [expr {$ww/2.0}]
        rect $l [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y1+$h}]
        rect $l [expr {$x1-$h}] [expr {$y2-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
        rect $l [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x1+$h}] [expr {$y2+$h}]
        rect $l [expr {$x2-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
    }
}
