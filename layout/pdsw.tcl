# sciburst_pdsw: layout of the power-down leaf (schematic xschem/pdsw.sch, netlist build/netlist/pdsw.spice).
# Run in the layout folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pdsw.tcl
# Writes sciburst_pdsw.mag and its generated device subcells into the current directory.
#
# Scheme (the same fixed pattern as layout/bias.tcl; every wire below is named by hand):
#   one row of devices, PMOS left (one n-well), NMOS right; terminals leave upwards: metal2 from
#   the device terminal over the device, then metal1 up into the channel.
#   channel: one horizontal metal2 track a net, above the row.
#   ports: metal3 risers from their tracks to metal2 pads on the top edge, above the channel.
# metal1 stubs, metal3 risers and metal2 tracks never share a layer, so no two nets touch.
# Names: magic labels are case-sensitive; the pin PD and the early phase pde/pdeb are different nets.

set CELL sciburst_pdsw
cellname create $CELL
load $CELL
snap internal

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
# row placement: the next device goes gap um right of the previous one; the devices hang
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
# ---------------------------------------------------------------- terminal geometry
# metal1 shapes of each placed device, read from its generated subcell, grouped into connected
# shapes and moved into this cell's coordinates (um). Needs the subcells and this cell saved.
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

# ---------------------------------------------------------------- nets, tracks and stubs
set YT 0.45 ;# row: metal2 -> metal1 change of every stub, above row's top (set again once the row is placed)
proc tracky {net} { global TRK; return $TRK($net) }
proc landing {net x} { global LAND; lappend LAND($net) $x }
# row stub: metal2 from a via at (x, y) up to YT, then metal1 up to the net's track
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
# row stub straight on metal1 (from a ring bar at y)
proc stubB1 {x y net} {
    set t [tracky $net]
    vw metal1 $x $y [expr {$t+0.16}] 0.26
    via1t $x $t
    landing $net $x
}
proc gatebar {pads gx} {
    set x1 $gx; set x2 $gx; set y1 0; set y2 0
    foreach p $pads { lassign $p a b c d; set x1 [expr {min($x1,$a)}]; set x2 [expr {max($x2,$c)}]; set y1 $b; set y2 $d }
    r metal1 [expr {$x1 < $gx ? $x1 : $gx - 0.16}] $y1 [expr {$x2 > $gx ? $x2 : $gx + 0.16}] $y2
    return [expr {($y1+$y2)/2.0}]
}
# the gate via position of a row device: left of its first strip, on the top gate bar
proc gateposB {inst} {
    lassign [mosterm $inst] strips padT padB ringT ringB
    set s0 [lindex $strips 0]
    set gx [expr {([lindex $s0 0] + [lindex $s0 2])/2.0 - 0.42}]
    set gy [gatebar $padT $gx]
    return [list $gx $gy]
}
# row MOSFET: strips alternate s d s d ...; gate left of the strips; ring on metal1 to the right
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

# ================================================================ devices
# w is one finger's width; all nf=1. guard 1: each device has its own tap ring (NMOS p-tap on
# VSS, PMOS n-tap on VDD); viagt puts metal1 on the ring's top; botc 0: gate contact on top only.
set P "guard 1 viagt 100 botc 0"
set gs 0.5   ;# gap between devices of one type: n-wells overlap and merge, taps 0.28 apart
set gx 1.6   ;# gap between a PMOS and an NMOS ring

# ---- the row, left to right in signal order, tops on y = 0: PMOS first (one n-well), then NMOS
set XC 0.265 ;# the n-well reaches 0.265 um out of a PMOS ring
devB 0   XMI0p   pfet_01v8 "w 1.68 l 0.35 $P" ;# MI0p W=1.68 L=0.35: input inverter (PD -> a)
devB $gs XMD1p   pfet_01v8 "w 0.42 l 2 $P"    ;# MD1p W=0.42 L=2: starved delay pull-up (a -> a1)
devB $gs XMD2p   pfet_01v8 "w 0.42 l 2 $P"    ;# MD2p W=0.42 L=2: starved delay pull-up (a1 -> ad)
devB $gs XMN1pa  pfet_01v8 "w 1.68 l 0.35 $P" ;# MN1pa W=1.68 L=0.35: NOR series pull-up (a), beside MN1pb (net nx)
devB $gs XMN1pb  pfet_01v8 "w 1.68 l 0.35 $P" ;# MN1pb W=1.68 L=0.35: NOR series pull-up (ad)
devB $gs XMA1pa  pfet_01v8 "w 0.84 l 0.35 $P" ;# MA1pa W=0.84 L=0.35: NAND pull-up (a)
devB $gs XMA1pb  pfet_01v8 "w 0.84 l 0.35 $P" ;# MA1pb W=0.84 L=0.35: NAND pull-up (ad)
devB $gs XMB1p   pfet_01v8 "w 4 l 0.35 $P"    ;# MB1p W=4 L=0.35: early-phase driver (n1 -> pdeb)
devB $gs XMB2p   pfet_01v8 "w 4 l 0.35 $P"    ;# MB2p W=4 L=0.35: early-phase driver (pdeb -> pde)
devB $gs XMC1p   pfet_01v8 "w 2 l 0.35 $P"    ;# MC1p W=2 L=0.35: late-phase driver (m1 -> pdlb)
devB $gs XMC2p   pfet_01v8 "w 2 l 0.35 $P"    ;# MC2p W=2 L=0.35: late-phase driver (pdlb -> pdl)
devB $gs XMTVBP  pfet_01v8 "w 1 l 0.35 $P"    ;# MTVBP W=1 L=0.35: tie vbp -> VDD
devB $gs XMTVBNC pfet_01v8 "w 1 l 0.35 $P"    ;# MTVBNC W=1 L=0.35: tie vbnc -> VDD
devB $gs XMTGP   pfet_01v8 "w 1 l 0.35 $P"    ;# MTGP W=1 L=0.35: tie gp -> VDD
set pmos {XMI0p XMD1p XMD2p XMN1pa XMN1pb XMA1pa XMA1pb XMB1p XMB2p XMC1p XMC2p XMTVBP XMTVBNC XMTGP}
devB $gx XMI0n   nfet_01v8 "w 0.84 l 0.35 $P" ;# MI0n W=0.84 L=0.35: input inverter
devB $gs XMD1n   nfet_01v8 "w 0.42 l 6 $P"    ;# MD1n W=0.42 L=6: starved delay pull-down
devB $gs XMD2n   nfet_01v8 "w 0.42 l 6 $P"    ;# MD2n W=0.42 L=6: starved delay pull-down
devB $gs XMN1na  nfet_01v8 "w 0.84 l 0.35 $P" ;# MN1na W=0.84 L=0.35: NOR pull-down (a)
devB $gs XMN1nb  nfet_01v8 "w 0.84 l 0.35 $P" ;# MN1nb W=0.84 L=0.35: NOR pull-down (ad)
devB $gs XMA1na  nfet_01v8 "w 1.68 l 0.35 $P" ;# MA1na W=1.68 L=0.35: NAND series pull-down (a), beside MA1nb and MA1t (net my)
devB $gs XMA1nb  nfet_01v8 "w 1.68 l 0.35 $P" ;# MA1nb W=1.68 L=0.35: NAND series pull-down (ad)
devB $gs XMA1t   nfet_01v8 "w 0.42 l 0.35 $P" ;# MA1t W=0.42 L=0.35: my tie in PD (gate n1)
devB $gs XMB1n   nfet_01v8 "w 2 l 0.35 $P"    ;# MB1n W=2 L=0.35: early-phase driver
devB $gs XMB2n   nfet_01v8 "w 2 l 0.35 $P"    ;# MB2n W=2 L=0.35: early-phase driver
devB $gs XMC1n   nfet_01v8 "w 1 l 0.35 $P"    ;# MC1n W=1 L=0.35: late-phase driver
devB $gs XMC2n   nfet_01v8 "w 1 l 0.35 $P"    ;# MC2n W=1 L=0.35: late-phase driver
devB $gs XMTVBN  nfet_01v8 "w 1 l 0.35 $P"    ;# MTVBN W=1 L=0.35: tie vbn -> VSS
devB $gs XMTVBPC nfet_01v8 "w 1 l 0.35 $P"    ;# MTVBPC W=1 L=0.35: tie vbpc -> VSS
devB $gs XMTTAIL nfet_01v8 "w 1 l 0.35 $P"    ;# MTTAIL W=1 L=0.35: tie tail -> VSS
devB $gs XMTGN   nfet_01v8 "w 1 l 0.35 $P"    ;# MTGN W=1 L=0.35: tie gn -> VSS
set xend $XC

# the row's lowest point (n-well and tap rings included) goes to y = 0: move the row up by that
select top cell
lassign [box values] bx1 by1 bx2 by2
set YB [sn [expr {-$by1*0.005}]]
foreach i $INSTB { dmove $i 0 $YB }
set YT [expr {$YB + 0.45}] ;# metal2 -> metal1 change of every stub, above the row's top

# one n-well over the PMOS group (the devices' own wells merge into it)
set nwy1 1e9
foreach i $pmos {
    lassign [instance list abutment $i] a b c d
    set nwy1 [expr {min($nwy1, $b*0.005 - 0.265)}]
}
lassign [instance list abutment [lindex $pmos 0]] a b c d
set nwx1 [expr {$a*0.005 - 0.265}]
lassign [instance list abutment [lindex $pmos end]] a b c d
set nwx2 [expr {$c*0.005 + 0.265}]
r nwell $nwx1 $nwy1 $nwx2 [expr {$YB + 0.265}]

# ---- channel: one metal2 track a net, bottom to top
set nets {a a1 ad nx n1 m1 my pdeb pde pdlb pdl VSS VDD PD vbp vbn vbpc vbnc tail gp gn}
set k 0
foreach n $nets { set TRK($n) [expr {$YB + 1.1 + 0.5*$k}]; incr k }
set ytop_trk [expr {$YB + 1.1 + 0.5*($k-1)}]

# ---- read the device terminals (subcells and this cell must be on disk for that)
foreach c [cellname list children $CELL] { load $c; save $c }
load $CELL
save $CELL
readgeom $CELL

# ================================================================ wiring (s d g b as in pdsw.spice)
mosB XMI0p   VDD a    PD  VDD
mosB XMD1p   VDD a1   a   VDD
mosB XMD2p   VDD ad   a1  VDD
mosB XMN1pa  VDD nx   a   VDD
mosB XMN1pb  nx  n1   ad  VDD
mosB XMA1pa  VDD m1   a   VDD
mosB XMA1pb  VDD m1   ad  VDD
mosB XMB1p   VDD pdeb n1  VDD
mosB XMB2p   VDD pde  pdeb VDD
mosB XMC1p   VDD pdlb m1  VDD
mosB XMC2p   VDD pdl  pdlb VDD
mosB XMTVBP  VDD vbp  pdeb VDD
mosB XMTVBNC VDD vbnc pdeb VDD
mosB XMTGP   VDD gp   pdeb VDD
mosB XMI0n   VSS a    PD  VSS
mosB XMD1n   VSS a1   a   VSS
mosB XMD2n   VSS ad   a1  VSS
mosB XMN1na  VSS n1   a   VSS
mosB XMN1nb  VSS n1   ad  VSS
mosB XMA1na  VSS my   a   VSS
mosB XMA1nb  my  m1   ad  VSS
mosB XMA1t   VSS my   n1  VSS
mosB XMB1n   VSS pdeb n1  VSS
mosB XMB2n   VSS pde  pdeb VSS
mosB XMC1n   VSS pdlb m1  VSS
mosB XMC2n   VSS pdl  pdlb VSS
mosB XMTVBN  VSS vbn  pde VSS
mosB XMTVBPC VSS vbpc pde VSS
mosB XMTTAIL VSS tail pde VSS
mosB XMTGN   VSS gn   pde VSS

# ---- ports: metal3 riser from the track, metal2 pad on the top edge, left to right
# (spread over the block's width, 6 um apart, for the top's wiring channel)
set ports {}
set x 1.5
foreach n {VDD VSS PD pde pdeb pdl pdlb vbp vbn vbpc vbnc tail gp gn} {
    lappend ports $n $x [expr {$n eq "VDD" || $n eq "VSS" ? 2.0 : 0.8}]
    set x [expr {$x + 6.0}]
}
foreach {n x w} $ports { landing $n $x }

# ---- tracks: metal2, 0.3 wide, over the span of their landings
foreach n $nets {
    set xs [lsort -real $LAND($n)]
    r metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$TRK($n) - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$TRK($n) + 0.15}]
}
# probed internal nets: labels on their tracks
foreach n {a a1 ad m1 my n1 nx} {
    set x [expr {[lindex [lsort -real $LAND($n)] 0] - 0.15}]
    box [sn [expr {$x-0.1}]]um [sn [expr {$TRK($n)-0.1}]]um [sn [expr {$x+0.1}]]um [sn [expr {$TRK($n)+0.1}]]um
    label $n n metal2
}

set ytop [expr {$ytop_trk + 1.9}]
foreach {n x w} $ports {
    via2t $x $TRK($n)
    vw metal3 $x [expr {$TRK($n)-0.17}] [expr {$ytop-0.43}] 0.34
    via2 $x [expr {$ytop-0.6}]
    r metal2 [expr {$x-$w/2}] [expr {$ytop-1.2}] [expr {$x+$w/2}] $ytop
    box [sn [expr {$x-$w/2}]]um [sn [expr {$ytop-1.2}]]um [sn [expr {$x+$w/2}]]um [sn $ytop]um
    label $n n metal2
}

# ---- the lower-left corner of the bounding box must be (0, 0), the ports on the top edge
select top cell
puts "BLOCK $CELL bbox [box values] (internal units of 5 nm)"
lassign [box values] bx1 by1 bx2 by2
if {$bx1 != 0 || $by1 != 0} { puts "BLOCK ERROR: lower-left corner is not at (0, 0)" }
if {abs($by2*0.005 - $ytop) > 0.001} { puts "BLOCK ERROR: the ports are not on the top edge" }
select clear

foreach c [cellname list children $CELL] { load $c; save $c }
load $CELL
save $CELL
quit -noprompt
