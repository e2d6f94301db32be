v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdsw: PD buffer with two break-before-make phases, and the power-down ties of the inter-block nets. Hand-written.} -400 -700 0 0 0.4 0.4 {}
T {Early phase pde/pdeb drives the ties (and the bias and summing switches); late phase pdl/pdlb drives the Miller series switches of the output stage (review R6).} -400 -640 0 0 0.2 0.2 {}
T {pde = PD AND PDd = NOR(a, ad); pdl = PD OR PDd = NAND(a, ad), with a = not PD and ad = a delayed by MD1/MD2. Wake: pde falls at once, pdl after the delay. Sleep: pdl rises at once, pde after the delay.} -400 -610 0 0 0.2 0.2 {}
T {The gap is set by MD1n/MD2n and MD1p/MD2p (wake: MD1n then MD2p; sleep: MD1p then MD2n); ~9 ns at tt. To change it, scale the L of all four together (delay roughly follows L).} -400 -580 0 0 0.2 0.2 {}
T {The early phase is named pde/pdeb, as in the top: ngspice names are case-blind, so a port pd would be the pin PD.} -400 -550 0 0 0.2 0.2 {}
T {PD rails of the internal nets (PD high): a VSS, a1 VDD, ad VSS, nx VDD, n1 VDD, m1 VDD, my VSS (MA1t). Logic L=0.35 everywhere for leakage; ties W=1 L=0.35.} -400 -520 0 0 0.2 0.2 {}
T {Every internal net of the amplifier in power-down (PD high), its rail and its tie (design review R4; burst check D probes each):} -400 -1000 0 0 0.2 0.2 {}
T {top: vbp VDD (MTVBP), vbn VSS (MTVBN), vbpc VSS (MTVBPC), vbnc VDD (MTVBNC), tail VSS (MTTAIL); pde VDD, pdeb VSS, pdl VDD, pdlb VSS (this buffer's outputs)} -400 -980 0 0 0.2 0.2 {}
T {top: dp, dn VSS through summing's NMOS cascodes (gate vbnc = VDD) to mb and gn} -400 -960 0 0 0.2 0.2 {}
T {summing: gp VDD (MTGP), gn VSS (MTGN) (beside the output, so gp and gn stay short), ma VDD (MT1), mb VSS (MT2), vsp VDD (MT3), sp1 VDD (MT4), vsn VSS (MT5), sn1 VSS (MT6); pa VDD through MC1 to ma, pb VDD through MC2 to gp (gate vbpc = VSS)} -400 -940 0 0 0.2 0.2 {}
T {output: rp VDD through RZP from gp, rn VSS through RZN from gn; cp, cn are the isolated plates of the Miller caps: they float and keep their charge} -400 -920 0 0 0.2 0.2 {}
T {bias: nr VSS (MTR), nrb VSS (through R1), nc1 VDD (MTN), pc1 VSS (MTP), det VDD (MTD), sn VSS (MSS), kg VSS (MIN2), kp VDD (MIP1)} -400 -900 0 0 0.2 0.2 {}
T {pdsw: a VSS, a1 VDD, ad VSS, nx VDD, n1 VDD, m1 VDD, my VSS; inpair has no inner net} -400 -880 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=PD}
C {opin.sym} -600 -340 0 0 {name=p4 lab=pde}
C {opin.sym} -600 -320 0 0 {name=p5 lab=pdeb}
C {opin.sym} -600 -300 0 0 {name=p6 lab=pdl}
C {opin.sym} -600 -280 0 0 {name=p7 lab=pdlb}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vbp}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vbn}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=vbpc}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vbnc}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI0n L=0.35 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MI0n: PD input inverter; small gate (~8 fF) for the 1 kOhm source; L=0.35 for leakage} 40 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MI0p L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MI0p: input inverter pull-up, 2x the NMOS width for a mid-rail threshold} 1040 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 1020 30 0 0 {name=l7 lab=a}
C {lab_pin.sym} 1020 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MD1n L=6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MD1n: delay stage 1 pull-down, starved by L=6 (sets the wake gap with MD2p); keep W=0.42 with L at most 8 (broken model bin above)} 2040 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 1980 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 2020 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MD1p L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MD1p: delay stage 1 pull-up, L=2 (PMOS ~3x weaker per square) so rise and fall match; sets the sleep gap with MD2n} 3040 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 3020 30 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 3020 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MD2n L=6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MD2n: delay stage 2 pull-down (sleep gap)} 40 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=ad}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MD2p L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MD2p: delay stage 2 pull-up (wake gap)} 1040 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 370 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l22 lab=a1}
C {lab_pin.sym} 1020 430 0 0 {name=l23 lab=ad}
C {lab_pin.sym} 1020 400 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MN1pa L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MN1pa: NOR(a, ad) series pull-up, upper (gate a); 2x width for the series stack} 2040 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 370 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1980 400 0 0 {name=l26 lab=a}
C {lab_pin.sym} 2020 430 0 0 {name=l27 lab=nx}
C {lab_pin.sym} 2020 400 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MN1pb L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MN1pb: NOR series pull-up, lower (gate ad): n1 rises only when ad has fallen (sleep: ties engage late)} 3040 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 370 0 0 {name=l29 lab=nx}
C {lab_pin.sym} 2980 400 0 0 {name=l30 lab=ad}
C {lab_pin.sym} 3020 430 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 3020 400 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN1na L=0.35 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MN1na: NOR pull-down (gate a): n1 falls as soon as a rises (wake: ties release first)} 40 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l33 lab=n1}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=a}
C {lab_pin.sym} 20 830 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN1nb L=0.35 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MN1nb: NOR pull-down (gate ad)} 1040 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 770 0 0 {name=l37 lab=n1}
C {lab_pin.sym} 980 800 0 0 {name=l38 lab=ad}
C {lab_pin.sym} 1020 830 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MA1pa L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MA1pa: NAND(a, ad) pull-up (gate a): m1 rises as soon as a falls (sleep: Miller switches open first)} 2040 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 770 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1980 800 0 0 {name=l42 lab=a}
C {lab_pin.sym} 2020 830 0 0 {name=l43 lab=m1}
C {lab_pin.sym} 2020 800 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=MA1pb L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MA1pb: NAND pull-up (gate ad)} 3040 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 770 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2980 800 0 0 {name=l46 lab=ad}
C {lab_pin.sym} 3020 830 0 0 {name=l47 lab=m1}
C {lab_pin.sym} 3020 800 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MA1na L=0.35 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MA1na: NAND series pull-down, lower (gate a); 2x width for the series stack} 40 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l49 lab=my}
C {lab_pin.sym} -20 1200 0 0 {name=l50 lab=a}
C {lab_pin.sym} 20 1230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MA1nb L=0.35 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MA1nb: NAND series pull-down, upper (gate ad): m1 falls only when ad has risen (wake: Miller switches close late)} 1040 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 1170 0 0 {name=l53 lab=m1}
C {lab_pin.sym} 980 1200 0 0 {name=l54 lab=ad}
C {lab_pin.sym} 1020 1230 0 0 {name=l55 lab=my}
C {lab_pin.sym} 1020 1200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MA1t L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MA1t: PD tie of the NAND's inner node my to VSS (both stack devices are off in PD); gate n1 is high only in PD; minimum size} 2040 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1170 0 0 {name=l57 lab=my}
C {lab_pin.sym} 1980 1200 0 0 {name=l58 lab=n1}
C {lab_pin.sym} 2020 1230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MB1n L=0.35 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MB1n: pdeb driver; pdeb drives ~0.3 pF of tie and switch gates plus MB2: about 1 ns edges} 3040 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 1170 0 0 {name=l61 lab=pdeb}
C {lab_pin.sym} 2980 1200 0 0 {name=l62 lab=n1}
C {lab_pin.sym} 3020 1230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 3020 1200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MB1p L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MB1p: pdeb driver pull-up, 2x the NMOS} 40 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1570 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l66 lab=n1}
C {lab_pin.sym} 20 1630 0 0 {name=l67 lab=pdeb}
C {lab_pin.sym} 20 1600 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MB2n L=0.35 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MB2n: pde driver (~0.3 pF), fed from pdeb} 1040 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 1570 0 0 {name=l69 lab=pde}
C {lab_pin.sym} 980 1600 0 0 {name=l70 lab=pdeb}
C {lab_pin.sym} 1020 1630 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 1600 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MB2p L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MB2p: pde driver pull-up} 2040 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1980 1600 0 0 {name=l74 lab=pdeb}
C {lab_pin.sym} 2020 1630 0 0 {name=l75 lab=pde}
C {lab_pin.sym} 2020 1600 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1600 0 0 {name=MC1n L=0.35 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MC1n: pdlb driver; pdlb drives one Miller switch (~0.1 pF) plus MC2} 3040 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 1570 0 0 {name=l77 lab=pdlb}
C {lab_pin.sym} 2980 1600 0 0 {name=l78 lab=m1}
C {lab_pin.sym} 3020 1630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 3020 1600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MC1p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MC1p: pdlb driver pull-up, W=0.84: at wake it charges the Miller switches' NMOS gates on pdlb and MC2's gate, slowly enough (a few ns more) that this edge adds no spike to the wake's supply current (design notes 44); the sleep edge (MC1n) is sized apart, so the Miller switches still open first} 40 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1970 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l82 lab=m1}
C {lab_pin.sym} 20 2030 0 0 {name=l83 lab=pdlb}
C {lab_pin.sym} 20 2000 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=MC2n L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MC2n: pdl driver (~0.1 pF), fed from pdlb; W=0.42, its wake edge slowed with MC1p's for the same reason (design notes 44): the Miller switches close a few ns later, well inside the wake-up} 1040 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 1970 0 0 {name=l85 lab=pdl}
C {lab_pin.sym} 980 2000 0 0 {name=l86 lab=pdlb}
C {lab_pin.sym} 1020 2030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1020 2000 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=MC2p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MC2p: pdl driver pull-up} 2040 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1970 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1980 2000 0 0 {name=l90 lab=pdlb}
C {lab_pin.sym} 2020 2030 0 0 {name=l91 lab=pdl}
C {lab_pin.sym} 2020 2000 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2000 0 0 {name=MTVBP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MTVBP: tie vbp to VDD (all PMOS sources off); every tie W=1 L=0.35: 2 kOhm (NMOS) to 8 kOhm (PMOS) at tt, nets at the rail within tens of ns, little leakage when off} 3040 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 1970 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2980 2000 0 0 {name=l94 lab=pdeb}
C {lab_pin.sym} 3020 2030 0 0 {name=l95 lab=vbp}
C {lab_pin.sym} 3020 2000 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MTVBN L=0.35 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MTVBN: tie vbn to VSS (all NMOS sinks off)} 40 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2370 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} -20 2400 0 0 {name=l98 lab=pde}
C {lab_pin.sym} 20 2430 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=MTVBPC L=0.35 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MTVBPC: tie vbpc to VSS (PMOS cascodes fully on; their bias branch is cut in bias)} 1040 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 2370 0 0 {name=l101 lab=vbpc}
C {lab_pin.sym} 980 2400 0 0 {name=l102 lab=pde}
C {lab_pin.sym} 1020 2430 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1020 2400 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MTVBNC L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MTVBNC: tie vbnc to VDD (NMOS cascodes fully on; their bias branch is cut in bias)} 2040 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 2370 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1980 2400 0 0 {name=l106 lab=pdeb}
C {lab_pin.sym} 2020 2430 0 0 {name=l107 lab=vbnc}
C {lab_pin.sym} 2020 2400 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2400 0 0 {name=MTTAIL L=0.35 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MTTAIL: tie the pair's common source to VSS (its PMOS source is off in PD; the pair's n-well is on VDD)} 3040 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 2370 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 2980 2400 0 0 {name=l110 lab=pde}
C {lab_pin.sym} 3020 2430 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 3020 2400 0 0 {name=l112 lab=VSS}
