# sciburst_output: the output stage's layout.
# Schematic xschem/output.sch.
# MP, MN, nulling resistors RZP/RZN, Miller switches SWP1/SWP2/SWN, Miller caps CCP/CCN, the
# OUT-side gate SWO1/SWO2 with its tie MTCO, and the summing leaf's translinear diodes MD1/MD3,
# each drawn at the end of its partner's array (MP's n-well ring, MN's p-tap ring).
# Devices come from the kit's generators; the script only places them and wires them.
# Coordinates in um.  Floorplan (bottom to top):
#   caps CCP | trunk (metal3: co, the caps' bottom plates, then OUT) | CCN
#   switches SWP2 SWP1 (left), OUT-side gate SWO2 | trunk | SWO1, tie MTCO, SWN (right),
#   above the caps; the bottom plates meet the OUT trunk only through SWO1/SWO2
#   switch channel: metal1 tracks pdlb, pdl, VSS
#   resistor row 1: RZN (L=27), lying horizontally, gn end left, rn end right above SWN
#   resistor row 2: RZP (L=9), lying horizontally, rp end left, gp end right at the middle channel
#   MD1+MP array in one n-well ring (left) | MN+MD3 array in one p-tap ring (right)
#   top channel: metal1 tracks gp/pdl, VSS, gn/pdlb, sp1, sn1; metal2 ports on the top edge
# Middle channel (x 27..33): gp | OUT trunk | gn | pdl | pdlb, so that gp and gn stay apart.
# From resistor row 2 up, y is written as if row 2 sat where row 1 is, and lifted by dy (one
# resistor row) through oy, which R, LBL, DEV and RING add to every y; RS lifts only a top edge.
# Everything but the Miller caps is written 2 um above where it sits: the caps grew from 20 to 22 um
# downward (design review D1), and base lifts the whole drawing so that the block's lower edge stays at y = 0.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc output.tcl

set top sciburst_output
load $top

set dy 2.35   ;# pitch of the resistor rows: height of a res_high_po_0p69 with its tap ring
set base 2.0  ;# the caps' growth below the rest (design review D1)
set oy $base  ;# y offset of what is drawn; base + dy from the second resistor row up

proc um {v} { return [format %.3fum $v] }
proc R {layer x1 y1 x2 y2} {
    box [um $x1] [um [expr {$y1+$::oy}]] [um $x2] [um [expr {$y2+$::oy}]]
    paint $layer
}
# rectangle that rises from below the lift (y1 as written) to above it (y2 lifted by oy)
proc RS {layer x1 y1 x2 y2} {
    box [um $x1] [um [expr {$y1+$::base}]] [um $x2] [um [expr {$y2+$::oy}]]
    paint $layer
}
# via between two metals: cut area x1..x2, y1..y2; both metals grown by 0.06
proc VIA {lo hi cut x1 y1 x2 y2} {
    set g 0.06
    R $lo [expr {$x1-$g}] [expr {$y1-$g}] [expr {$x2+$g}] [expr {$y2+$g}]
    R $hi [expr {$x1-$g}] [expr {$y1-$g}] [expr {$x2+$g}] [expr {$y2+$g}]
    R $cut $x1 $y1 $x2 $y2
}
proc V1 {x1 y1 x2 y2} { VIA metal1 metal2 via1 $x1 $y1 $x2 $y2 }
proc V2 {x1 y1 x2 y2} { VIA metal2 metal3 via2 $x1 $y1 $x2 $y2 }
proc V3 {x1 y1 x2 y2} { VIA metal3 metal4 via3 $x1 $y1 $x2 $y2 }
# mcon patch on a local-interconnect ring side (cut area on the li), metal1 around it
proc MC {x1 y1 x2 y2} {
    R metal1 [expr {$x1-0.06}] [expr {$y1-0.06}] [expr {$x2+0.06}] [expr {$y2+0.06}]
    R mcon $x1 $y1 $x2 $y2
}
proc LBL {name layer x1 y1 x2 y2} {
    box [um $x1] [um [expr {$y1+$::oy}]] [um $x2] [um [expr {$y2+$::oy}]]
    label $name n $layer
}
# generate a kit device and put its bounding box lower-left at (x, y)
proc DEV {dev name x y params {rot 0} {flip 0}} {
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$dev $name $params
    select cell $name
    if {$rot != 0} { rotate $rot }
    if {$flip} { sideways }
    select cell $name
    move to [um $x] [um [expr {$y+$::oy}]]
    select clear
}
# via1 on each source/drain strip of a generated device: strip k at x0 + pitch*k (k = 0..kn), even
# strips at y span ye, odd strips at yo (each a list {y1 y2})
proc STRIPS {x0 kn pitch ye yo} {
    for {set k 0} {$k <= $kn} {incr k} {
        set x [expr {$x0 + $pitch*$k}]
        set y [expr {$k % 2 == 0 ? $ye : $yo}]
        V1 [expr {$x-0.13}] [lindex $y 0] [expr {$x+0.13}] [lindex $y 1]
    }
}
# tap ring drawn with the kit's own guard-ring routine, contact centre lines at x1..x2, y1..y2
proc RING {kind x1 y1 x2 y2} {
    set y1 [expr {$y1+$::oy}]
    set y2 [expr {$y2+$::oy}]
    if {$kind eq "n"} {
        set p [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
    } else {
        set p [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type pwell}]
    }
    # li all round, contacts all round, metal1 on the top side only
    set p [dict merge $p {full_metal 1 tbcov 100 rlcov 100 glc 1 grc 1 gtc 1 gbc 1 viagt 100 viagb 0 viagl 0 viagr 0}]
    box [um [expr {($x1+$x2)/2.0}]] [um [expr {($y1+$y2)/2.0}]] [um [expr {($x1+$x2)/2.0}]] [um [expr {($y1+$y2)/2.0}]]
    tech unlock *
    set s [snap]
    snap internal
    sky130::guard_ring [expr {$x2-$x1}] [expr {$y2-$y1}] $p
    snap $s
    tech revert
    property FIXED_BBOX {}
}

# ------------------------------------------------------------------ Miller caps
# CCP, CCN: cap_mim_m3_1 20 x 22 um each (22 um tall, grown downward from 20 for the phase margin
# on 5 pF alone, design review D1); bottom plate (metal3) on co, top plate (capm,
# via3 to metal4) on cp / cn.  CCN is mirrored so that both bottom-plate edges face the
# OUT trunk between them.  Nothing crosses them but their own metal4 top-plate lead.
DEV cap_mim_m3_1 CCP 6.34 -2.0 {w 20 l 22}
DEV cap_mim_m3_1 CCN 29.8 -2.0 {w 20 l 22} 0 1
# Trunk between the caps, metal3 1.6 um wide, in two parts: co (the bottom plates) up to the
# OUT-side gate's co bar, OUT from its OUT bar up to the OUT port.
R metal3 28.2 -2.0 29.8 25.2
R metal3 28.2 27.5 29.8 [expr {46.06 + $dy}]

# ------------------------------------------------------------------ Miller switches
# SWP2: pfet_01v8 W=40 (10 um x 4) L=0.5, gate pdl, body VDD (own n-tap ring)
# SWP1: nfet_01v8_lvt W=80 (10 um x 8) L=0.5, gate pdlb, body VSS (own p-tap ring)
# Both sit right above CCP: cp (odd strips) leaves downward to the cap, rp (even strips)
# goes up to RZP.  Gates contacted at the top only, toward the pd tracks, away from cp.
DEV pfet_01v8     SWP2 0.4 22.9 {w 10 l 0.5 nf 4 guard 1 topc 1 botc 0}
DEV nfet_01v8_lvt SWP1 9.0 22.9 {w 10 l 0.5 nf 8 guard 1 topc 1 botc 0}
# SWN: nfet_01v8 W=10 (5 um x 2) L=0.5, gate pdlb, right above CCN's top-plate corner
DEV nfet_01v8     SWN 48.875 22.9 {w 5 l 0.5 nf 2 guard 1 topc 1 botc 0}

# strip centres: SWP2 u_k = 1.235 + 0.79k (k = 0..4), SWP1 u_k = 9.835 + 0.79k (k = 0..8)
STRIPS 1.235 4 0.79 {32.4 33.2} {24.0 24.8}   ;# SWP2: rp (even), cp (odd)
STRIPS 9.835 8 0.79 {32.4 33.2} {24.0 24.8}   ;# SWP1
R metal2 1.045 32.34 16.345 33.26     ;# rp bar over SWP2 and SWP1
R metal2 2.0 23.94 15.555 24.86       ;# cp bar over SWP2 and SWP1
# gate bars on the top poly-contact rows
R metal1 1.4 33.845 4.23 34.075       ;# SWP2 gates (pdl)
R metal1 3.0 34.0 3.4 36.1            ;# up to the pdl track
R metal1 10.0 33.8 15.99 34.03        ;# SWP1 gates (pdlb)
R metal1 13.0 33.95 13.4 35.4         ;# up to the pdlb track
# cp: short metal2 drop, via stack to metal4 outside the cap, metal4 onto CCP's top plate
R metal2 11.1 21.74 11.9 24.0
V2 11.2 21.8 11.8 22.4
V3 11.2 21.8 11.8 22.4
R metal4 11.0 19.5 12.0 22.46
# SWP2 ring (VDD) and SWP1 ring (VSS): metal1 patch on the top-left corner of each ring
MC 0.6 34.39 1.0 34.56
V1 0.47 34.37 0.73 34.63
MC 9.25 34.34 9.65 34.51
V1 9.17 34.32 9.43 34.58
R metal2 9.1 34.3 9.5 36.8            ;# SWP1 ring up to the VSS track
V1 9.17 36.47 9.43 36.73

# SWN strips u0 = 49.71 (rn), u1 = 50.5 (cn), u2 = 51.29 (rn)
V1 49.58 27.6 49.84 28.4
V1 51.16 27.6 51.42 28.4
R metal2 49.52 27.54 51.8 28.46        ;# rn bar
V1 50.37 24.0 50.63 24.8               ;# cn strip
R metal2 50.3 21.74 50.7 24.86
V2 50.2 21.8 50.8 22.4
V3 50.2 21.8 50.8 22.4
R metal4 50.0 19.5 51.0 22.46          ;# onto CCN's top plate
R metal1 49.875 28.8 51.125 29.03      ;# SWN gates (pdlb)
R metal1 50.3 28.9 50.7 35.4           ;# up to the pdlb track
MC 49.1 29.34 49.5 29.51               ;# SWN ring (VSS) patch
V1 49.07 29.32 49.33 29.58
R metal2 49.0 29.25 49.4 36.8
V1 49.07 36.47 49.33 36.73
R metal2 51.4 27.54 51.8 37.6          ;# rn up to RZN

# ------------------------------------------------------------------ OUT-side gate and co tie
# SWO2 pfet_01v8_lvt W=40 (10 um x 4) L=1, gate pdl, its own n-well and n-tap ring on VDD
# SWO1 nfet_01v8_lvt W=40 (5 um x 8) L=1, gate pdlb, p-tap ring on VSS
# MTCO nfet_01v8 W=1 L=0.35, gate pde: co to VSS
# In a row above the caps, either side of the trunk. Strips u_k = 19.235 + 1.29k (SWO2, k = 0..4)
# and 32.235 + 1.29k (SWO1, k = 0..8): even k OUT, odd k co. co leaves on a low metal2 bar
# (y 24.2) to the trunk's co part, OUT on a high one (y 28.2) to its OUT part; gates are
# contacted at the top.
DEV pfet_01v8_lvt SWO2 18.4 23.0 {w 10 l 1 nf 4 guard 1 topc 1 botc 0}
DEV nfet_01v8_lvt SWO1 31.4 23.0 {w 5 l 1 nf 8 guard 1 topc 1 botc 0}
DEV nfet_01v8     MTCO 44.6 23.0 {w 1 l 0.35 nf 1 guard 1 topc 1 botc 0}
STRIPS 19.235 4 1.29 {27.9 28.5} {23.9 24.5}  ;# SWO2: OUT (even), co (odd)
STRIPS 32.235 8 1.29 {27.9 28.5} {23.9 24.5}  ;# SWO1
V1 45.305 23.9 45.565 24.5                ;# MTCO drain (co)
R metal2 20.335 23.84 45.625 24.56      ;# co bar over SWO2, the trunk, SWO1 and MTCO
V2 28.4 23.9 29.6 24.5                  ;# co bar onto the trunk's co part
R metal2 19.045 27.84 42.745 28.56      ;# OUT bar over SWO2, the trunk and SWO1
V2 28.4 27.9 29.6 28.5                  ;# OUT bar onto the trunk's OUT part
# SWO2's ring (its n-well, VDD): metal2 from SWP2's ring (VDD) across SWP1 at y 26.2, between the
# switches' via rows, onto the left side of SWO2's ring
MC 0.58 26.0 0.75 26.4
V1 0.535 26.07 0.795 26.33
MC 18.58 26.0 18.75 26.4
V1 18.535 26.07 18.795 26.33
R metal2 0.475 26.01 18.855 26.39
# SWO2 gates (pdl): bar on the poly contacts, up on metal2 over the pdlb track to the pdl track
R metal1 19.27 33.945 24.36 34.175
V1 23.62 33.93 23.88 34.19
R metal2 23.56 33.87 23.94 36.09
V1 23.62 35.77 23.88 36.03
# SWO1 gates (pdlb): bar on the poly contacts, metal1 up between two strips to the pdlb track
R metal1 32.27 28.9 42.52 29.13
R metal1 37.8 28.9 38.2 35.4
# MTCO source (VSS) onto its own ring's right side; SWO1's ring strapped to MTCO's ring
MC 46.56 23.9 46.73 24.3
R metal1 45.96 23.9 46.79 24.3
MC 43.04 24.8 43.21 25.2
MC 44.78 24.8 44.95 25.2
R metal1 43.0 24.8 45.0 25.2
# MTCO's ring up to the VSS track on metal2
MC 46.2 25.44 46.6 25.61
V1 46.27 25.4 46.53 25.66
R metal2 46.21 25.34 46.59 36.79
V1 46.27 36.47 46.53 36.73
# MTCO gate (pde): up off the poly contact, metal2 left to the pde riser, metal3 to the top edge
R metal1 45.6 24.9 45.91 25.82
V1 45.62 25.5 45.88 25.76
R metal2 42.64 25.3 45.94 25.96
V2 42.7 25.36 43.3 25.9
R metal3 42.6 25.24 43.4 [expr {48.3 + $dy}]

# ------------------------------------------------------------------ switch channel
R metal1 12.8 35.0 50.9 35.4           ;# pdlb track
R metal1 3.0 35.7 31.8 36.1            ;# pdl track
R metal1 9.0 36.4 59.68 36.8           ;# VSS track (also RZN's ring's bottom metal1)
V1 32.27 35.07 32.53 35.33             ;# pdlb drop
V1 31.47 35.77 31.73 36.03             ;# pdl drop
V1 59.3 36.47 59.56 36.73              ;# VSS track onto the right edge's metal2 (up to T2)

# ------------------------------------------------------------------ nulling resistors
# RZN res_high_po_0p69 L=27 (gn - rn) in row 1, RZP L=9 (gp - rp) in row 2 right above it:
# one straight body each, lying horizontally (2.35 um a row with the ring, RZN 32.8 um long).
# Bodies on VSS through the kit's p-tap ring, whose (rotated) bottom side carries metal1: RZN's
# lies on the VSS track, RZP's reaches it by a metal1 strap left of RZN.  Pad centres sit at
# L/2 + 1 um either side of the body's centre, on the row's mid line (row bottom + 1.175).
# rn ends right above SWN's rn riser, gn runs on metal2 over its own body to the middle channel;
# gp ends at the middle channel, rp drops left of RZN onto the switches' rp bar.
DEV res_high_po_0p69 RZN 20.69 36.3 {l 27 viagr 100} 90
V1 51.47 37.345 51.73 37.605           ;# RZN right pad: rn
V1 22.47 37.345 22.73 37.605           ;# RZN left pad: gn
R metal2 22.41 37.285 31.0 37.665      ;# gn over RZN to the middle channel
set oy [expr {$base + $dy}]             ;# row 2 and everything above it
DEV res_high_po_0p69 RZP 12.49 36.3 {l 9 viagr 100} 90
V1 25.27 37.345 25.53 37.605           ;# RZP right pad: gp
R metal2 25.2 37.285 27.6 37.665       ;# gp from RZP's right pad to the middle channel's gp riser
V1 14.27 37.345 14.53 37.605           ;# RZP left pad: rp
RS metal2 14.2 33.2 14.6 37.665        ;# rp down to the switches' rp bar
RS metal1 17.0 36.4 17.4 36.68         ;# RZP's ring (VSS) down to the VSS track

# ------------------------------------------------------------------ output pair + diodes
# All fingers 2.5 um wide, L = 1 um, same orientation, gates contacted at the bottom.
# P row, one n-well and one n-tap ring on VDD:
#   [dummy | MD1]  [MP x16 | MD1]     (MDP nf=2, MPA nf=17): MD1's two fingers at both ends of
#   MP's sixteen, so that their centroid is MP's (design review D3, N7)
#   MDP strips t0 0.835 VDD, t1 2.125 VDD, t2 3.415 sp1; gates h0 1.48 dummy, h1 2.77 MD1
#   MPA strips s_k = 3.985 + 1.29k: even VDD, odd OUT, s17 sp1; gates g_k = 4.63 + 1.29k,
#   g0..g15 MP (gp), g16 MD1
DEV pfet_01v8_lvt MDP [expr {2.125-1.615}] [expr {41.9-1.57}] {w 2.5 l 1 nf 2 guard 0 topc 0 botc 1}
DEV pfet_01v8_lvt MPA [expr {14.95-11.29}] [expr {41.9-1.57}] {w 2.5 l 1 nf 17 guard 0 topc 0 botc 1}
RING n 0.265 39.495 26.485 43.805
# N row, one p-tap ring on VSS (mirror of the P row):
#   [MD3 | MN x16]  [MD3 | dummy]     (MNA nf=17, MDN nf=2): MD3's two fingers at both ends of
#   MN's sixteen, as MD1's
#   MNA strips s_k = 33.77 + 1.29k: s0 sn1, odd VSS, even >= 2 OUT; gates g_k = 34.415 + 1.29k,
#   g0 MD3, g1..g16 MN (gn)
#   MDN strips t0 56.27 sn1, t1 57.56 VSS, t2 58.85 VSS; gates h0 56.915 MD3, h1 58.205 dummy
DEV nfet_01v8_lvt MNA [expr {44.735-11.11}] [expr {41.9-1.535}] {w 2.5 l 1 nf 17 guard 0 topc 0 botc 1}
DEV nfet_01v8_lvt MDN [expr {57.56-1.435}] [expr {41.9-1.535}] {w 2.5 l 1 nf 2 guard 0 topc 0 botc 1}
RING p 33.2 39.495 59.42 43.805

# sources up to the ring's top metal1 (VDD / VSS)
foreach x {0.835 2.125} { R metal1 [expr {$x-0.115}] 43.2 [expr {$x+0.115}] 43.8 }
for {set k 0} {$k <= 17} {incr k} {
    set x [expr {3.985 + 1.29*$k}]
    if {$k == 17} {
        V1 [expr {$x-0.13}] 41.6 [expr {$x+0.13}] 42.6       ;# MD1's second drain -> sp1 riser
        R metal2 [expr {$x-0.2}] 41.54 [expr {$x+0.2}] 46.76
        V1 [expr {$x-0.13}] 46.37 [expr {$x+0.13}] 46.63     ;# onto T4 (sp1)
    } elseif {$k % 2 == 0} {
        R metal1 [expr {$x-0.115}] 43.2 [expr {$x+0.115}] 43.8
    } else {
        V1 [expr {$x-0.13}] 41.6 [expr {$x+0.13}] 42.6       ;# MP drain -> OUT bar
    }
}
for {set k 0} {$k <= 17} {incr k} {
    set x [expr {33.77 + 1.29*$k}]
    if {$k == 0} {
        V1 [expr {$x-0.13}] 41.6 [expr {$x+0.13}] 42.6       ;# MD3's second drain -> sn1 riser
        R metal2 [expr {$x-0.2}] 41.54 [expr {$x+0.2}] 47.46
        V1 [expr {$x-0.13}] 47.07 [expr {$x+0.13}] 47.33     ;# onto T5 (sn1)
    } elseif {$k % 2 == 1} {
        R metal1 [expr {$x-0.115}] 43.2 [expr {$x+0.115}] 43.8
    } else {
        V1 [expr {$x-0.13}] 41.6 [expr {$x+0.13}] 42.6       ;# MN drain -> OUT bar
    }
}
foreach x {57.56 58.85} { R metal1 [expr {$x-0.115}] 43.2 [expr {$x+0.115}] 43.8 }
# OUT: metal2 bars over the drains (1.12 um), via2 to metal3 straps into the trunk
R metal2 5.085 41.54 23.525 42.66
R metal2 36.16 41.54 54.83 42.66
V2 21.5 41.6 23.4 42.6
V2 36.5 41.6 38.4 42.6
R metal3 21.44 41.54 28.2 42.66
R metal3 29.8 41.54 38.46 42.66
# gate bars under the pads (gp for MP, gn for MN), out to the middle channel
for {set k 0} {$k <= 15} {incr k} {
    set x [expr {4.63 + 1.29*$k}]
    R metal1 [expr {$x-0.3}] 40.15 [expr {$x+0.3}] 40.45
}
R metal1 4.15 39.9 27.6 40.2
V1 27.27 39.92 27.53 40.18
for {set k 1} {$k <= 16} {incr k} {
    set x [expr {34.415 + 1.29*$k}]
    R metal1 [expr {$x-0.3}] 40.15 [expr {$x+0.3}] 40.45
}
R metal1 30.6 39.9 55.535 40.2
V1 30.67 39.92 30.93 40.18
# dummies: gate to the neighbouring rail strip; diodes: gate to drain
R metal1 0.72 40.395 1.25 40.9         ;# MDP dummy gate -> t0 (VDD)
R metal1 3.0 40.395 3.53 40.9          ;# MD1 gate -> t2 (sp1)
R metal1 25.5 40.395 26.03 40.9        ;# MD1's second gate -> s17 (sp1)
R metal1 33.655 40.415 34.2 40.9       ;# MD3's second gate -> s0 (sn1)
R metal1 56.155 40.415 56.7 40.9       ;# MD3 gate -> t0 (sn1)
R metal1 58.4 40.415 58.965 40.9       ;# MDN dummy gate -> t2 (VSS)
# sp1 and sn1 up through the ring
V1 3.285 42.4 3.545 43.1
R metal2 3.215 42.34 3.615 46.76
V1 56.14 42.4 56.4 43.1
R metal2 56.07 42.34 56.47 48.4
# VDD down the left edge to SWP2's ring
V1 0.42 43.675 0.68 43.935
RS metal2 0.3 34.3 0.8 43.995

# ------------------------------------------------------------------ middle channel
R metal2 27.2 37.3 27.6 44.6           ;# gp, from RZP's pad
RS metal2 30.6 37.285 31.0 46.0        ;# gn, from RZN's gn bar
RS metal2 31.4 35.7 31.8 44.6          ;# pdl
RS metal2 32.2 35.0 32.6 46.0          ;# pdlb

# ------------------------------------------------------------------ top channel
# T1 gp/pdl, T2 VSS, T3 gn/pdlb: the VSS track shields gp from gn
R metal1 13.6 44.2 27.6 44.6           ;# T1 gp
R metal1 31.4 44.2 36.4 44.6           ;# T1 pdl
R metal1 8.94 44.9 59.68 45.3          ;# T2 VSS
R metal1 40.0 43.8 41.0 45.0           ;# T2 onto the N ring (VSS), where T1 is free
R metal1 17.6 45.6 31.0 46.0           ;# T3 gn
R metal1 32.2 45.6 40.4 46.0           ;# T3 pdlb
R metal1 3.215 46.3 46.4 46.7          ;# T4 sp1
R metal1 33.57 47.0 56.47 47.4         ;# T5 sn1, from MD3's second finger to the sn1 riser
V1 56.14 47.07 56.4 47.33
V1 27.27 44.27 27.53 44.53
V1 31.47 44.27 31.73 44.53
V1 30.67 45.67 30.93 45.93
V1 32.27 45.67 32.53 45.93
V1 3.285 46.37 3.545 46.63
# VSS down the right edge from T2 to the switch-channel VSS track
RS metal2 59.2 36.4 59.68 45.3
V1 59.3 44.97 59.56 45.23

# ------------------------------------------------------------------ ports (metal2, top edge 48.4 + dy)
set ytop 48.4
R metal2 5.0 43.6 7.0 $ytop            ;# VDD, onto the P ring's top metal1
V1 5.1 43.675 6.9 43.935
R metal2 9.0 44.9 11.0 $ytop           ;# VSS
V1 9.2 44.97 10.8 45.23
R metal2 13.6 44.2 14.4 $ytop          ;# gp
V1 13.87 44.27 14.13 44.53
R metal2 17.6 45.6 18.4 $ytop          ;# gn
V1 17.87 45.67 18.13 45.93
R metal2 28.2 45.0 29.8 $ytop          ;# OUT, via2 onto the trunk
V2 28.3 45.1 29.7 46.0
R metal2 35.6 44.2 36.4 $ytop          ;# pdl
V1 35.87 44.27 36.13 44.53
R metal2 39.6 45.6 40.4 $ytop          ;# pdlb
V1 39.87 45.67 40.13 45.93
R metal2 45.6 46.3 46.4 $ytop          ;# sp1
V1 45.87 46.37 46.13 46.63
R metal2 55.87 47.2 56.67 $ytop        ;# sn1
R metal2 42.6 47.4 43.4 $ytop          ;# pde, via2 off its metal3 riser
V2 42.7 47.5 43.3 48.1
set py [expr {$ytop - 1.0}]
LBL VDD metal2 5.0 $py 7.0 $ytop
LBL VSS metal2 9.0 $py 11.0 $ytop
LBL gp metal2 13.6 $py 14.4 $ytop
LBL gn metal2 17.6 $py 18.4 $ytop
LBL OUT metal2 28.2 $py 29.8 $ytop
LBL pdl metal2 35.6 $py 36.4 $ytop
LBL pdlb metal2 39.6 $py 40.4 $ytop
LBL sp1 metal2 45.6 $py 46.4 $ytop
LBL sn1 metal2 55.87 $py 56.67 $ytop
LBL pde metal2 42.6 $py 43.4 $ytop

# probed internal nets, all below the resistor rows
set oy $base
LBL cp metal2 11.1 22.5 11.9 23.5
LBL cn metal2 50.3 22.5 50.7 23.5
LBL rp metal2 14.2 34.5 14.6 35.5
LBL rn metal2 51.4 30.0 51.8 31.0
LBL co metal2 30.5 23.84 31.2 24.56

# ------------------------------------------------------------------ save
property FIXED_BBOX {}
select top cell
puts "BBOX [box values]"
select clear
foreach c [cellname list children $top] { load $c; save $c }
load $top
save $top
quit -noprompt
