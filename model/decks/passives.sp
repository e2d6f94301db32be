* Sciburst model block run: the compensation network as netlisted (Miller caps and nulling resistors)
* Hand-written. The model bench fills in the sizes read from the output leaf in the netlist.
* Each device is measured alone at the corner: a resistor by its DC current at 0.1 V, a MIM cap by
* its AC current at 1 MHz (C = |I| / (2 pi f V)).
@HEADER@
Vr1 r1 0 0.1
XRZP r1 0 0 sky130_fd_pr__res_high_po_0p69 L=@RZP_L@ mult=1 m=1
Vr2 r2 0 0.1
XRZN r2 0 0 sky130_fd_pr__res_high_po_0p69 L=@RZN_L@ mult=1 m=1
Vc1 c1 0 dc 0 ac 1
XCCP c1 0 sky130_fd_pr__cap_mim_m3_1 W=@CCP_W@ L=@CCP_L@ MF=1 m=1
Vc2 c2 0 dc 0 ac 1
XCCN c2 0 sky130_fd_pr__cap_mim_m3_1 W=@CCN_W@ L=@CCN_L@ MF=1 m=1
.control
set num_threads=1
op
let rzp_ohm = 0.1/abs(i(vr1))
let rzn_ohm = 0.1/abs(i(vr2))
print rzp_ohm rzn_ohm
ac lin 1 1e6 1e6
let ccp_f = abs(i(vc1))/(2*pi*1e6)
let ccn_f = abs(i(vc2))/(2*pi*1e6)
print ccp_f ccn_f
.endc
.end
