* Sciburst model reference: the whole amplifier's wake-up, on the netlist that signoff gives (the extraction)
* Hand-written; the set-up of the bench wake (benches/wake.sp): unity-gain buffer, rated load,
* INP at 0.5 V through 1 kOhm, PD high 10-110 us and falling at 110 us (1 ns edge through 1 kOhm).
* The record from 109.9 us on holds OUT and the Miller caps' plates, the isolated ones (cp, cn) and their
* bottom plates (co): the held charge at release.
@HEADER@
@CELLS@
Vsup vdd 0 {vdd}
Vmid mid 0 {vdd/2}
RL out mid 10k
CL out 0 5p
Vinp inps 0 0.5
Rinp inps inp 1k
Rinn out inn 1k
Vpd pds 0 PWL(0 0 10u 0 10.001u {vdd} 110u {vdd} 110.001u 0)
Rpd pds pd 1k
xdut vdd 0 inp inn out pd sciburst
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(@CP@) v(@CN@) v(@CO@)
tran 1n 113u 0 5n
linearize
let t_us = (time - 110.0005e-6)*1e6
wrdata amp_wake.txt t_us v(out) v(@CP@) v(@CN@) v(@CO@)
echo "amp_wake: wrote amp_wake.txt"
.endc
.end
