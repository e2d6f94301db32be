* Sciburst: class-AB rail-to-rail-output op-amp with power-down, SKY130 (hand-written top).
* Pins: VDD VSS INP INN OUT PD. PD is active high (1.8 V logic); the bias is internal.
* The leaves are xschem schematics netlisted to build/netlist/CELL.spice (make netlist).
* No wire loads: the cell is drawn (layout/), and every bench simulates its extraction.
* The early power-down phase is pde/pdeb at this level (ngspice names are case-blind: pd would be the pin PD).
.subckt sciburst VDD VSS INP INN OUT PD
xbias  VDD VSS pde pdeb vbp vbn vbpc vbnc bias
xin    VDD VSS INP INN vbp tail dp dn inpair
xsum   VDD VSS vbp vbpc vbnc dp dn gp gn pde pdeb sp1 sn1 summing
xout   VDD VSS gp gn OUT pdl pdlb pde sp1 sn1 output
xpdsw  VDD VSS PD pde pdeb pdl pdlb vbp vbn vbpc vbnc tail pdsw
.ends sciburst
