* Sciburst bench offset: input offset of the unity-gain buffer at 0.5 V, rated load
* Hand-written; set-up, figures and guards: doc/benches.md, offset.

.include netlist/sciburst.spice

* supply: the amplifier's own current is this source's alone
Vsup vdd 0 {vdd}
* rated load: 10 kOhm to a separate VDD/2 source, 5 pF to ground
Vmid mid 0 {vdd/2}
RL out mid 10k
CL out 0 5p
* INP at 0.5 V through 1 kOhm; unity-gain feedback through 1 kOhm
Vinp inps 0 0.5
Rinp inps inp 1k
Rinn out inn 1k
* PD low through 1 kOhm
Vpd pds 0 0
Rpd pds pd 1k

xdut vdd 0 inp inn out pd sciburst

.control
set num_threads=1
save v(vdd) v(out) v(inp) v(xdut.vbp)
tran 1n 10u 0 50n
let vos = v(out) - v(inp)
let vbpm = v(vdd) - v(xdut.vbp)
meas tran m_vos integ vos from=8u to=10u
meas tran m_vbpm_min min vbpm from=8u to=10u
let os_vbp_margin_v = m_vbpm_min
print os_vbp_margin_v
if os_vbp_margin_v ge 0.3
  let vos_mv = m_vos/2e-6*1000
  print vos_mv
else
  echo "offset: the bias has not started (VDD - vbp under 0.3 V): no vos_mv"
end
.endc

.end
