* Hand-written behavioural stand-ins of Sciburst's five leaves and of the drawn cell's flat extraction:
* FOR TESTS ONLY, never part of the IP. tests/test_bench_iqout.py runs the command bench iqout on them
* with plain ngspice and compares its figure with the answer that these parameters give.
* The leaves keep the top's ports. bias: vbp = VDD - vbp_drop. inpair + summing: gp = 1e4 (INP - INN),
* so the buffer holds OUT at INP. output: OUT = gp (an ideal source from VSS), and the block's own
* supply current is that of Ro_q alone: v(VDD)/ro_q.
.param vbp_drop = 0.6
.param ro_q = 20k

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

.subckt summing VDD VSS vbp vbpc vbnc dp dn gp gn pd pdb
Egp gp VSS dp VSS 1
Egn gn VSS dp VSS 1
.ends

.subckt output VDD VSS gp gn OUT pdl pdlb pde
Eo OUT VSS gp VSS 1
Rq VDD VSS {ro_q}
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
