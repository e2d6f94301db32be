# sciburst_summing: the summing stage's layout.
# The folded-cascode summing stage with the class-AB bias of the output
# (schematic xschem/summing.sch) but for the translinear diodes MD1 and MD3, which the output block
# draws at the ends of MP's and MN's arrays, in their rings; their nets sp1 and sn1 are ports here.
# Run in the output folder with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/summing.tcl
#
# Floor, bottom to top (all devices with their gate contacts on top, rows top-aligned); the block is
# 66.0 x 108.5 um, its width set by N1, the longest row:
#   p-tap ring on VSS around the N rows (and a p-tap strip across, under N2):
#     N6..N3  MN1/MN2  (4/4 units of nf 2), ABAB / BABA / ABAB / BABA, a dummy at each row end
#     N2      MNC1/MNC2 (7/2 units of nf 2), ABABABAB, dummies
#     N1      [dummy MD4 MB2 dummy] [dummy MB4 dummy] MT2 MT5 MT6 MT7 MTGN [dummy MSK/MSP dummy] (MD4 at
#             MB2's 4 um finger, L 1, two fingers; MSK and MSP one array of 10 fingers of 4/2, four
#             of MSP's either side of MSK's two (PPPP KK PPPP), drains in pairs, M3)
#   n-well on VDD with its n-tap ring around P4..P0 (and an n-tap strip across, under P1):
#     P4      [dummy MSN/MSF dummy]: one array of 10 fingers of 8/4 on vbp, four of MSN's either side
#             of MSF's two (NNNN FF NNNN; drains vsn vsn vsk vsn vsn, each strip serving two fingers),
#             sources VDD
#     P2      MC1/MC2 (8/2 units of nf 2), ABABABABAB, dummies
#     P1, P0  MS1/MS2 (12/3 units of nf 2), ABABA / BABAB (common centroid of the two rows), dummies
#   above the ring, n-wells of their own, each with an n-tap strip on its net along its bottom (M3):
#     P3      {sp1: dummy MD2} {gp: MB1 dummy} {ma: dummy MB3 dummy} MT1 MT3 MT4 MTGP (MD2 at MB1's
#             8 um finger, L 1, eight fingers, at the end of MB1's array; the ties in the VDD well,
#             carried up)
#   CSP and CMA (MIM, vsp and ma to VDD) over the right ends of P2/P1 and P1/P0; ports (metal2) on the
#   top edge.
# Wiring: metal1 on each source/drain strip; one metal2 bus a net a row, horizontal, over the strips
# (or below a short device, its strips carried down in metal1); gate contacts joined by a metal1 bar,
# onto the row's gate bus (metal2) for that net; one metal3 riser a net, vertical, joining the net's
# buses across rows and rising to its port. dp and dn are drawn alike to VSS: in N6..N2 the VSS bus
# runs between theirs, and their risers (same length) sit either side of VSS's, with mb beside dn
# (the dn bus spans further from its riser than dp's in these rows); gp and gn keep risers and buses
# apart.

set cell sciburst_summing
if {[file exists $cell.mag]} {file delete $cell.mag}
load $cell
snap internal

# um, rect, sq, via1, via2, place (by the diffusion's centre) and tapring: layout/centred.tcl
source [file join [file dirname [file normalize [info script]]] centred.tcl]

# ---- rows: kind, strip buses (top to bottom, 0.8 um pitch from 1.2 um under the row's top),
# gate buses (the first at the gate contacts' top edge, then 0.8 um up), deepest finger
set rowdefs {
    N6 n {dn VSS dp} {mb} 4
    N5 n {dn VSS dp} {mb} 4
    N4 n {dn VSS dp} {mb} 4
    N3 n {dn VSS dp} {mb} 4
    N2 n {mb dn VSS dp gn} {vbnc} 7
    N1 n {VSS gp sn1 vsn vsp vsk ma mb gn} {vsn vsk pd} 4
    P4 p {VDD vsn vsk} {vbp} 8
    P2 p {VDD pa pb ma gp} {vbpc} 8
    P1 p {VDD pa pb} {vbp} 12
    P0 p {VDD pa pb} {vbp} 12
    P3 p {VDD gp sp1 vsp ma mb gn} {vsp pdb} 8
}
set ringw 0.41       ;# tap ring width
set rx1 0.395        ;# rings' left centre line: n-well edge at x = 0
set rx2 65.6         ;# rings' right centre line (row N1, the longest, ends at x = 64.5)
set space 0.8        ;# between the metal of one row and the next
proc padtop {kind} { return [expr {$kind eq "n" ? 0.39 : 0.435}] }

set rows {}
set strips {}
set y [expr {$ringw/2.0}]               ;# p-tap ring, bottom side (outer edge at y = 0)
set pring_y1 $y
set yfree [expr {$y + $ringw/2.0 + $space}]
set wellgap 1.4      ;# n-well to n-well of another net (nwell.2a: 1.27)
foreach {r kind buses gates w} $rowdefs {
    if {$r eq "P3"} {
        # close the VDD n-tap ring and its n-well above P0; P3 sits above them in n-wells of its own
        # (islands, each with its n-tap strip along its bottom)
        set nring_y2 [expr {$yfree - $space + 0.6 + $ringw/2.0}]
        set nwell_y2 [expr {$nring_y2 + $ringw/2.0 + 0.19}]
        set isl_y1 [expr {$nwell_y2 + $wellgap}]
        set isl_tap [expr {$isl_y1 + 0.19 + $ringw/2.0}]
        set yfree [expr {$isl_tap + $ringw/2.0 + 0.6}]
    }
    if {$r eq "P4"} {
        # close the p-tap ring above N1, then the n-well and its n-tap ring
        set pring_y2 [expr {$yfree + $ringw/2.0}]
        set nwell_y1 [expr {$pring_y2 + $ringw/2.0 + 0.6}]
        set nring_y1 [expr {$nwell_y1 + 0.19 + $ringw/2.0}]
        set yfree [expr {$nring_y1 + $ringw/2.0 + $space}]
    }
    if {$r in {N2 P1}} {
        # a tap strip across the region, tied to its ring: every diffusion within 15 um of a tap (LU.2/3)
        lappend strips [expr {$r eq "N2" ? "p" : "n"}] [expr {$yfree + $ringw/2.0}]
        set yfree [expr {$yfree + $ringw + $space}]
    }
    set depth [expr {max($w, 1.2 + 0.8*([llength $buses]-1) + 0.2)}]
    set yt [expr {$yfree + $depth + 0.13}]
    dict set rows $r [dict create kind $kind yt $yt buses $buses gates $gates]
    set yfree [expr {$yt + [padtop $kind] + 0.8*([llength $gates]-1) + 0.2 + $space}]
}
set isl_y2 [expr {[dict get $rows P3 yt] + 0.8}]   ;# the islands' top edge
set ytop [expr {$yfree - $space + 2.1}]  ;# the block's top edge: the ports' upper edges

proc busy {r net} {
    global rows
    set i [lsearch -exact [dict get $rows $r buses] $net]
    if {$i < 0} { error "row $r has no bus $net" }
    return [expr {[dict get $rows $r yt] - 1.2 - 0.8*$i}]
}
proc gatey {r net} {
    global rows
    set i [lsearch -exact [dict get $rows $r gates] $net]
    if {$i < 0} { error "row $r has no gate bus $net" }
    set kind [dict get $rows $r kind]
    return [expr {[dict get $rows $r yt] + [padtop $kind] + 0.8*$i}]
}
# x points where each bus is tapped: key "ROW NET" (strip bus) or "ROW g:NET" (gate bus)
set taps {}
proc tap {key x} { global taps; dict lappend taps $key $x }

# dev NAME ROW FLAVOR W L NF CX STRIPS GATE
#   W is the finger width; STRIPS names the net of each source/drain strip, left to right (NF+1);
#   GATE is the gate's net, or dummyL / dummyR: a dummy whose gate is tied to its left / right strip
#   and whose strips sit on the row's rail.
proc dev {name r flavor w l nf cx strips gate} {
    global rows
    set yt [dict get $rows $r yt]
    set n [string match nfet* $flavor]
    set yoff [expr {$n ? -0.155 : -0.18}]
    set pb [expr {$yt + ($n ? 0.16 : 0.205)}]
    set pt [expr {$pb + 0.23}]
    place $name sky130_fd_pr__$flavor $cx [expr {$yt - $w/2.0}] $yoff w $w l $l nf $nf guard 0 topc 1 botc 0
    set p [expr {$l + 0.29}]
    set ybot [expr {$yt - $w}]
    if {[llength $strips] != $nf + 1} { error "$name: [expr {$nf+1}] strips expected" }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf/2.0)*$p}]
        set net [lindex $strips $k]
        set y [busy $r $net]
        if {$y - 0.16 < $ybot} {
            rect metal1 [expr {$x-0.115}] [expr {$y-0.16}] [expr {$x+0.115}] [expr {$ybot+0.1}]
        }
        via1 $x $y
        tap "$r $net" $x
    }
    set hp [expr {$l/2.0 - 0.02}]
    set gx0 [expr {$cx + (0.5 - $nf/2.0)*$p}]
    set gxn [expr {$cx + ($nf - 0.5 - $nf/2.0)*$p}]
    if {$gate eq "dummyL" || $gate eq "dummyR"} {
        set k [expr {$gate eq "dummyL" ? 0 : $nf}]
        set xs [expr {$cx + ($k - $nf/2.0)*$p}]
        rect metal1 [expr {$xs-0.115}] [expr {$yt-0.3}] [expr {$xs+0.115}] $pt
        rect metal1 [expr {min($xs-0.115, $gx0-$hp)}] $pb [expr {max($xs+0.115, $gx0+$hp)}] $pt
        return
    }
    rect metal1 [expr {$gx0-$hp}] $pb [expr {$gxn+$hp}] $pt
    set yg [gatey $r $gate]
    if {abs($yg - $pt) < 0.001} {
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$gx0 + $k*$p}]
            via1 $gx $pt
            tap "$r g:$gate" $gx
        }
    } else {
        rect metal1 [expr {$gx0-0.16}] $pb [expr {$gx0+0.16}] [expr {$yg+0.16}]
        via1 $gx0 $yg
        tap "$r g:$gate" $gx0
    }
}

# half width of a device's diffusion, and a cursor that lays devices left to right
proc half {l nf} { return [expr {($l + 0.29)*$nf/2.0 + 0.145}] }
set cur 0
proc at {x} { global cur; set cur $x }
proc next {l nf {gap 0.71}} {
    global cur
    set h [half $l $nf]
    set c [expr {$cur + $h}]
    set cur [expr {$c + $h + $gap}]
    return $c
}

# a row of interdigitated units of nf 2: PATTERN of A and B, a dummy (nf 1) at each end on RAIL
proc unitrow {r flavor w l pattern sA sB gate rail prefix} {
    global cur
    at 1.7
    dev ${prefix}_DL $r $flavor $w $l 1 [next $l 1] [list $rail $rail] dummyL
    set i 0
    foreach u [split $pattern ""] {
        set s [expr {$u eq "A" ? $sA : $sB}]
        dev ${prefix}_$u$i $r $flavor $w $l 2 [next $l 2] $s $gate
        incr i
    }
    dev ${prefix}_DR $r $flavor $w $l 1 [next $l 1] [list $rail $rail] dummyR
}

# ---- devices ----
set nf nfet_01v8
set nl nfet_01v8_lvt
set pl pfet_01v8_lvt
# MN1 (A, drain dn) / MN2 (B, drain dp): 64/4 each, 8 units of 4/4 nf 2 each over four rows,
# rows alternating ABAB / BABA (common centroid of the four rows); sinks of the fold, L 4 for low gm.
unitrow N6 $nf 4 4 ABAB {VSS dn VSS} {VSS dp VSS} mb VSS XMN6
unitrow N5 $nf 4 4 BABA {VSS dn VSS} {VSS dp VSS} mb VSS XMN5
unitrow N4 $nf 4 4 ABAB {VSS dn VSS} {VSS dp VSS} mb VSS XMN4
unitrow N3 $nf 4 4 BABA {VSS dn VSS} {VSS dp VSS} mb VSS XMN3
# MNC1 (A: dn -> mb) / MNC2 (B: dp -> gn): 56/2 each, 4 units of 7/2 nf 2 each, interdigitated
unitrow N2 $nf 7 2 ABABABAB {dn mb dn} {dp gn dp} vbnc VSS XMNC
# N1: translinear diode MD4 (8/1, two fingers) at MB2's finger width beside it, dummies at the array's ends;
# MB4 the copy of MB2 for the mb branch; MT2/5/6/7 and MTGN the power-down ties; MSP (MSK's copy) sets
# vsp's current.
at 1.7
dev XN1_DL N1 $nl 4 1 1 [next 1 1] {VSS VSS} dummyL
dev XMD4   N1 $nl 4 1 2 [next 1 2] {sn1 vsn sn1} vsn
dev XMB2   N1 $nl 4 1 2 [next 1 2] {gn gp gn} vsn
dev XN1_DR N1 $nl 4 1 1 [next 1 1 1.5] {VSS VSS} dummyR
dev XN1_EL N1 $nl 4 1 1 [next 1 1] {VSS VSS} dummyL
dev XMB4   N1 $nl 4 1 2 [next 1 2] {mb ma mb} vsn
dev XN1_ER N1 $nl 4 1 1 [next 1 1 1.5] {VSS VSS} dummyR
dev XMT2   N1 $nf 1 0.5 1 [next 0.5 1 1.2] {VSS mb} pd
dev XMT5   N1 $nf 1 0.5 1 [next 0.5 1 1.2] {VSS vsn} pd
dev XMT6   N1 $nf 1 0.5 1 [next 0.5 1 1.2] {VSS sn1} pd
dev XMT7   N1 $nf 1 0.5 1 [next 0.5 1 1.2] {VSS vsk} pd
dev XMTGN  N1 $nf 1 0.35 1 [next 0.35 1 1.5] {VSS gn} pd
# MSK (diode, drain vsk; W=8 L=2, 2 fingers of 4 um) / MSP (sink, drain vsp; W=32 L=2, 8 fingers), a
# 4:1 mirror: one array on the common gate vsk, MSK's two fingers at its centre and MSP's four either
# side (PPPP KK PPPP, common centroid), drains vsp vsp vsk vsp vsp (each drain strip serves two
# fingers, so MSK's drain is one strip), sources VSS, a dummy at each end (M3)
dev XN1_FL N1 $nf 4 2 1 [next 2 1] {VSS VSS} dummyL
dev XMSKP  N1 $nf 4 2 10 [next 2 10] {VSS vsp VSS vsp VSS vsk VSS vsp VSS vsp VSS} vsk
dev XN1_FR N1 $nf 4 2 1 [next 2 1] {VSS VSS} dummyR
# P3: translinear diode MD2 (64/1, eight 8 um fingers) at the end of MB1's array (64/1, nf 8); MB3 the
# copy of MB1 for the ma/mb branch; MT1/3/4 and MTGP the power-down ties.
# MD2, MB1 and MB3 each sit in an n-well of its own tied to its source (sp1, gp, ma; M3), so the
# translinear partners MD2 and MB1 keep the same VSG with no body effect; each well's dummy is tied to
# the well's net. The ties sit in the VDD well, carried up from P0's.
set igap 2.2         ;# diffusion to diffusion across a well boundary: 0.3 + wellgap + 0.3 (and more)
set islands {}       ;# net x1 x2 xlink: diffusion extent and the source strip that the tap joins
proc strip0 {cx l nf} { return [expr {$cx - $nf/2.0*($l + 0.29)}] }
at 1.7
set c [next 1 1]
dev XP3_DL P3 $pl 8 1 1 $c {sp1 sp1} dummyL
set x1 [expr {$c - [half 1 1]}]
set xl [strip0 $c 1 1]
set c [next 1 8 $igap]
dev XMD2   P3 $pl 8 1 8 $c {sp1 vsp sp1 vsp sp1 vsp sp1 vsp sp1} vsp
lappend islands sp1 $x1 [expr {$c + [half 1 8]}] $xl
set c [next 1 8]
dev XMB1   P3 $pl 8 1 8 $c {gp gn gp gn gp gn gp gn gp} vsp
set x1 [expr {$c - [half 1 8]}]
set xl [strip0 $c 1 8]
set c [next 1 1 $igap]
dev XP3_DR P3 $pl 8 1 1 $c {gp gp} dummyR
lappend islands gp $x1 [expr {$c + [half 1 1]}] $xl
set c [next 1 1]
dev XP3_EL P3 $pl 8 1 1 $c {ma ma} dummyL
set x1 [expr {$c - [half 1 1]}]
set xl [strip0 $c 1 1]
dev XMB3   P3 $pl 8 1 8 [next 1 8] {ma mb ma mb ma mb ma mb ma} vsp
set c [next 1 1 $igap]
dev XP3_ER P3 $pl 8 1 1 $c {ma ma} dummyR
lappend islands ma $x1 [expr {$c + [half 1 1]}] $xl
set c [next 0.5 1 1.2]
dev XMT1   P3 $pl 1 0.5 1 $c {VDD ma} pdb
set vddx1 [expr {$c - [half 0.5 1]}]
dev XMT3   P3 $pl 1 0.5 1 [next 0.5 1 1.2] {VDD vsp} pdb
dev XMT4   P3 $pl 1 0.5 1 [next 0.5 1 1.2] {VDD sp1} pdb
dev XMTGP  P3 pfet_01v8 1 0.35 1 [next 0.35 1 1.2] {VDD gp} pdb
# MC1 (A: pa -> ma) / MC2 (B: pb -> gp): 80/2 each, 5 units of 8/2 nf 2 each, interdigitated
unitrow P2 $pl 8 2 ABABABABAB {pa ma pa} {pb gp pb} vbpc VDD XMC
# MS1 (A: drain pa) / MS2 (B: drain pb): 120/3 each, 5 units of 12/3 nf 2 each over two rows,
# ABABA / BABAB: the sources set much of the offset sigma (their gm is 1.6 gm1)
unitrow P1 $pl 12 3 ABABA {VDD pa VDD} {VDD pb VDD} vbp VDD XMS1
unitrow P0 $pl 12 3 BABAB {VDD pa VDD} {VDD pb VDD} vbp VDD XMS0
# P4: MSN (drain vsn; W=64 L=4, 8 fingers of 8 um) and MSF (drain vsk; W=16 L=4, 2 fingers, M3), the
# stacks' feeds, a 4:1 mirror: one array on vbp, MSF's two fingers at its centre and MSN's four either
# side (NNNN FF NNNN, common centroid), drains vsn vsn vsk vsn vsn (each drain strip serves two
# fingers, so MSF's drain is one strip), sources VDD, a dummy at each end; the row sits on the VDD
# ring's bottom side, so that the vsn and vsk risers stay short (their other buses are in N1)
at 1.7
dev XP4_DL P4 $pl 8 4 1 [next 4 1] {VDD VDD} dummyL
dev XMSNF  P4 $pl 8 4 10 [next 4 10] {VDD vsn VDD vsn VDD vsk VDD vsn VDD vsn VDD} vbp
dev XP4_DR P4 $pl 8 4 1 [next 4 1] {VDD VDD} dummyR

# one metal3 riser a net (x, and whether it rises to a port): drawn below, after the buses' taps
set risers {
    mb 2.5 -   dn 5.0 port   dp 7.5 port   VSS 10.0 port   pd 12.5 port   vsk 15.0 -   gp 17.5 port
    vsp 20.0 -   gn 22.5 port   vsn 25.0 -   sn1 27.5 port   vbnc 30.0 port   ma 32.5 -
    sp1 35.0 port   pdb 37.5 port   VDD 40.0 port   vbp 42.5 port   vbpc 45.0 port   pa 47.5 -
    pb 50.0 -
}

# CSP (vsp) and CMA (ma): cap_mim_m3_1 from the net to VDD, over the right end of the P rows, each top
# plate 1.34 um clear of the metal3 risers (capm.11; the last riser ends at x = 50.2) and of the other
# cap. Bottom plate (metal3) on a VDD bus of a P row by a via2 right of the top plate; top plate
# (metal4) led left to the net's riser, via3 onto it.
proc mimcap {name w l cx cy vddrow net} {
    global risers
    place $name sky130_fd_pr__cap_mim_m3_1 $cx $cy 0 w $w l $l
    set vx [expr {$cx + $w/2.0 - 0.1}]
    via2 $vx [busy $vddrow VDD]
    tap "$vddrow VDD" $vx
    foreach {n x k} $risers { if {$n eq $net} { set rx $x } }
    rect metal4 [expr {$rx-0.25}] [expr {$cy-0.25}] [expr {$cx-$w/2.0}] [expr {$cy+0.25}]
    sq metal3 $rx $cy 0.44
    sq metal4 $rx $cy 0.44
    sq via3 $rx $cy 0.32
}
# CSP 11 x 13 um (about 0.3 pF) across P2/P1, its plate over P2's VDD bus; CMA 11 x 22 um (about
# 0.5 pF) above it across P1/P0, its plate over P0's VDD bus
mimcap XCSP 11 13 58.0 [expr {[busy P2 VDD] + 4.0}] P2 vsp
mimcap XCMA 11 22 58.0 [expr {[busy P2 VDD] + 4.0 + 6.7 + 1.6 + 11.2}] P0 ma

# ---- wells and taps ----
set h [expr {$ringw/2.0}]
rect nwell 0 $nwell_y1 [expr {$rx2 + $h + 0.19}] $nwell_y2
tapring n $rx1 $nring_y1 $rx2 $nring_y2 $ringw
# P3's islands: n-well, n-tap strip along the bottom, its li joined to a source strip of the net
set p3bot [expr {[dict get $rows P3 yt] - 8}]
foreach {net x1 x2 xl} $islands {
    rect nwell [expr {$x1-0.3}] $isl_y1 [expr {$x2+0.3}] $isl_y2
    foreach {l ww} [list nsd $ringw locali $ringw nsc 0.17] {
        rect $l $x1 [expr {$isl_tap-$ww/2.0}] $x2 [expr {$isl_tap+$ww/2.0}]
    }
    rect locali [expr {$xl-0.085}] $isl_tap [expr {$xl+0.085}] [expr {$p3bot+0.3}]
}
# the VDD well carried up under the ties
rect nwell [expr {$vddx1-0.3}] $nwell_y2 [expr {$rx2 + $h + 0.19}] $isl_y2
tapring p $rx1 $pring_y1 $rx2 $pring_y2 $ringw
foreach {kind ys} $strips {
    set d [expr {$kind eq "n" ? "nsd" : "psd"}]
    set c [expr {$kind eq "n" ? "nsc" : "psc"}]
    foreach {l ww} [list $d $ringw locali $ringw $c 0.17 metal1 $ringw mcon 0.17] {
        rect $l $rx1 [expr {$ys-$ww/2.0}] $rx2 [expr {$ys+$ww/2.0}]
    }
}
# the rails' buses reach the rings' left side
dict for {r d} $rows {
    if {$r eq "P3"} { continue }    ;# above the rings: its VDD bus reaches the VDD riser
    foreach rail {VDD VSS} {
        if {[lsearch -exact [dict get $d buses] $rail] >= 0 && [dict exists $taps "$r $rail"]} {
            via1 $rx1 [busy $r $rail]
            tap "$r $rail" $rx1
        }
    }
}

# ---- risers (metal3), left to right; those of ports rise to the top edge ----

set probed {pa pb ma mb vsp vsn vsk}
set probe_labels {}
foreach {net x kind} $risers {
    set w [expr {$net in {VDD VSS} ? 0.8 : 0.4}]
    set ys {}
    dict for {key xs} $taps {
        lassign $key r k
        if {$k eq $net} { set y [busy $r $net] } elseif {$k eq "g:$net"} { set y [gatey $r $net] } else { continue }
        via2 $x $y
        tap $key $x
        lappend ys $y
    }
    if {$ys eq {}} { error "riser $net: no bus" }
    set y1 [expr {[::tcl::mathfunc::min {*}$ys] - 0.2}]
    if {$kind eq "port"} {
        set y2 [expr {$ytop - 0.2}]
        rect metal3 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2
        via2 $x [expr {$ytop - 0.6}]
        rect metal2 [expr {$x-$w/2}] [expr {$ytop - 1.0}] [expr {$x+$w/2}] $ytop
        box [um [expr {$x-$w/2}]] [um [expr {$ytop - 0.4}]] [um [expr {$x+$w/2}]] [um $ytop]
        label $net n metal2
    } else {
        set y2 [expr {[::tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$net in $probed} {
            # the probed net is labelled on its riser, 0.6 um above its highest via, clear of vias
            set y2 [expr {$y2 + 0.8}]
            lappend probe_labels $net $x [expr {$y2 - 0.25}]
        }
        rect metal3 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2
    }
}

# ---- buses (metal2, 0.4 um), each from its leftmost to its rightmost tap ----
dict for {key xs} $taps {
    lassign $key r k
    if {[string match g:* $k]} { set y [gatey $r [string range $k 2 end]] } else { set y [busy $r $k] }
    set x1 [expr {[::tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[::tcl::mathfunc::max {*}$xs] + 0.2}]
    rect metal2 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
}

foreach {net x y} $probe_labels {
    box [um [expr {$x-0.15}]] [um [expr {$y-0.15}]] [um [expr {$x+0.15}]] [um [expr {$y+0.15}]]
    label $net c metal3
}

# ---- save ----
select clear
foreach c [cellname list children $cell] { load $c; save $c }
load $cell
select top cell
puts "BBOX $cell [box values]"
save $cell
quit -noprompt
