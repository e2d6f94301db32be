* Sciburst bench swing: output swing of the inverting gain of -1, rated load, slow input ramp
* Hand-written; set-up, figures and guards: doc/benches.md, swing.

.include netlist/sciburst.spice

* supply: the amplifier's own current is this source's alone
Vsup vdd 0 {vdd}
* rated load: 10 kOhm to a separate VDD/2 source, 5 pF to ground
Vmid mid 0 {vdd/2}
RL out mid 10k
CL out 0 5p
* INP at 0.5 V through 1 kOhm
Vinp inps 0 0.5
Rinp inps inp 1k
* PD low through 1 kOhm
Vpd pds 0 0
Rpd pds pd 1k
* input ramp through its 1 kOhm source impedance, then the gain-setting resistors
Vx xs 0 PWL(0 0.5 20u 0.5 155u 1.15 165u 0.5 195u 0.5 465u {1 - vdd - 0.15})
Rxs xs x 1k
Rin x inn 100k
Rf out inn 100k

xdut vdd 0 inp inn out pd sciburst

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) v(inp) v(out) v(vdd)
shell rm -f swing.txt
tran 1n 465u 0 50n
wrdata swing.txt v(x) v(inp) v(out) v(vdd)
echo "swing: wrote swing.txt for benches/swing_post.py"
.endc

.end
