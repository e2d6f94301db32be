* Hand-written behavioural stand-ins of Sciburst's five leaves and of the drawn cell's flat extraction:
* FOR TESTS ONLY, never part of the IP. tests/test_bench_iqout.py runs the command bench iqout on them
* with plain ngspice and compares its figure with the answer that these parameters give.
* The leaves keep the top's ports. bias: vbp = VDD - vbp_drop. inpair + summing: gp = 1e4 (INP - INN),
* so the buffer holds OUT at INP. output: OUT = gp (an ideal source from VSS), and its device XMP is a
* stand-in of the kit's subcircuit holding a level-1 PMOS (gate gp, source VDD, no channel-length
* modulation) whose drain current is kp_q/2 (VDD - v(gp) - 0.5)^2, the figure the bench reads on it.
.param vbp_drop = 0.6
.param kp_q = 100u

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
Msky130_fd_pr__pfet_01v8_lvt d g s b pstand W=1u L=1u
.model pstand pmos level=1 vto=-0.5 kp={kp_q} lambda=0
.ends

.subckt bias VDD VSS pd pdb vbp vbn vbpc vbnc

Vdrop VDD vbpx {vbp_drop}
Rbp vbpx vbp 1
Rn vbn VSS 1meg
Rpc vbpc VSS 1meg
Rnc vbnc VSS 1meg
.ends

.subckt inpair VDD VSS INP INN vbp tail dp dn
Edp dp VSS INP INN 1e4
Rdn dn VSS 1meg
Rt tail VSS 1meg
.ends

.subckt summing VDD VSS vbp vbpc vbnc dp dn gp gn pd pdb sp1 sn1
Egp gp VSS dp VSS 1
Egn gn VSS dp VSS 1
.ends

.subckt output VDD VSS gp gn OUT pdl pdlb pde sp1 sn1
Eo OUT VSS gp VSS 1
XMP mpd gp VDD VDD sky130_fd_pr__pfet_01v8_lvt
Vmp mpd VSS 0
Rcp cp VSS 1meg
Rcn cn VSS 1meg
Rco co VSS 1meg
.ends

.subckt pdsw VDD VSS PD pd pdb pdl pdlb vbp vbn vbpc vbnc tail
Rpd pd VSS 1meg
Rpdb pdb VSS 1meg
Rpdl pdl VSS 1meg
Rpdlb pdlb VSS 1meg
.ends

* the drawn cell's flat extraction as the bench reads it: only its capacitors matter here
.subckt sciburst VDD VSS INP INN OUT PD
C0 gp VSS 10e-15
C1 gn VSS 10e-15
C2 xout_cp VSS 5e-15
C3 xout_cn VSS 5e-15
C5 xout_co VSS 5e-15
C4 OUT VSS 20e-15
.ends
