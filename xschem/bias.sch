v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta-multiplier (constant-gm) reference with res_high_po, latched start-up, cascode-bias branches. Hand-written.} -400 -700 0 0 0.4 0.4 {}
T {Core: M1 (2 NMOS units) : M2 (K = 4) with R1 in the source of M2; PMOS lvt mirror M4 (diode, vbp) / M3. 10 uA a branch at tt, 31 uA in the cell.} -400 -640 0 0 0.2 0.2 {}
T {vbp and vbn are the gates of the diodes M4a/b and M1a/b, which are the amplifier's unit devices (PMOS lvt W=16 L=2, NMOS W=2 L=2, nf=1): 5 uA a unit at tt.} -400 -610 0 0 0.2 0.2 {}
T {Start-up: the latch MSP/MSD/MSS + NOR (MIP1, MIP2, MIN1, MIN2) holds the kick MK on until the sense MSP (2 vbp units) beats MSD; the detector MXP/MXN re-arms it by DC whenever the bias is off (vbnc and vbn low).} -400 -580 0 0 0.2 0.2 {}
T {Power-down (pd high): vbp->VDD, vbn->VSS, vbpc->VSS, vbnc->VDD are tied in pdsw; this cell lets them go there without current.} -400 -550 0 0 0.2 0.2 {}
T {PD rails of the internal nets: nr VSS (MTR); nrb VSS (through R1, no current: MSWR open); nc1 VDD (MTN); pc1 VSS (MTP); det VDD (MTD; MXP is off with vbnc=VDD); sn VSS (MSS, gate det=VDD); kg VSS (MIN2); kp VDD (MIP1, gate sn=VSS).} -400 -520 0 0 0.2 0.2 {}
T {No VDD-VSS path in PD: each tie sits below or above an open switch (MSWR, MSWN, MSWP) or an off device (M2, MSP, MIP2, MXN, MDN/MDP reach only tied nets).} -400 -490 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=pd}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=pdb}
C {opin.sym} -600 -320 0 0 {name=p5 lab=vbp}
C {opin.sym} -600 -300 0 0 {name=p6 lab=vbn}
C {opin.sym} -600 -280 0 0 {name=p7 lab=vbpc}
C {opin.sym} -600 -260 0 0 {name=p8 lab=vbnc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M4a L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {M4a: diode, one amplifier PMOS unit (lvt W=16 L=2): vbp gives 5 uA a unit; lvt so the branch stacks at 1.62 V (review R1)} 40 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M4b L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {M4b: second diode unit, a repeated instance (no m=): the branch carries 2 units = 10 uA} 1040 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 1020 30 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 1020 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M3a L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {M3a: mirror unit of M4 into the M1 branch, 1:1 with M4 so both branches carry 10 uA} 2040 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 2020 30 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 2020 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=M3b L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {M3b: second mirror unit (repeated instance)} 3040 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 3020 30 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 3020 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1a L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M1a: diode, one amplifier NMOS unit (W=2 L=2): vbn gives 5 uA a unit; the 1 of the 1:K pair} 40 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M1b L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M1b: second diode unit (repeated instance): M1 = 2 units, 10 uA} 1040 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 370 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 980 400 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1020 430 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M2 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {M2: K = 4 x M1 (W=16 vs 2 x 2), same L; in square law K = 4 gives gm1 = 1/R and a loop gain of 2/3 at the operating point} 2040 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 370 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 1980 400 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 2020 430 0 0 {name=l27 lab=nr}
C {lab_pin.sym} 2020 400 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 400 0 0 {name=R1 L=38.5 model=res_high_po_1p41 spiceprefix=X mult=1}
T {R1: about 9.1 kOhm (27 squares plus head) sets 10.4 uA a branch at tt; square law I = 2(1-1/sqrt K)^2/(beta1 R^2), L tuned in simulation; W=1.41 for matching and a small head share} 3040 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 3000 370 0 0 {name=l29 lab=nr}
C {lab_pin.sym} 3000 430 0 0 {name=l30 lab=nrb}
C {lab_pin.sym} 2980 400 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MSWR L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MSWR: series PD switch at the rail end of the R branch (review R4); ~150 Ohm at ss_cold adds under 2% to R1; VDS ~ 0 when open, so L=0.15 leaks nothing} 40 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l32 lab=nrb}
C {lab_pin.sym} -20 800 0 0 {name=l33 lab=pdb}
C {lab_pin.sym} 20 830 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MTR L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MTR: PD tie of nr to VSS (R1 then carries no current); minimum W, L=0.35 so it steals no current from R1 when off} 1040 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 770 0 0 {name=l36 lab=nr}
C {lab_pin.sym} 980 800 0 0 {name=l37 lab=pd}
C {lab_pin.sym} 1020 830 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=MPN L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MPN: one vbp unit, 5 uA into the vbnc diode} 2040 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 770 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1980 800 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 2020 830 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 2020 800 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MDN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MDN: vbnc diode, W/L 0.21 (1/19 of the cascode unit W=2 L=0.5): VGS = VGS(cascode) + 0.29 V at tt, so the sink unit below a cascode sits at VDS 0.29 V, 74 mV or more above its vdsat at the five corners} 3040 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 770 0 0 {name=l44 lab=vbnc}
C {lab_pin.sym} 2980 800 0 0 {name=l45 lab=vbnc}
C {lab_pin.sym} 3020 830 0 0 {name=l46 lab=nc1}
C {lab_pin.sym} 3020 800 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSWN L=0.35 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MSWN: series PD switch at the rail end of the vbnc branch (review R4), so the vbnc->VDD tie drives no current; L=0.35 as it holds VDD when open (L=0.15 leaks at ff_hot)} 40 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l48 lab=nc1}
C {lab_pin.sym} -20 1200 0 0 {name=l49 lab=pdb}
C {lab_pin.sym} 20 1230 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MTN L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MTN: PD tie of nc1 to VDD (MDN alone would leave it at VDD - Vt); minimum W, L=0.35 for leakage} 1040 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 1170 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l53 lab=pdb}
C {lab_pin.sym} 1020 1230 0 0 {name=l54 lab=nc1}
C {lab_pin.sym} 1020 1200 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MNP L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNP: one vbn unit, 5 uA out of the vbpc diode} 2040 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1170 0 0 {name=l56 lab=vbpc}
C {lab_pin.sym} 1980 1200 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 2020 1230 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1200 0 0 {name=MDP L=0.6 W=0.55 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MDP: vbpc diode, W/L 0.7 (1/11 of the cascode unit W=4 L=0.5): the source unit below a cascode sits at VSD 0.36 V at tt, 57 mV or more above its vdsat at the five corners} 3040 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 1170 0 0 {name=l60 lab=pc1}
C {lab_pin.sym} 2980 1200 0 0 {name=l61 lab=vbpc}
C {lab_pin.sym} 3020 1230 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 3020 1200 0 0 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MSWP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MSWP: series PD switch at the rail end of the vbpc branch (review R4); W=4 keeps its drop near 13 mV at ss_cold; L=0.35 (L=0.15 leaked 95 nA at ff_hot)} 40 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1570 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l65 lab=pd}
C {lab_pin.sym} 20 1630 0 0 {name=l66 lab=pc1}
C {lab_pin.sym} 20 1600 0 0 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MTP L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MTP: PD tie of pc1 to VSS (MDP alone would leave it at its threshold); minimum W, L=0.35 for leakage} 1040 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 1570 0 0 {name=l68 lab=pc1}
C {lab_pin.sym} 980 1600 0 0 {name=l69 lab=pd}
C {lab_pin.sym} 1020 1630 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1020 1600 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MXP L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MXP: zero-state detector pull-up, standard PMOS with gate vbnc: on while the bias is off (vbnc low), nearly off once vbnc is up (VSG 0.5-1.0 V over the corners, at or below the standard threshold: 5 nA or less); W/L 1/48 so MXN wins easily; one device: a stack of long devices gave tens of volts on its tiny inner nodes in the models' transient} 2040 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1570 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1980 1600 0 0 {name=l73 lab=vbnc}
C {lab_pin.sym} 2020 1630 0 0 {name=l74 lab=det}
C {lab_pin.sym} 2020 1600 0 0 {name=l75 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=MXN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MXN: detector pull-down on vbn, far stronger than MXP once vbn is up: det (MSS gate, ~0.1 pF) falls within ~100 ns, so MSS stops loading the sense (L=4 left ~4 uA in MSP/MSS for 0.5 us)} 1040 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 1970 0 0 {name=l84 lab=det}
C {lab_pin.sym} 980 2000 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 1020 2030 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1020 2000 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2000 0 0 {name=MSP L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MSP: latch sense, 2 vbp units (10 uA at tt): flips the latch when its current beats MSD (about 3 uA), so the kick ends near the final vbp (105-130% of the final VSG over the corners)} 2040 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1970 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1980 2000 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 2020 2030 0 0 {name=l90 lab=sn}
C {lab_pin.sym} 2020 2000 0 0 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2000 0 0 {name=MSD L=20 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MSD: latch hold (gate kg): about 3 uA at every corner sets the release threshold; W=0.55 because W=0.42 at L over 8 is a broken model bin at ss (negative pclm)} 3040 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 1970 0 0 {name=l92 lab=sn}
C {lab_pin.sym} 2980 2000 0 0 {name=l93 lab=kg}
C {lab_pin.sym} 3020 2030 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 3020 2000 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MSS L=20 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MSS: latch set by the detector (gate det): re-arms the kick in DC whenever vbn is low (no stuck zero state); weak like MSD so it does not hold the kick past the release} 40 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2370 0 0 {name=l96 lab=sn}
C {lab_pin.sym} -20 2400 0 0 {name=l97 lab=det}
C {lab_pin.sym} 20 2430 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MIP1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MIP1: NOR(sn, pd) pull-up, upper device (gate sn) so kp is tied to VDD in PD} 1040 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 2370 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 980 2400 0 0 {name=l101 lab=sn}
C {lab_pin.sym} 1020 2430 0 0 {name=l102 lab=kp}
C {lab_pin.sym} 1020 2400 0 0 {name=l103 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MIP2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MIP2: NOR pull-up, lower device (gate pd): the kick cannot turn on in PD; charges kg (MK + MSD gates, ~0.1 pF) in ~10 ns} 2040 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 2370 0 0 {name=l104 lab=kp}
C {lab_pin.sym} 1980 2400 0 0 {name=l105 lab=pd}
C {lab_pin.sym} 2020 2430 0 0 {name=l106 lab=kg}
C {lab_pin.sym} 2020 2400 0 0 {name=l107 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2400 0 0 {name=MIN1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MIN1: NOR pull-down (gate sn): ends the kick within a few ns of the latch flip} 3040 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 2370 0 0 {name=l108 lab=kg}
C {lab_pin.sym} 2980 2400 0 0 {name=l109 lab=sn}
C {lab_pin.sym} 3020 2430 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 3020 2400 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MIN2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MIN2: NOR pull-down (gate pd): holds kg at VSS in PD, so the kick never fights the vbp->VDD tie} 40 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2770 0 0 {name=l112 lab=kg}
C {lab_pin.sym} -20 2800 0 0 {name=l113 lab=pd}
C {lab_pin.sym} 20 2830 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 20 2800 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2800 0 0 {name=MK L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MK: the kick, sinks 45-65 uA from vbp at its peak (4-6x the branch current): slews vbp (about 1.5 pF with the amplifier's units) in tens of ns; off (VGS=0) after start-up} 1040 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 2770 0 0 {name=l116 lab=vbp}
C {lab_pin.sym} 980 2800 0 0 {name=l117 lab=kg}
C {lab_pin.sym} 1020 2830 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1020 2800 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2800 0 0 {name=MTD L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MTD: PD tie of det to VDD (MXP is off in PD, its gate vbnc at VDD): det is high at each wake, so the latch starts with the kick on; MXN is off in PD (vbn=VSS); minimum size, L=0.35 for leakage} 2040 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 2770 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 1980 2800 0 0 {name=l121 lab=pdb}
C {lab_pin.sym} 2020 2830 0 0 {name=l122 lab=det}
C {lab_pin.sym} 2020 2800 0 0 {name=l123 lab=VDD}
