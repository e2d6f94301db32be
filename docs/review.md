# Sciburst review table

The plan's design review (Sciburst design review of the plan, findings R1-R12) and what covers each
finding in the project now. "Covered" names the bench, test or run; where the part that covers it is
not built yet, the row says so and the part stands in `signoff/pending`.

| id | finding (short) | covered by now |
|---|---|---|
| R1 | standard PMOS can't stack at 1.62 V | lvt PMOS for pair, loops, MP and bias PMOS (xschem/src/*.devices); every row runs at ss_cold in `signoff run` and is met there; the density-matched P loop (design notes, entry 3) keeps the stack at about 1.45 V there. The crossing runs (ss_cold and ff_hot at 1.62 V, passives at the opposite corner) are not made yet (pending) |
| R2 | nulling resistor per side | RZP, RZN in the output cell, one per side; phase_margin row at every corner (loop bench). The sizing tool's Rz equation has a known-answer test (tests/test_sizing_equations.py) |
| R3 | Miller switches dead at mid-rail | one switch per cap on the gate side, none on OUT: P side a transmission gate (NMOS lvt + standard PMOS, because gp runs 0.85-1.4 V over corners), N side a standard NMOS; loop and ac at every corner; swing transient; wake. The plan's Ron target (under 10% of Rz) is met where measured: P side 444 ohm at tt, 248 at ff_hot, 357 at ff_cold against Rz 4.2 kOhm; N side 223-435 ohm against 8.5 kOhm (operating point in the loop bench, schematic; design notes, entry 14). Not run at the ss corners, where gp is lowest and the NMOS half carries it |
| R4 | ties fight the bias, a net missed | series PD switches in bias; ties of ma and mb in summing; ipd row; burst check D probes every net; tests/test_probe_list.py compares the flattened netlist with the probe list |
| R5 | start-up and .op proofs can pass falsely | startup bench prints the run's length unless the start-up branch ends under 1% and the final current matches a run started by .ic; ac and loop print no figure unless the bias started and the supply current is within 2x; reltol=1e-4 in [spice]; the planted fault tests/faults/startup_left_on.patch |
| R6 | wake release order spends the held charge | pdsw's early phase (pde) releases the ties before the late phase (pdl) closes the Miller switches; wake prints hold_err_mv; burst's second wake (check E) |
| R7 | swing bench fails any amplifier | swing ideal from the input resistor's outer node, search outward from 0.5 +- 0.1 V; tests/test_bench_*.py on an ideal amplifier |
| R8 | ac servo holds OUT at 0.5 V | integrator servo referenced to VDD/2, out_dc_v printed; gain read at the pins; a test on a known two-pole stand-in |
| R9 | summing stage short of vbn and current | vbn enters summing (P-stack sink); top sources 25 uA = 1.25 I_tail, so the sink that carries I_top in a full slew still takes the whole tail (design notes, entry 11); burst steps (checks B, C) and wake at every corner |
| R10 | bias start slower than budgeted | startup row at every corner (1 us); wake row |
| R11 | CI time and step size | transients capped with tmax 20-50 ns; iq averaged over 5 us; CI prints its own time |
| R12 | offset budget tight | pair 40 um2 a device; offset_stretch row (30 seeds at tt) |
