* Sciburst bench iq: quiescent supply current, unity-gain buffer at 0.5 V, unloaded, PD low
* Hand-written; set-up, figures and guards: doc/benches.md, iq.

.include netlist/sciburst.spice

* supply: the amplifier's own current is this source's alone
Vsup vdd 0 {vdd}
* INP at 0.5 V through 1 kOhm; unity-gain feedback through 1 kOhm; OUT unloaded
Vinp inps 0 0.5
Rinp inps inp 1k
Rinn out inn 1k
* PD low through 1 kOhm
Vpd pds 0 0
Rpd pds pd 1k

xdut vdd 0 inp inn out pd sciburst

.control
set num_threads=1
save v(vdd) v(out) v(xdut.vbp) vsup#branch
tran 1n 15u 0 50n
let idd = -i(vsup)
let vbpm = v(vdd) - v(xdut.vbp)
meas tran m_q integ idd from=10u to=15u
meas tran m_q1 integ idd from=10u to=12.5u
meas tran m_q2 integ idd from=12.5u to=15u
meas tran m_vbpm_min min vbpm from=10u to=15u
meas tran m_out integ v(out) from=10u to=15u
let iq_vbp_margin_v = m_vbpm_min
let iq_out_v = m_out/5e-6
let iq_avg_ua = m_q/5e-6*1e6
let iq_drift_pct = 100*(m_q2 - m_q1)/(m_q/2)
print iq_vbp_margin_v iq_out_v iq_drift_pct
if iq_vbp_margin_v ge 0.3
  let idd_ua = iq_avg_ua
  print idd_ua
else
  echo "iq: the bias has not started (VDD - vbp under 0.3 V): no idd_ua"
end
.endc

.end
