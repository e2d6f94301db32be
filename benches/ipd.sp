* Sciburst bench ipd: power-down supply current, rated load, 100 us with PD high
* Hand-written; set-up, figures and guards: doc/benches.md, ipd.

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
