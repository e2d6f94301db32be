* Sciburst bench iqout: the output pair's quiescent current, read on MP itself (design review M3, D3)
* Hand-written deck template, filled and run by benches/iqout.py (the command bench iqout); set-up and
* figures: doc/benches.md, iqout. MP has no sense element in the drawn cell, so the five leaves run as
* in the top (their schematics) with the extraction's capacitance of every net added, and MP's drain
* current is read on the device itself (the output leaf also holds the P stack's diode MD1, so the
* leaf's supply current is not MP's alone).
* Unity-gain buffer, INP at 0.5 V through 1 kOhm, OUT to INN through 1 kOhm, 5 pF on OUT and no
* resistive load: OUT carries no DC current, so MP's current is MN's, the pair's quiescent current.
* PD low through 1 kOhm.
@HEADER@
@CELLS@
Vsup vdd 0 {vdd}
Vinp inps 0 0.5
Rinp inps inp 1k
Rinn out inn 1k
CL out 0 5p
Vpd pds 0 0
Rpd pds pd 1k
xbias  vdd 0 pde pdeb vbp vbn vbpc vbnc bias
xin    vdd 0 inp inn vbp tail dp dn inpair
xsum   vdd 0 vbp vbpc vbnc dp dn gp gn pde pdeb sp1 sn1 summing
xout   vdd 0 gp gn out pdl pdlb pde sp1 sn1 output
xpdsw  vdd 0 pd pde pdeb pdl pdlb vbp vbn vbpc vbnc tail pdsw
@PARASITICS@
.control
set num_threads=1
save v(vdd) v(out) v(vbp) @m.xout.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 10u 0 50n
* 8 us to settle from the .op (the bias's start-up included), then the average over 8-10 us as the
* integral over the window divided by its length; the meas read at fixed times and cannot fail
let iq_o = abs(@m.xout.xmp.msky130_fd_pr__pfet_01v8_lvt[id])
let vbpm = v(vdd) - v(vbp)
meas tran m_q integ iq_o from=8u to=10u
meas tran m_q1 integ iq_o from=8u to=9u
meas tran m_q2 integ iq_o from=9u to=10u
meas tran m_vbpm_min min vbpm from=8u to=10u
meas tran m_out integ v(out) from=8u to=10u
let iqo_vbp_margin_v = m_vbpm_min
let iqo_out_v = m_out/2e-6
let iqo_drift_pct = 100*(m_q2 - m_q1)/(m_q/2)
print iqo_vbp_margin_v iqo_out_v iqo_drift_pct
* guards: the bias has started (VDD - vbp >= 0.3 V) and the buffer holds OUT within 20 mV of 0.5 V
if (iqo_vbp_margin_v ge 0.3) and (abs(iqo_out_v - 0.5) le 0.02)
  let iq_out_ua = m_q/2e-6*1e6
  print iq_out_ua
else
  echo "iqout: the bias has not started or OUT is not at 0.5 V: no iq_out_ua"
end
.endc
.end
