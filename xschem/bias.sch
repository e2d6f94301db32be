v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta-multiplier (constant-gm) reference with res_high_po, latched start-up, cascode-bias branches. Hand-written.} -400 -700 0 0 0.4 0.4 {}
T {Core (inner nets vbq, vnq): M1 (2 NMOS W=5 L=4) : M2 (K = 4) with R1 in the source of M2; PMOS lvt mirror M4 (diode, vbq) / M3 (W=40 L=5). 10.4 uA a branch at tt; the core drives no amplifier gate.} -400 -640 0 0 0.2 0.2 {}
T {Outputs at the amplifier's unit geometry: vbp is the gate of the diodes MPa/b (PMOS lvt W=16 L=2 nf=2), fed by the core copies MNVa/b; vbn is the gate of the diodes MNa/b (NMOS W=2 L=2), fed by the core copies MQNa/b: 5 uA a unit at tt. The large core sets the current (mismatch), the unit diodes set the voltages (tracking).} -400 -610 0 0 0.2 0.2 {}
T {Start-up: the latch MSP/MSD/MSS + NOR (MIP1, MIP2, MIN1, MIN2) holds the kick MK (on the core's vbq) on until the sense MSP (2 vbp units) beats MSD; the detector MXP/MXN re-arms it by DC whenever the bias is off (vbnc and vbn low).} -400 -580 0 0 0.2 0.2 {}
T {Power-down (pd high): vbp->VDD, vbn->VSS, vbpc->VSS, vbnc->VDD are tied in pdsw; this cell lets them go there without current.} -400 -550 0 0 0.2 0.2 {}
T {PD rails of the internal nets: vbq VDD (MTQ); vnq VSS (MTQN); nr VSS (MTR); nrb VSS (through R1, no current: MSWR open); nc1 VDD (MTN); pc1 VSS (MTP); det VDD (MTD; MXP is off with vbnc=VDD); sn VSS (MSS, gate det=VDD); kg VSS (MIN2); kp VDD (MIP1, gate sn=VSS).} -400 -520 0 0 0.2 0.2 {}
T {No VDD-VSS path in PD: each tie sits below or above an open switch (MSWR, MSWN, MSWP) or an off device (M2, M3, MNV, MQN, MSP, MIP2, MXN, MDN/MDP reach only tied nets).} -400 -490 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=pd}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=pdb}
C {opin.sym} -600 -320 0 0 {name=p5 lab=vbp}
C {opin.sym} -600 -300 0 0 {name=p6 lab=vbn}
C {opin.sym} -600 -280 0 0 {name=p7 lab=vbpc}
C {opin.sym} -600 -260 0 0 {name=p8 lab=vbnc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M4a L=5 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {M4a: core mirror diode (gate vbq), lvt W=40 L=5 nf=2 (6.25 units of area): the M3/M4 Vth mismatch is the largest term of the core current's sigma, so this pair carries the area (doc/blocks/bias.md); an inner net, so its size moves no amplifier unit; lvt so the branch stacks at 1.62 V} 40 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbq}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vbq}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M4b L=5 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {M4b: second core diode device (repeated instance, no m=): the branch carries 10.4 uA} 1040 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l6 lab=vbq}
C {lab_pin.sym} 1020 30 0 0 {name=l7 lab=vbq}
C {lab_pin.sym} 1020 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M3a L=5 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {M3a: core mirror output into the M1 branch (vnq), 1:1 with M4, same geometry} 2040 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l10 lab=vbq}
C {lab_pin.sym} 2020 30 0 0 {name=l11 lab=vnq}
C {lab_pin.sym} 2020 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=M3b L=5 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {M3b: second mirror device (repeated instance); M4a M3a M3b M4b drawn in one row, A B B A} 3040 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l14 lab=vbq}
C {lab_pin.sym} 3020 30 0 0 {name=l15 lab=vnq}
C {lab_pin.sym} 3020 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1a L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M1a: core diode (gate vnq), W=5 L=4: 5 times the old 2/2 unit's area for the NMOS part of the core's mismatch; W/L 1.25 (not 1) keeps the current's ss_cold/ff_hot ratio of the old core (L=4.5 W/L 1 made it 4% steeper); the 1 of the 1:K pair} 40 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=vnq}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=vnq}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M1b L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M1b: second core diode device (repeated instance): M1 carries 10.4 uA} 1040 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 370 0 0 {name=l21 lab=vnq}
C {lab_pin.sym} 980 400 0 0 {name=l22 lab=vnq}
C {lab_pin.sym} 1020 430 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M2 L=4 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {M2: K = 4 x M1 (W=40 vs 2 x 5), same L=4; in square law K = 4 gives gm1 = 1/R and a loop gain of 2/3 at the operating point} 2040 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 370 0 0 {name=l25 lab=vbq}
C {lab_pin.sym} 1980 400 0 0 {name=l26 lab=vnq}
C {lab_pin.sym} 2020 430 0 0 {name=l27 lab=nr}
C {lab_pin.sym} 2020 400 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 400 0 0 {name=R1 L=33 model=res_high_po_1p41 spiceprefix=X mult=1}
T {R1: about 7.9 kOhm (23 squares plus head) sets 10.4 uA a branch at tt with the W=5 L=4 core (L 38.5 -> 33); square law I = 2(1-1/sqrt K)^2/(beta1 R^2), L tuned in simulation; W=1.41 for matching and a small head share} 3040 340 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1200 0 0 {name=MDP L=0.7 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MDP: vbpc diode, W/L 0.6: sets vbpc so that the top sources MS1/MS2 keep about 110 mV above VDsat at ss_cold, while the cascodes MC1/MC2, which share VDD - ma (the P stack) with them, keep what is left at ff_hot (signoff/pending, cascode headroom)} 3040 1140 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MXP L=20 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MXP: zero-state detector pull-up, standard PMOS with gate vbnc: on while the bias is off (vbnc low), nearly off once vbnc is up (VSG 0.5-1.0 V over the corners, at or below the standard threshold: 5 nA or less); W/L 1/36 so MXN wins easily; W=0.55 because the W=0.42 L=20 bin has a negative pclm at ss, -40 C (BSIM4 check); one device: a stack of long devices gave tens of volts on its tiny inner nodes in the models' transient} 2040 1540 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2000 0 0 {name=MSP L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MSP: latch sense on the core node vbq, W=16 L=2 (W/L 8, the core diode M4a's W/L at a shorter L): flips the latch when its current beats MSD (about 3 uA). On vbq the kick ends as the core itself comes up; sensing vbp (behind vnq and the vbp diodes) held it on into a 2.4x overshoot, and W=32 on vbq released it too early (wake 0.76 and 0.81 us at ss_hot against 0.56 us, extracted)} 2040 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1970 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1980 2000 0 0 {name=l89 lab=vbq}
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
T {MK: the kick, sinks 45-65 uA from the core's vbq at its peak (4-6x the branch current): pulls the core up, whose copies then pull vbp down and vbn up; off (VGS=0) after start-up} 1040 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 2770 0 0 {name=l116 lab=vbq}
C {lab_pin.sym} 980 2800 0 0 {name=l117 lab=kg}
C {lab_pin.sym} 1020 2830 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1020 2800 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2800 0 0 {name=MTD L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MTD: PD tie of det to VDD (MXP is off in PD, its gate vbnc at VDD): det is high at each wake, so the latch starts with the kick on; MXN is off in PD (vbn=VSS); minimum size, L=0.35 for leakage} 2040 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 2770 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 1980 2800 0 0 {name=l121 lab=pdb}
C {lab_pin.sym} 2020 2830 0 0 {name=l122 lab=det}
C {lab_pin.sym} 2020 2800 0 0 {name=l123 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=MPa L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MPa: vbp output diode, one amplifier PMOS unit (lvt W=16 L=2 nf=2): every vbp copy sees the VSG of its own geometry at 5 uA} 40 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3170 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} -20 3200 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 20 3230 0 0 {name=l126 lab=vbp}
C {lab_pin.sym} 20 3200 0 0 {name=l127 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 3200 0 0 {name=MPb L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MPb: second vbp diode unit (repeated instance): 10.4 uA from MNVa/b} 1040 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 3170 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 980 3200 0 0 {name=l129 lab=vbp}
C {lab_pin.sym} 1020 3230 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 1020 3200 0 0 {name=l131 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3200 0 0 {name=MNVa L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNVa: copy of the core diode M1 (same geometry W=5 L=4, gate vnq) into the vbp diodes: 5.2 uA at tt} 2040 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 3170 0 0 {name=l132 lab=vbp}
C {lab_pin.sym} 1980 3200 0 0 {name=l133 lab=vnq}
C {lab_pin.sym} 2020 3230 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 2020 3200 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3200 0 0 {name=MNVb L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNVb: second copy (repeated instance); MNVa M1a M2 M1b MNVb in one row} 3040 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 3170 0 0 {name=l136 lab=vbp}
C {lab_pin.sym} 2980 3200 0 0 {name=l137 lab=vnq}
C {lab_pin.sym} 3020 3230 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 3020 3200 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MNa L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNa: vbn output diode, one amplifier NMOS unit (W=2 L=2): every vbn copy (MNP, the summing's MSP) sees the VGS of its own geometry at 5 uA} 40 3540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3570 0 0 {name=l140 lab=vbn}
C {lab_pin.sym} -20 3600 0 0 {name=l141 lab=vbn}
C {lab_pin.sym} 20 3630 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 20 3600 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3600 0 0 {name=MNb L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNb: second vbn diode unit (repeated instance): 10.4 uA from MQNa/b} 1040 3540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 3570 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 980 3600 0 0 {name=l145 lab=vbn}
C {lab_pin.sym} 1020 3630 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1020 3600 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3600 0 0 {name=MQNa L=5 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MQNa: copy of the core mirror M4 (same geometry, gate vbq) into the vbn diodes} 2040 3540 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 3570 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 1980 3600 0 0 {name=l149 lab=vbq}
C {lab_pin.sym} 2020 3630 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 2020 3600 0 0 {name=l151 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 3600 0 0 {name=MQNb L=5 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MQNb: second copy (repeated instance)} 3040 3540 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 3570 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 2980 3600 0 0 {name=l153 lab=vbq}
C {lab_pin.sym} 3020 3630 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 3020 3600 0 0 {name=l155 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=MTQ L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MTQ: PD tie of the core's vbq to VDD (M3, M4, MQN off); minimum W, L=0.35 for leakage} 40 3940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3970 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} -20 4000 0 0 {name=l157 lab=pdb}
C {lab_pin.sym} 20 4030 0 0 {name=l158 lab=vbq}
C {lab_pin.sym} 20 4000 0 0 {name=l159 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4000 0 0 {name=MTQN L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MTQN: PD tie of the core's vnq to VSS (M1, M2, MNV off); minimum W, L=0.35 for leakage} 1040 3940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 3970 0 0 {name=l160 lab=vnq}
C {lab_pin.sym} 980 4000 0 0 {name=l161 lab=pd}
C {lab_pin.sym} 1020 4030 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1020 4000 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4400 0 0 {name=MK2 L=3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MK2: the kick's second device, on vbp, gate kg like MK: pulls the amplifier's vbp down with the core, so vbp does not wait for the core copies MNVa/b alone to slew its gate load; L=3 so that it sinks about the vbp diodes' own current and vbp does not overshoot its final VSG before the release, which would run every vbp source over its current and peak the wake's supply current (design notes 44); off after start-up, its drain on vbp held at VDD in PD with kg low} 1040 4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 4370 0 0 {name=l164 lab=vbp}
C {lab_pin.sym} 980 4400 0 0 {name=l165 lab=kg}
C {lab_pin.sym} 1020 4430 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 1020 4400 0 0 {name=l167 lab=VSS}
