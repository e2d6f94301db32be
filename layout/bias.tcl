# sciburst_bias: the bias leaf's layout.
# Schematic xschem/bias.sch, netlist build/netlist/bias.spice.
# Run in the layout folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# Writes sciburst_bias.mag and its generated device subcells into the current directory.
#
# Scheme (one simple, fixed pattern; every wire below is named by hand):
#   row B  (below the channel): the beta multiplier and the small devices; terminals leave upwards:
#          metal2 from the device terminal over the device, then metal1 up into the channel.
#   channel: one horizontal metal2 track a net.
#   row A  (above the channel): the three L=20 devices; terminals leave downwards on metal3.
#   ports: metal3 risers from their tracks, left of row A, to metal2 pads on the top edge.
# metal1 stubs (row B), metal3 stubs (row A) and metal2 tracks never share a layer, so no two
# nets can touch in the channel.

set CELL sciburst_bias
cellname create $CELL
load $CELL
snap internal

# ---------------------------------------------------------------- drawing procs, devB, terminal readers
# (layout/draw.tcl)
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# row A devices stand on RA, placed like devB's (layout/draw.tcl)
proc devA {gap inst dev params} {
    global XC RA
    set XC [expr {$XC + $gap}]
    place $inst $dev $XC $RA $params
    lassign [dsize $inst] w h
    set XC [expr {$XC + $w}]
}

# ---------------------------------------------------------------- nets, tracks and stubs
set YT 0.45 ;# row B: metal2 -> metal1 change of every stub, above row B's top (set again below)
# tracky, landing, stubB and stubB1: layout/draw.tcl
# row A stub: via1+via2 on the terminal at (x, y), metal3 down to the net's track
proc stubA {x y net} {
    set t [tracky $net]
    via1 $x $y
    via2 $x $y
    vw metal3 $x [expr {$t-0.17}] [expr {$y+0.17}] 0.34
    via2t $x $t
    landing $net $x
}
# gatebar, gateposB and mosB: layout/draw.tcl
# row A MOSFET (long devices): gate via in the middle of the bottom gate pad; ring at the right end
proc mosA {inst s d g b} {
    lassign [mosterm $inst] strips padT padB ringT ringB
    set i 0
    foreach st $strips {
        lassign $st x1 y1 x2 y2
        stubA [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}] [expr {$i % 2 ? $d : $s}]
        incr i
    }
    set p [lindex $padB 0]
    lassign $p x1 y1 x2 y2
    set gx [expr {($x1+$x2)/2.0}]; set gy [expr {($y1+$y2)/2.0}]
    r metal1 [expr {$gx-0.16}] [expr {$gy-0.13}] [expr {$gx+0.16}] [expr {$gy+0.13}]
    stubA $gx $gy $g
    set rx [expr {$gx + 2.0}]
    set ry [expr {([lindex $ringB 1]+[lindex $ringB 3])/2.0}]
    r metal1 [expr {$rx-0.16}] [expr {$ry-0.13}] [expr {$rx+0.16}] [expr {$ry+0.13}]
    stubA $rx $ry $b
}

# resistor (turned a quarter, body horizontal): two heads and the ring bar on top
proc resB {inst n1 n2 b} {
    global G
    set bars {}; set heads {}
    foreach g $G($inst) {
        lassign $g x1 y1 x2 y2
        if {$x2 - $x1 > 10} { lappend bars $g } else { lappend heads $g }
    }
    set heads [lsort -real -index 0 $heads]
    set bars [lsort -real -index 1 $bars]
    foreach h $heads n [list $n1 $n2] {
        lassign $h x1 y1 x2 y2
        stubB [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}] $n
    }
    lassign [lindex $bars end] x1 y1 x2 y2
    stubB1 [expr {($x1+$x2)/2.0}] $y1 $b
}

# ================================================================ devices
# w is one finger's width (schematic W / nf). guard 1: each device has its own tap ring
# (NMOS p-tap on VSS, PMOS n-tap on VDD); viagt / viagb put metal1 on the ring's top / bottom.
set PB "guard 1 viagt 100 botc 0"
set PA "guard 1 viagb 100 topc 0"
set gs 0.5   ;# gap between devices of one type: n-wells overlap and merge, taps 0.28 apart
set gx 1.6   ;# gap between a PMOS and an NMOS ring

# ---- row B, left to right, tops on y = 0. PMOS first (one n-well), then NMOS.
set XC 0.265 ;# the n-well reaches 0.265 um out of a PMOS ring
devB 0   XMSP  pfet_01v8_lvt "w 8 l 2 nf 2 $PB"      ;# MSP W=16 L=2 nf=2: start-up sense on the core node vbq, beside the mirror
devB $gs XMPN  pfet_01v8_lvt "w 8 l 2 nf 2 $PB"      ;# MPN W=16 L=2 nf=2: vbnc source, a vbp unit next to the vbp diodes
devB $gs XMPa  pfet_01v8_lvt "w 8 l 2 nf 2 $PB"      ;# MPa W=16 L=2 nf=2: vbp output diode (the PMOS unit)
devB $gs XMPb  pfet_01v8_lvt "w 8 l 2 nf 2 $PB"      ;# MPb: second vbp diode unit
devB $gs XMQNa pfet_01v8_lvt "w 20 l 5 nf 2 $PB"     ;# MQNa W=40 L=5 nf=2: core copy into the vbn diodes, outer
devB $gs XM4a  pfet_01v8_lvt "w 20 l 5 nf 2 $PB"     ;# M4a W=40 L=5 nf=2: core mirror diode (vbq)
devB $gs XM3a  pfet_01v8_lvt "w 20 l 5 nf 2 $PB"     ;# M3a: core mirror output, inner
devB $gs XM3b  pfet_01v8_lvt "w 20 l 5 nf 2 $PB"     ;# M3b: inner
devB $gs XM4b  pfet_01v8_lvt "w 20 l 5 nf 2 $PB"     ;# M4b: (M4 a-b around M3 a-b, MQN a-b around both: one row, symmetric)
devB $gs XMQNb pfet_01v8_lvt "w 20 l 5 nf 2 $PB"     ;# MQNb: outer
devB $gs XMTQ  pfet_01v8 "w 0.42 l 0.35 nf 1 $PB"    ;# MTQ W=0.42 L=0.35: vbq tie
devB $gs XMDP  pfet_01v8_lvt "w 0.42 l 0.7 nf 1 $PB" ;# MDP W=0.42 L=0.7: vbpc diode
devB $gs XMSWP pfet_01v8 "w 4 l 0.35 nf 1 $PB"       ;# MSWP W=4 L=0.35: vbpc branch PD switch, beside MDP (net pc1)
devB $gs XMTN  pfet_01v8 "w 0.42 l 0.35 nf 1 $PB"    ;# MTN W=0.42 L=0.35: nc1 tie
devB $gs XMTD  pfet_01v8 "w 0.42 l 0.35 nf 1 $PB"    ;# MTD W=0.42 L=0.35: det tie
devB $gs XMIP1 pfet_01v8 "w 0.84 l 0.5 nf 1 $PB"     ;# MIP1 W=0.84 L=0.5: NOR pull-up (sn)
devB $gs XMIP2 pfet_01v8 "w 0.84 l 0.5 nf 1 $PB"     ;# MIP2 W=0.84 L=0.5: NOR pull-up (pd), next to MIP1 (net kp)
devB $gx XMK   nfet_01v8 "w 0.42 l 1 nf 1 $PB"       ;# MK W=0.42 L=1: kick; first NMOS, next to the PMOS rings (VDD) and under the VDD track
devB $gs XMIN1 nfet_01v8 "w 0.42 l 0.5 nf 1 $PB"     ;# MIN1 W=0.42 L=0.5: NOR pull-down (sn), short kg to MK
devB $gs XMIN2 nfet_01v8 "w 0.42 l 0.5 nf 1 $PB"     ;# MIN2 W=0.42 L=0.5: NOR pull-down (pd)
devB $gs XMK2  nfet_01v8 "w 0.42 l 3 nf 1 $PB"       ;# MK2 W=0.42 L=3: the kick on vbp, beside the NOR (kg); L=3 limits the wake inrush
devB $gs XMXN  nfet_01v8 "w 0.42 l 1 nf 1 $PB"       ;# MXN W=0.42 L=1: detector pull-down
devB $gs XMTP  nfet_01v8 "w 0.42 l 0.35 nf 1 $PB"    ;# MTP W=0.42 L=0.35: pc1 tie
devB $gs XMTQN nfet_01v8 "w 0.42 l 0.35 nf 1 $PB"    ;# MTQN W=0.42 L=0.35: vnq tie
devB $gs XMDN  nfet_01v8 "w 0.42 l 1 nf 1 $PB"       ;# MDN W=0.42 L=1: vbnc diode
devB $gs XMSWN nfet_01v8 "w 1 l 0.35 nf 1 $PB"       ;# MSWN W=1 L=0.35: vbnc branch PD switch, beside MDN (net nc1)
devB $gs XMNP  nfet_01v8 "w 2 l 2 nf 1 $PB"          ;# MNP W=2 L=2: vbpc sink, a vbn unit beside the vbn diodes
devB $gs XMNa  nfet_01v8 "w 2 l 2 nf 1 $PB"          ;# MNa W=2 L=2: vbn output diode (the NMOS unit)
devB $gs XMNb  nfet_01v8 "w 2 l 2 nf 1 $PB"          ;# MNb: second vbn diode unit
devB $gs XMNVa nfet_01v8 "w 5 l 4 nf 1 $PB"          ;# MNVa W=5 L=4: core copy into the vbp diodes, left of the core
devB $gs XM1a  nfet_01v8 "w 5 l 4 nf 1 $PB"          ;# M1a W=5 L=4: beta-multiplier diode (vnq), left unit
devB $gs XM2   nfet_01v8 "w 10 l 4 nf 4 $PB"         ;# M2 W=40 L=4 nf=4 (K=4): between the M1 units, one row
devB $gs XM1b  nfet_01v8 "w 5 l 4 nf 1 $PB"          ;# M1b: right unit
devB $gs XMNVb nfet_01v8 "w 5 l 4 nf 1 $PB"          ;# MNVb: right of the core
devB $gs XMSWR nfet_01v8 "w 4 l 0.15 nf 1 $PB"       ;# MSWR W=4 L=0.15: R branch PD switch at R1's VSS end (nrb)
devB $gs XMTR  nfet_01v8 "w 0.42 l 0.35 nf 1 $PB"    ;# MTR W=0.42 L=0.35: nr tie
devB $gs XR1   res_high_po_1p41 "w 1.41 l 33 guard 1 viagl 100 viagr 100" 90 ;# R1 1.41 x 33: one straight body, in the beta-multiplier row
set xBend $XC

# row B's lowest point (n-well and tap rings included) goes to y = 0: move row B up by that
select top cell
lassign [box values] bx1 by1 bx2 by2
set YB [sn [expr {-$by1*0.005}]]
foreach i $INSTB { dmove $i 0 $YB }
set YT [expr {$YB + 0.45}] ;# row B: metal2 -> metal1 change of every stub, above row B's top

# one n-well over the PMOS group of row B (the devices' own wells merge into it)
lassign [instance list abutment XMSP] a b c d
set nwx1 [expr {$a*0.005 - 0.265}]
set nwy1 1e9
foreach i {XMSP XMPN XMPa XMPb XMQNa XM4a XM3a XM3b XM4b XMQNb XMTQ XMDP XMSWP XMTN XMTD XMIP1 XMIP2} {
    lassign [instance list abutment $i] a b c d
    set nwy1 [expr {min($nwy1, $b*0.005 - 0.265)}]
    set nwx2 [expr {$c*0.005 + 0.265}]
}
r nwell $nwx1 $nwy1 $nwx2 [expr {$YB + 0.265}]

# ---- channel: one metal2 track a net, bottom to top (kg right under VDD, see MK)
set nets {pd pdb vbpc nc1 pc1 vbn vbp kp sn kg VDD VSS det vbnc nr nrb vbq vnq}
set k 0
foreach n $nets { set TRK($n) [expr {$YB + 1.1 + 0.5*$k}]; incr k }
set ytop_trk [expr {$YB + 1.1 + 0.5*($k-1)}]
foreach n $nets { puts "TRACK $n y=$TRK($n)" }

# ---- row A (above the channel): the L=20 devices; left of them the port risers
set RA [expr {$ytop_trk + 0.75}]
set XC 18.6
devA 0   XMXP pfet_01v8 "w 0.55 l 20 nf 1 $PA"       ;# MXP W=0.55 L=20: detector pull-up (weak); W=0.55: the 0.42 x 20 bin fails at ss, -40 C
devA $gx XMSD nfet_01v8 "w 0.55 l 20 nf 1 $PA"       ;# MSD W=0.55 L=20: latch hold
devA $gs XMSS nfet_01v8 "w 0.55 l 20 nf 1 $PA"       ;# MSS W=0.55 L=20: latch set, beside MSD (net sn)

# ---- read the device terminals (subcells and this cell must be on disk for that)
foreach c [cellname list children $CELL] { load $c; save $c }
load $CELL
save $CELL
readgeom $CELL

# ================================================================ wiring (s d g b as in bias.spice)
# row B
mosB XMSP  VDD sn   vbq  VDD
mosB XMPN  VDD vbnc vbp  VDD
mosB XMPa  VDD vbp  vbp  VDD
mosB XMPb  VDD vbp  vbp  VDD
mosB XMQNa VDD vbn  vbq  VDD
mosB XM4a  VDD vbq  vbq  VDD
mosB XM3a  VDD vnq  vbq  VDD
mosB XM3b  VDD vnq  vbq  VDD
mosB XM4b  VDD vbq  vbq  VDD
mosB XMQNb VDD vbn  vbq  VDD
mosB XMTQ  VDD vbq  pdb  VDD
mosB XMDP  pc1 vbpc vbpc VDD
mosB XMSWP VDD pc1  pd   VDD
mosB XMTN  VDD nc1  pdb  VDD
mosB XMTD  VDD det  pdb  VDD
mosB XMIP1 VDD kp   sn   VDD
mosB XMIP2 kp  kg   pd   VDD
mosB XMK   VSS vbq  -    VSS
# MK gate -> kg   (the gate bar of MK, a via, metal2 over MK, metal1 up to the kg track;
#                  the VDD track is the next track up: "stubB $gx $gy VDD" wires the gate to VDD)
lassign [gateposB XMK] gx gy
via1h $gx $gy
stubB $gx $gy kg
mosB XMIN1 VSS kg   sn   VSS
mosB XMIN2 VSS kg   pd   VSS
mosB XMK2  VSS vbp  kg   VSS
mosB XMXN  VSS det  vbn  VSS
mosB XMTP  VSS pc1  pd   VSS
mosB XMTQN VSS vnq  pd   VSS
mosB XMDN  nc1 vbnc vbnc VSS
mosB XMSWN VSS nc1  pdb  VSS
mosB XMNP  VSS vbpc vbn  VSS
mosB XMNa  VSS vbn  vbn  VSS
mosB XMNb  VSS vbn  vbn  VSS
mosB XMNVa VSS vbp  vnq  VSS
mosB XM1a  VSS vnq  vnq  VSS
mosB XM2   nr  vbq  vnq  VSS
mosB XM1b  VSS vnq  vnq  VSS
mosB XMNVb VSS vbp  vnq  VSS
mosB XMSWR VSS nrb  pdb  VSS
mosB XMTR  VSS nr   pd   VSS
resB XR1   nrb nr   VSS
# row A
mosA XMXP  VDD det  vbnc VDD
mosA XMSD  VSS sn   kg   VSS
mosA XMSS  VSS sn   det  VSS

# ---- ports: metal3 riser from the track, metal2 pad on the top edge (left of row A)
set ports {VDD 1.2 2.0 VSS 3.8 2.0 pd 6.0 0.8 pdb 8.2 0.8 vbp 10.4 0.8 vbn 12.6 0.8 vbpc 14.8 0.8 vbnc 17.0 0.8}
foreach {n x w} $ports { landing $n $x }

# ---- tracks: metal2, 0.3 wide, over the span of their landings
foreach n $nets {
    set xs [lsort -real $LAND($n)]
    r metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$TRK($n) - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$TRK($n) + 0.15}]
}
# probed internal nets: labels on their tracks
foreach n {det kg kp nc1 nr nrb pc1 sn vbq vnq} {
    set x [expr {[lindex [lsort -real $LAND($n)] 0] - 0.15}]
    box [sn [expr {$x-0.1}]]um [sn [expr {$TRK($n)-0.1}]]um [sn [expr {$x+0.1}]]um [sn [expr {$TRK($n)+0.1}]]um
    label $n n metal2
}

select top cell
lassign [box values] bx1 by1 bx2 by2
set ytop [expr {$by2*0.005}]
portsup $ports $ytop

# ---- the lower-left corner of the bounding box must be (0, 0)
select top cell
puts "BLOCK $CELL bbox [box values] (internal units of 5 nm)"
lassign [box values] bx1 by1 bx2 by2
if {$bx1 != 0 || $by1 != 0} { puts "BLOCK ERROR: lower-left corner is not at (0, 0)" }
select clear

foreach c [cellname list children $CELL] { load $c; save $c }
load $CELL
save $CELL
quit -noprompt
