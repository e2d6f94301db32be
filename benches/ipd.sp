* Sciburst bench ipd: power-down supply current, rated load, 100 us with PD high
* Hand-written. Prints idd_ua (the row ipd, at ff_hot) and ipd_out_v (OUT at the end, which a
* high-impedance output leaves at the load's VDD/2).
* Unity-gain buffer (OUT to INN through 1 kOhm), INP at 0.5 V through 1 kOhm, rated load. PD through
* 1 kOhm with 1 ns edges: low for 5 us (running, so power-down is entered from the running state),
* high from 5 us to the end at 105 us: 100 us in power-down. idd_ua is the average current of the
* amplifier's own VDD source over the last 10 us (95-105 us), the integral over the window divided
* by its length (ngspice's meas avg misplaces its window by a sample). The meas cannot fail: fixed
* times inside the run. tmax 50 ns.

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
* PD through 1 kOhm: rises at 5 us (1 ns edge), high to the end
Vpd pds 0 PWL(0 0 5u 0 5.001u {vdd})
Rpd pds pd 1k

xdut vdd 0 inp inn out pd sciburst

.control
set num_threads=1
save v(out) vsup#branch
tran 1n 105u 0 50n
let idd = -i(vsup)
meas tran m_q integ idd from=95u to=105u
meas tran m_out find v(out) at=105u
let idd_ua = m_q/10e-6*1e6
let ipd_out_v = m_out
print idd_ua ipd_out_v
.endc

.end
