# sciburst_inpair: the input pair's layout.
# M1/M2 (pfet_01v8_lvt 40/1, nf 4) and tail MT (64/2, nf 8).
# Schematic: xschem/inpair.sch.  Run in the output folder with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/inpair.tcl
# Matching: M1/M2 as a 2 x 4 common centroid of 10/1 fingers,
# row A = A B B A, row B = B A A B (A = M1, B = M2), a dummy at each row end, one n-well on VDD
# with one n-tap ring around the pair and MT (MT beside the pair, in two rows of 4 fingers).
# Layers: metal1 inside a row, metal2 horizontal buses over the rows, metal3 vertical risers to
# the ports on the top edge (metal2).  Coordinates below are in um relative to the centre of the
# pair; the offset (ox, oy) puts the block's lower-left corner at (0, 0).

set cell sciburst_inpair
if {[file exists $cell.mag]} {file delete $cell.mag}
load $cell
snap internal

# ---- geometry of the block (um, relative to the pair centre) ----
set ringL -16.2 ;# n-tap ring centre lines
set ringR 5.5
set ringT 12.4
set ringB -12.4
set ringW 0.41
set nwgrow 0.2  ;# n-well beyond the ring's outer edge
set top 15.8    ;# top edge of the block (upper edge of the ports)
set ox [expr {-($ringL - $ringW/2.0 - $nwgrow)}]
set oy [expr {-($ringB - $ringW/2.0 - $nwgrow)}]

# um, bx, rect, sq, via1, via2, place (by the diffusion's centre) and tapring: layout/centred.tcl
source [file join [file dirname [file normalize [info script]]] centred.tcl]
proc stack {x y} { via1 $x $y; via2 $x $y }
# vertical / horizontal wire of width w
proc vw {layer x y1 y2 w} { set h [expr {$w/2.0}]; rect $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }
proc hw {layer y x1 x2 w} { set h [expr {$w/2.0}]; rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}] }
# port: metal2 rectangle from ybot to the top edge, labelled on metal2
proc port {name x w ybot} {
    global top
    set h [expr {$w/2.0}]
    rect metal2 [expr {$x-$h}] $ybot [expr {$x+$h}] $top
    label $name n metal2
}

set pdev sky130_fd_pr__pfet_01v8_lvt
set yA 5.5     ;# diffusion centre of row A (upper) and row B (lower)
set yB -5.5
set p 1.29     ;# finger pitch of the 10/1 row (L + 0.29)

# ---- devices ----
# M1/M2 common centroid: one 4-finger row each (fingers of 10/1), gates contacted on the outer
# side of each row so that the tail strips pass straight between the rows.
# Row A fingers: M1 M2 M2 M1 ; S/D strips (x = -2p..2p): dp tail dn tail dp
place XA $pdev 0 $yA -0.18 w 10 l 1 nf 4 guard 0 topc 1 botc 0
# Row B fingers: M2 M1 M1 M2 ; S/D strips: dn tail dp tail dn
place XB $pdev 0 $yB 0.18 w 10 l 1 nf 4 guard 0 topc 0 botc 1
# dummies (10/1, one finger) at each row end, on the row's poly pitch; gate, drain, source on VDD
set xd [expr {3*$p}]
place XDAL $pdev -$xd $yA -0.18 w 10 l 1 nf 1 guard 0 topc 1 botc 0
place XDAR $pdev $xd $yA -0.18 w 10 l 1 nf 1 guard 0 topc 1 botc 0
place XDBL $pdev -$xd $yB 0.18 w 10 l 1 nf 1 guard 0 topc 0 botc 1
place XDBR $pdev $xd $yB 0.18 w 10 l 1 nf 1 guard 0 topc 0 botc 1
# MT (tail source, 64/2 nf 8): two rows of 4 fingers of 8/2 beside the pair, same n-well;
# gates on the outer side, strips 1 and 3 (drain, tail) meet the pair's tail between the rows.
set xm -10.4
set pm 2.29    ;# finger pitch of the 8/2 row
place XMTA $pdev $xm $yA -0.18 w 8 l 2 nf 4 guard 0 topc 1 botc 0
place XMTB $pdev $xm $yB 0.18 w 8 l 2 nf 4 guard 0 topc 0 botc 1

# ---- n-well, n-tap ring on VDD ----
set h [expr {$ringW/2.0 + $nwgrow}]
rect nwell [expr {$ringL-$h}] [expr {$ringB-$h}] [expr {$ringR+$h}] [expr {$ringT+$h}]
tapring n $ringL $ringB $ringR $ringT $ringW

# ---- tail: pair strips +-p and MT strips 1, 3 joined between the rows, one metal1 bar at y = 0
foreach x [list -$p $p [expr {$xm-$pm}] [expr {$xm+$pm}]] {
    vw metal1 $x -1.6 1.6 0.23
}
hw metal1 0 [expr {$xm-$pm-0.115}] [expr {$p+0.115}] 0.4

# ---- VDD buses (metal2) over each row: MT sources (strips 0, 2, 4), dummies, ring sides
foreach y {8.0 -8.0} {
    hw metal2 $y [expr {$ringL-0.2}] [expr {$ringR+0.2}] 0.4
    foreach x [list $ringL $ringR [expr {$xm-2*$pm}] $xm [expr {$xm+2*$pm}] -4.515 4.515] {
        via1 $x $y
    }
}
# dummy ties: both strips and the gate contact of each dummy on one metal1 box
foreach x [list -$xd $xd] {
    rect metal1 [expr {$x-0.76}] 10.3 [expr {$x+0.76}] 10.935
    rect metal1 [expr {$x-0.76}] -10.935 [expr {$x+0.76}] -10.3
}

# ---- drains dp / dn: rotationally symmetric (row A full dp bus, row B full dn bus; short buses
# from the middle strips), metal3 risers at x = -/+ 3p/2 of equal length to the ports.
set xr [expr {1.5*$p}]
# row A: dp on strips -2p, +2p (y 6); dn on strip 0 (y 4)
hw metal2 6.0 [expr {-2*$p-0.16}] [expr {2*$p+0.16}] 0.4
via1 [expr {-2*$p}] 6.0 ; via1 [expr {2*$p}] 6.0
hw metal2 4.0 -0.16 [expr {$xr+0.19}] 0.4
via1 0 4.0
# row B: dn on strips -2p, +2p (y -6); dp on strip 0 (y -4)
hw metal2 -6.0 [expr {-2*$p-0.16}] [expr {2*$p+0.16}] 0.4
via1 [expr {-2*$p}] -6.0 ; via1 [expr {2*$p}] -6.0
hw metal2 -4.0 [expr {-$xr-0.19}] 0.16 0.4
via1 0 -4.0
# risers
vw metal3 -$xr -6.2 15.4 0.4
vw metal3 $xr -6.2 15.4 0.4
via2 -$xr 6.0 ; via2 -$xr -4.0 ; via2 -$xr 15.2
via2 $xr 4.0 ; via2 $xr -6.0 ; via2 $xr 15.2

# ---- gates INP / INN ----
# row A (pads at the top, y 10.705..10.935): fingers 2, 3 (M2) joined at pad level = INN;
# fingers 1, 4 (M1) lifted to a bar above = INP.  Row B mirrored: fingers 2, 3 (M1) = INP at pad
# level, fingers 1, 4 (M2) = INN on a bar below.
set xg [expr {1.5*$p}]
rect metal1 -1.125 10.705 1.125 11.105
rect metal1 -1.125 -11.105 1.125 -10.705
foreach x [list -$xg $xg] {
    vw metal1 $x 10.705 11.8 0.4
    vw metal1 $x -11.8 -10.705 0.4
}
hw metal1 11.6 [expr {-$xg-0.2}] [expr {$xg+0.2}] 0.4
hw metal1 -11.6 [expr {-$xg-0.2}] [expr {$xg+0.2}] 0.4
set xi [expr {0.5*$p}]
# INP riser at -p/2, INN riser at +p/2 (metal3), same length below the rows
vw metal3 -$xi -11.8 13.4 0.4
vw metal3 $xi -11.8 14.2 0.4
stack -$xi 11.6 ; stack -$xi -10.905
stack $xi 10.905 ; stack $xi -11.6

# ---- MT gates vbp: outer bars of both MT rows, one metal3 riser ----
set xv -6.5
hw metal1 9.905 -14.815 -5.985 0.4
hw metal1 -9.905 -14.815 -5.985 0.4
vw metal3 $xv -10.105 15.4 0.4
stack $xv 9.905 ; stack $xv -9.905
via2 $xv 15.2

# ---- tail riser ----
set xt -4.0
vw metal3 $xt -0.2 15.4 0.4
stack $xt 0 ; via2 $xt 15.2

# ---- channel above the ring: INP, INN tracks (metal2) to their ports ----
set xINP -10.5
set xINN -8.5
hw metal2 13.2 [expr {$xINP-0.5}] [expr {-$xi+0.19}] 0.4
via2 -$xi 13.2
hw metal2 14.0 [expr {$xINN-0.5}] [expr {$xi+0.19}] 0.4
via2 $xi 14.0

# ---- ports, left to right on the top edge: VDD VSS INP INN vbp tail dp dn ----
# VDD: metal2 from the ring's top side (via1) to the top edge
port VDD -15.5 2.0 [expr {$ringT-0.2}]
via1 -15.5 $ringT
# VSS: no device of this block touches it (kept for the common interface)
port VSS -13.0 2.0 14.6
port INP $xINP 1.0 13.0
port INN $xINN 1.0 13.8
port vbp $xv 1.0 14.6
port tail $xt 1.0 14.6
port dp -$xr 1.0 14.6
port dn $xr 1.0 14.6

# ---- save ----
select clear
foreach c [cellname list children $cell] { load $c; save $c }
load $cell
select top cell
puts "BBOX $cell [box values]"
save $cell
if {![info exists ::sciburst_noquit]} { quit -noprompt }
