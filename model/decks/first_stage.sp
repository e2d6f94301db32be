* Sciburst model block run: the first stage and its bias through a wake-up, then its DC transfer
* Hand-written. The bias, power-down, input-pair and summing leaves as in the top (schematics), the
* output stage's gates gp and gn held by bench sources at their quiescent voltages, the extracted
* capacitance of every net added (design review L2).
* The sum of the currents into those sources is the first stage's output current. A bench resistor
* Rsh across the bias cell's resistor sets the second bias current of the two runs (Rsh = 1 TOhm
* leaves it nominal). PD is high 0-5 us and falls at 5 us (1 ns edge through 1 kOhm); the run ends
* at 8 us. The same wake-up with INN 0.2 V above and then below INP gives the stage's largest
* output current each way as the bias comes up (to 8 us). Then a DC sweep (the PD source's DC value is 0: PD low) of INP about INN at 0.5 V gives the stage's transfer.
@HEADER@
@CELLS@
.param rsh=@RSH@
Vsup vdd 0 {vdd}
Vpds pds 0 dc 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
Rpd pds pd 1k
Vinp inp 0 0.5
Vinn inn 0 {vinn}
.param vinn=0.5
* gear integration: the currents into the holding sources ring under the trapezoidal rule
.options method=gear
Vgp gp 0 @VGP@
Vgn gn 0 @VGN@
xbias  vdd 0 pde pdeb vbp vbn vbpc vbnc bias
xin    vdd 0 inp inn vbp tail dp dn inpair
xsum   vdd 0 vbp vbpc vbnc dp dn gp gn pde pdeb sp1 sn1 summing
* the output leaf's translinear diodes MD1 and MD3, copied from its netlist by the model bench: the
* stacks in summing end on them (sp1, sn1); the rest of the output leaf is not here, its gates held
@DIODES@
xpdsw  vdd 0 pd pde pdeb pdl pdlb vbp vbn vbpc vbnc tail pdsw
Rsh xbias.nr xbias.nrb {rsh}
@PARASITICS@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save @m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] v(xbias.nr) v(xbias.nrb) i(vgp) i(vgn) v(pdl) v(pde) v(xsum.vsp) v(xsum.vsn)
tran 1n 8u 0 2n
let ib = v(xbias.nr) - v(xbias.nrb)
* the amplifier's own bias: the current of the vbp diodes (MPa, MPb), which every PMOS unit copies
let ia = abs(@m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[id])
let i1 = i(vgp) + i(vgn)
wrdata first_stage_tran.txt ib i1 v(pdl) v(pde) v(xsum.vsp) v(xsum.vsn) ia
* the stage's current at full input, each way, through the same wake-up (INN 0.2 V above or below INP)
alterparam vinn=0.7
reset
tran 1n 8u 0 2n
let i1 = i(vgp) + i(vgn)
wrdata first_stage_pos.txt i1
alterparam vinn=0.3
reset
tran 1n 8u 0 2n
let i1 = i(vgp) + i(vgn)
wrdata first_stage_neg.txt i1
alterparam vinn=0.5
reset
save all
dc vinp 0.2 0.8 0.0005
let i1 = i(vgp) + i(vgn)
wrdata first_stage_dc.txt i1
echo "first_stage: wrote first_stage_tran.txt, _pos.txt, _neg.txt and _dc.txt"
.endc
.end
