# Offset sigma on the extraction (stretch row offset_stretch)

Row: offset_stretch, sigma of offset.vos_mv over 30 mismatch samples at tt, at most 3 mV (a stretch
row: printed, gates nothing). On the schematic it was 2.88 mV; `signoff run signoff/sciburst.toml`
on the extraction at 26937fd gave 3.12 mV, so the extraction took it under its limit.

Cause, from the operating point at tt (schematic, 26937fd): the top sources MS1/MS2 carry 27 uA at a
gm of 270 uS; the pair carries 11.5 uA a side at 166 uS (weak inversion); the sinks MN1/MN2 carry
38 uA at 512 uS but are `nfet_01v8`, whose threshold mismatch coefficient in the kit is about a
quarter of `pfet_01v8_lvt`'s, at 256 um2 each. A source's threshold error reaches the input
multiplied by gm_MS/gm1 = 1.6. Thirty samples give a sigma within about 13% of the true one, so a
mend must take off more than that to be read as a mend.

## Attempt 1: where the sigma comes from (schematic, 30 fixed seeds)

Method: the offset deck that signoff wrote for one sample at tt (mismatch on), with its seed set to
1..30 in turn, run by ngspice on `build/netlist/sciburst.spice` of 26937fd with one size changed at a
time (a scratch run, not committed). The same seeds give each device the same normalised draw in
every variant, so the differences between variants are read against one another. This set of draws
is not signoff's (signoff's schematic run gave 2.88 mV).

| variant | sigma (mV) | wake at ss_cold (us, schematic, `signoff sim ... wake --schematic`) |
|---|---|---|
| as drawn (pair W=40 L=1, MN W=64 L=4, MS W=80 L=2) | 2.43 | 0.243 |
| pair L=2 (W=40) | 2.54 | - |
| MN1/MN2 L=8 (W=64) | 2.38 | - |
| MS1/MS2 L=4 W=80 (current halves: not a candidate) | 1.82 | - |
| MS1/MS2 W=320 L=8 (same W/L, 16 times the area: MS's share all but gone) | 1.79 | - |
| MS1/MS2 W=160 L=4 (same W/L, 4 times the area) | 1.91 | 0.424 |
| MS1/MS2 W=120 L=3 (same W/L, 2.25 times the area) | 2.05 | 0.336 |

Read: MS makes up sqrt(2.43^2 - 1.79^2) = 1.64 mV of 2.43; the pair at twice its length and the sinks
at twice theirs move the sigma by less than the sampling error. The sources' area is gate capacitance
on vbp, which the bias charges on every wake: W=160 L=4 adds 0.18 us to the wake at ss_cold, the
product's main figure. Taken: MS1/MS2 at W=120 L=3 (phase margin at the crossing x_ss_cold_rclo 58.4
deg on the schematic, from 58.0; start-up at ss_cold 0.248 us, from 0.170). The summing block draws
them in two rows of 12/3 units (ABABA / BABAB), its n-tap strip under them (commit cb1e6d9).

Result on the extraction: see the table below, filled from `signoff run signoff/sciburst.toml`.

| run | offset_stretch (mV) | wake worst (us) |
|---|---|---|
| extracted, 26937fd (MS W=80 L=2) | 3.12 | 0.314 (ss_hot) |
| extracted, 0bc1494 (MS W=120 L=3) | 2.37 | 0.404 (tt) |

Met on the extraction at 0bc1494 with 0.63 mV to spare, more than the sampling error of 30 samples
(about 13%, 0.3 mV). One attempt was enough; no further attempt is recorded.
