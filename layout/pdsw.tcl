# sciburst_pdsw: the power-down leaf's layout.
# Schematic xschem/pdsw.sch, netlist build/netlist/pdsw.spice.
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

# ---------------------------------------------------------------- drawing procs, devB, terminal readers
# (layout/draw.tcl)
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ---------------------------------------------------------------- nets, tracks and stubs
set YT 0.45 ;# row: metal2 -> metal1 change of every stub, above row's top (set again once the row is placed)
# tracky, landing, stubB and stubB1: layout/draw.tcl
# gatebar, gateposB and mosB: layout/draw.tcl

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
devB $gs XMC1p   pfet_01v8 "w 0.84 l 0.35 $P" ;# MC1p W=0.84 L=0.35: late-phase driver (m1 -> pdlb), slow wake edge (inrush)
devB $gs XMC2p   pfet_01v8 "w 2 l 0.35 $P"    ;# MC2p W=2 L=0.35: late-phase driver (pdlb -> pdl)
devB $gs XMTVBP  pfet_01v8 "w 1 l 0.35 $P"    ;# MTVBP W=1 L=0.35: tie vbp -> VDD
devB $gs XMTVBNC pfet_01v8 "w 1 l 0.35 $P"    ;# MTVBNC W=1 L=0.35: tie vbnc -> VDD
set pmos {XMI0p XMD1p XMD2p XMN1pa XMN1pb XMA1pa XMA1pb XMB1p XMB2p XMC1p XMC2p XMTVBP XMTVBNC}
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
devB $gs XMC2n   nfet_01v8 "w 0.42 l 0.35 $P" ;# MC2n W=0.42 L=0.35: late-phase driver, slow wake edge (inrush)
devB $gs XMTVBN  nfet_01v8 "w 1 l 0.35 $P"    ;# MTVBN W=1 L=0.35: tie vbn -> VSS
devB $gs XMTVBPC nfet_01v8 "w 1 l 0.35 $P"    ;# MTVBPC W=1 L=0.35: tie vbpc -> VSS
devB $gs XMTTAIL nfet_01v8 "w 1 l 0.35 $P"    ;# MTTAIL W=1 L=0.35: tie tail -> VSS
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
set nets {a a1 ad nx n1 m1 my pdeb pde pdlb pdl VSS VDD PD vbp vbn vbpc vbnc tail}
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

# ---- ports: metal3 riser from the track, metal2 pad on the top edge, left to right
# (spread over the block's width, 6 um apart, for the top's wiring channel)
set ports {}
set x 1.5
foreach n {VDD VSS PD pde pdeb pdl pdlb vbp vbn vbpc vbnc tail} {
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
portsup $ports $ytop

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
