# Phase margin at the crossing ss, 1.62 V, -40 C, res and cap low

Row: phase_margin (at least 55 deg), loop bench, at the crossing `x_ss_cold_rclo` of
`benches/crossings.toml`. Kept as the fourth corner of `signoff/sciburst_core.toml` (finding L5).

Cause: res low raises the beta multiplier's current by about 40% over ss_cold (the reference goes as
1/R^2), and the input pair (weak inversion) raises gm1 with it, while the output stage (strong
inversion) gains only about the square root; cap low takes 11% off Cc. The crossover moves from
10.2 MHz (ss_cold) to 14.8 MHz and meets the output pole.

## Attempt 1 (schematic, loop bench, `signoff sim ... --schematic`, base commit 7d0aa42)

MP and MN at nf=16 (L4) took the crossing from 55.5 deg (schematic at 09ba32d) to 54.8 deg.
Sweep of the two nulling resistors (res_high_po_0p69, L in um), phase margin in deg:

| RZP L | RZN L | x_ss_cold_rclo | ff_cold | ff_hot | tt |
|---|---|---|---|---|---|
| 9 | 18 | 54.8 | 66.0 | 65.3 | - |
| 9 | 24 | 56.5 | 66.4 | 65.3 | - |
| 12 | 18 | 56.1 | 64.0 | 63.2 | - |
| 12 | 24 | 57.9 | 63.1 | 61.8 | - |
| 9 | 30 | 57.3 | 63.7 | 62.3 | 75.1 |
| 9 | 36 | 57.4 | 59.1 | 57.6 | 71.0 |
| 10 | 36 | 57.9 | 57.0 | 55.4 | 69.0 |
| 10 | 30 | 57.8 | 62.1 | 60.6 | 73.9 |
| 9 | 27 | 57.0 | 65.4 | 64.1 | 76.3 |
| 11 | 27 | 58.0 | 62.8 | 61.3 | 74.4 |

Taken: RZP L=11, RZN L=27 (all ten corners and crossings 58.0 deg or more, ff_hot 61.3 deg; ugf at
ss_cold 9.27 MHz, up from 8.65). The Rz lever saturates near 58 deg at this crossing: a larger
margin needs more output-stage gm (current) or a flatter bias against R.
