# Sciburst design notes: failures met, their causes and fixes

Each entry names the run that showed it. "Scratch bias" means the signal path simulated in plain
ngspice with a bench-local stand-in for the bias cell (ideal 5 uA references into unit diodes) before
the bias cell existed; those figures are not sign-off figures.

1. **The power-down pin and the early phase were one net.** The plan names the pin `PD` and the early
   phase `pd`; ngspice folds case, so in the top netlist they are the same node and the PD buffer's
   input was shorted to its output. Seen in the first operating point of the top (scratch bias, tt).
   Fix: the early phase is `pde`/`pdeb` in the top netlist; the leaves keep their own port names.
2. **First cut gave 60 dB of loop gain** (buffer at 0.5 V, tt, scratch bias). Cause: the PMOS source
   unit W=4 L=2 at 5 uA sat at VDS(sat) 0.28 V, and the summing stage's cascodes and sinks were in
   triode (margins -0.03 to -0.06 V). Fix: vbp unit W=8 L=1 (near weak inversion), cascodes at L=1
   then L=2, the cascode biases placed for 0.25-0.3 V across the source and sink.
3. **The P stack did not fit 1.62 V at ss_cold, and gp left no room at ff_hot** (op at the five
   corners, scratch bias). With both stack diodes at the loop's unit density, 2 VSG was 1.53 V at
   ss_cold, pushing the stack's NMOS sink into triode; with MP at low density its VSG fell to 0.30 V at
   ff_hot, leaving 0.3 V for the PMOS source and cascode above gp, both then in triode (loop gain
   50 dB). Fix: the translinear loop is density-matched by pairs: MD1 at MP's density, MD2 at MB1's.
   The stack voltage then equals VSG(MP) + VSG(MB1); MB1 in weak inversion keeps it near 1.45 V at
   ss_cold, while MP at a higher density keeps 0.5 V above gp at ff_hot.
4. **Open-loop gain 62-66 dB at ff_hot** (ac bench, OUT at VDD/2, scratch bias). Cause: low ro at 85 C
   and 30-100 mV saturation margins in the folded cascode; the second stage gave only 16-17 dB at
   45 uA a device. Fix: cascodes at L=2 (same density), sinks widened to W/L 12, the class-AB rest
   current raised to 80 uA (MD1/MD3 at 1/16 of MP/MN). Result (same bench, scratch bias): 75.4 dB at
   ff_hot, 77.9-82.0 dB elsewhere.
