* Sciburst bench swing: output swing of the inverting gain of -1, rated load, slow input ramp
* Hand-written. Run by the configuration at VDD = 1.62 V (the rows' `at`). This deck writes the
* record swing.txt (time, v(x), v(inp), v(out), v(vdd)) into its run folder; the post script
* benches/swing_post.py searches it and prints low_mv and high_mv (see that script).
* Set-up: INP at 0.5 V through 1 kOhm; the ramp source drives node x through its 1 kOhm source
* impedance; Rin = 100 kOhm from x to INN, Rf = 100 kOhm from OUT to INN; rated load.
* The ideal output is taken from x, past the source impedance (design review R7):
*   ideal = v(INP) - (Rf/Rin) * (v(x) - v(INP)) = 2*v(INP) - v(x) for Rf = Rin.
* The ramp starts at the centre (x = 0.5 V, ideal 0.5 V) and runs outward to each side in turn, so
* each side is met coming from inside, never while recovering from a clipped state:
*   0-20 us hold at the centre; 20-155 us down to ideal = -0.15 V (x = 1.15 V), 4.8 mV/us;
*   155-165 us back to the centre; 165-195 us hold (recovery); 195-465 us up to
*   ideal = VDD + 0.15 V (x = 0.85 V - VDD), 4.7 mV/us at 1.62 V.
* At 4.8 mV/us the closed loop's lag (noise gain 2 over a 12 MHz GB: 27 ns) is 0.13 mV, against the
* 1 mV error allowed where the search starts (100 mV from 0.5 V). tmax 50 ns: at least 9300 points.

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
