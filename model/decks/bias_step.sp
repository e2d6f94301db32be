* Sciburst model block run: the amplifier's output error per unit of bias excess, at two bias currents
* Hand-written. All five leaves as in the top (schematics) as a unity-gain buffer with the rated
* load, the extracted capacitance of gp, gn, cp, cn, co and OUT added (design review L2). A bench switch
* puts a resistor across the bias cell's resistor at 3 us (the bias current rises by about 10%) and
* takes it off at 6 us; after each step the bias current settles with the bias cell's own dynamics,
* and OUT's error against its final value, over the bias current's excess over its final value, is
* the error per unit of bias excess. The run ends at 9 us.
@HEADER@
@CELLS@
Vsup vdd 0 {vdd}
Vmid mid 0 {vdd/2}
RL out mid 10k
CL out 0 5p
Vinp inps 0 0.5
Rinp inps inp 1k
Rinn out inn 1k
Vpd pd 0 0
xbias  vdd 0 pde pdeb vbp vbn vbpc vbnc bias
xin    vdd 0 inp inn vbp tail dp dn inpair
xsum   vdd 0 vbp vbpc vbnc dp dn gp gn pde pdeb sp1 sn1 summing
xout   vdd 0 gp gn out pdl pdlb pde sp1 sn1 output
xpdsw  vdd 0 pd pde pdeb pdl pdlb vbp vbn vbpc vbnc tail pdsw
@PARASITICS@
* the bench switch (not part of the IP): on between 3 us and 6 us, 1 ns edges
Vsw sw 0 PWL(0 0 3u 0 3.001u 1 6u 1 6.001u 0)
Ssh xbias.nr rsh_a sw 0 swmod
Rsh rsh_a xbias.nrb @RSH@
.model swmod sw vt=0.5 vh=0.1 ron=1 roff=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
save v(out) v(xbias.nr) v(xbias.nrb) @m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 9u 0 5n
linearize
let ib = v(xbias.nr) - v(xbias.nrb)
let ia = abs(@m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[id])
wrdata bias_step.txt v(out) ib ia
echo "bias_step: wrote bias_step.txt"
.endc
.end
