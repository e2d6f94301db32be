Sciburst: cases from the second review of the plan
===================================================

The second review read the plan and the specification; nothing was simulated for it. Each case below
was run here on the shortest bench that shows it, and is kept only where it held for the plan.

Case 1: no input headroom with the inputs at ground at the fast hot corner
---------------------------------------------------------------------------
Held. With the plan's pair (n-well on the common source) and both inputs at 0 V, the pair's VSG at
ff_hot is about 0.35 V while the fold nodes sit near 0.25 V, leaving the pair about 0.1 V: the ac bench
read 62 dB and 7.7 MHz at ff_hot (schematic, with a bench-local stand-in for the bias cell, before the
first sign-off run), against 76 dB at 0.5 V. No row of the specification goes there, since every row
holds the inputs at 0.5 V.

Fix: the pair's n-well is on VDD. The body effect lifts the pair's VSG by about 0.15 V, which the
pair's source (the tail) needs anyway, so the pair stays saturated at 0 V. The same scratch bench then read
76.0 dB and 14.2 MHz at ff_hot with the inputs at 0 V; in the clean-clone CI run at commit ec1bc62 the
rows read 75.8 dB and 19.9 MHz at ff_hot, and 74.8 dB and 9.59 MHz at their worst corner (ss_cold). The case stays as two rows of the project's own
configuration, dc_gain_cm0 and ugf_cm0: the ac bench with vcm = 0, at every corner.

Case 2: the P-side held plate lifted above VDD in power-down
-------------------------------------------------------------
Did not hold as stated for this design, but its concern (the held charge is lost) did, on the other
side. The case assumed gp at VDD - 0.35 V at ff_hot; the output PMOS here runs at a higher density, so
gp sits near VDD - 0.55 V, and with OUT pulled to VDD/2 in power-down the P-side plate rose to about
1.84 V, below VDD (1.98 V). Its switch is a transmission gate whose PMOS half is a standard-threshold
device, gated at VDD in power-down: it stays off even a little above VDD. The wake bench at ff_hot
(schematic, scratch bias, before the first sign-off run) read hold_err_mv 8 mV on the P side and 47 mV
on the N side; after the P-side switch grew to W=80 (design notes, entry 14) it read 34 mV and 51 mV
(signoff sim, the design of the commit that carries entry 14), and 76 mV at ss_cold. A longer N-side switch made the N-side figure worse (76 mV), which points to the switch's channel charge injected at
turn-off, not leakage over the 100 us.

Kept as a figure: wake prints hold_err_mv at every corner; the wake row itself (0.29 us at ff_hot,
0.29 us at worst, CI run at ec1bc62) is what the held charge serves. The suggested transmission gate on OUT was not built.
