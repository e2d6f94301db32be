* Sciburst model block run: the output stage's DC curve, with its class-AB control, and the drive node
* Hand-written. All five leaves as in the top (schematics), the extracted capacitance of every net
* added (design review L2). Both inputs at 0.5 V. A bench source Vgn sets gn, the gate that the
* first stage's current reaches; the class-AB control sets gp from it, as in the amplifier. With OUT
* held at 0.5 V, the DC sweep of gn gives gp and the current that the stage delivers into OUT (its
* DC curve against the drive vg = (gp + gn)/2); the AC run gives the drive node's admittance as seen
* by the first stage. With gn at either end, the sweep of OUT gives the most that the stage can
* source and sink at each output voltage (its clipping). With gn where the stage sinks the rated
* load's current at OUT = 0.5 V, the sweep of OUT about 0.5 V gives its output conductance.
@HEADER@
@CELLS@
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vinp inp 0 0.5
Vinn inn 0 0.5
Vout out 0 0.5
Vgn gn 0 dc @VGN@ ac 1
xbias  vdd 0 pde pdeb vbp vbn vbpc vbnc bias
xin    vdd 0 inp inn vbp tail dp dn inpair
xsum   vdd 0 vbp vbpc vbnc dp dn gp gn pde pdeb sp1 sn1 summing
xout   vdd 0 gp gn out pdl pdlb pde sp1 sn1 output
xpdsw  vdd 0 pd pde pdeb pdl pdlb vbp vbn vbpc vbnc tail pdsw
@PARASITICS@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgn 0 @VDD@ 0.001
let vg = (v(gp) + v(gn))/2
let iout = i(vout)
wrdata output_dc.txt vg v(gp) iout
ac dec 20 1k 100meg
let vg = (v(gp) + v(gn))/2
let yr = real(-i(vgn)/vg)
let yi = imag(-i(vgn)/vg)
wrdata output_ac.txt yr yi
alter vgn dc = 0
dc vout 0 @VDD@ 0.01
let iout = i(vout)
wrdata output_source.txt iout
alter vgn dc = @VDD@
dc vout 0 @VDD@ 0.01
let iout = i(vout)
wrdata output_sink.txt iout
* the quiescent drive: the stage sinks (VDD/2 - 0.5 V)/10 kOhm at OUT = 0.5 V
setplot dc1
let iq_err = i(vout) - @IQ@
meas dc vgn_q when iq_err=0
print vgn_q
alter vgn dc = $&vgn_q
dc vout 0.4 0.6 0.005
let iout = i(vout)
wrdata output_go.txt iout
echo "output_dc: wrote output_dc.txt, output_ac.txt, output_source.txt, output_sink.txt and output_go.txt"
.endc
.end
