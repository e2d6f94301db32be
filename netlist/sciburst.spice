* Sciburst: class-AB rail-to-rail-output op-amp with power-down, SKY130 (hand-written top).
* Pins: VDD VSS INP INN OUT PD. PD is active high (1.8 V logic); the bias is internal.
* The leaves are xschem schematics netlisted to build/netlist/CELL.spice (make netlist).
* Estimated wire loads (1 fF per 5 um of expected route, at least 2 fF) sit here, never in a leaf,
* so that LVS never sees them; they go once the layout is extracted.
* The early power-down phase is pde/pdeb at this level (ngspice names are case-blind: pd would be the pin PD).
.subckt sciburst VDD VSS INP INN OUT PD
xbias  VDD VSS pde pdeb vbp vbn vbpc vbnc bias
xin    VDD VSS INP INN vbp tail dp dn inpair
xsum   VDD VSS vbp vbn vbpc vbnc dp dn gp gn pde pdeb summing
xout   VDD VSS gp gn OUT pdl pdlb output
xpdsw  VDD VSS PD pde pdeb pdl pdlb vbp vbn vbpc vbnc tail gp gn pdsw
* wire loads: route estimates of the planned floor (bias left, pair and summing centre, output right)
cw_vbp  vbp  VSS 40f
cw_vbn  vbn  VSS 30f
cw_vbpc vbpc VSS 20f
cw_vbnc vbnc VSS 20f
cw_pde  pde  VSS 40f
cw_pdeb pdeb VSS 40f
cw_pdl  pdl  VSS 20f
cw_pdlb pdlb VSS 20f
cw_tail tail VSS 4f
cw_dp   dp   VSS 10f
cw_dn   dn   VSS 10f
cw_gp   gp   VSS 20f
cw_gn   gn   VSS 20f
.ends sciburst
