* Sciburst bench offset: input offset of the unity-gain buffer at 0.5 V, rated load
* Hand-written. Prints vos_mv (the row offset_stretch: tt, 30 mismatch samples, sigma; signoff sets
* the seed, one sample a run) and the guard quantity os_vbp_margin_v.
* Unity-gain buffer (OUT to INN through 1 kOhm), INP at 0.5 V through 1 kOhm, rated load, PD low.
* vos = v(OUT) - v(INP pin), averaged over 8-10 us after 8 us of settling from the .op (bias
* start-up included), as the integral over the window divided by its length (ngspice's meas avg
* misplaces its window by a sample); mV. It holds the mismatch offset, the systematic offset and
* the finite gain's error (OUT - INP = -(OUT - ref)/A0 for a reference ref).
* vos_mv is printed only if the bias has started: VDD - v(xdut.vbp) >= 0.3 V over the window (R5).
* The meas cannot fail: fixed times inside the run. tmax 50 ns.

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
