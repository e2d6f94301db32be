# Sizing tool

`sizing/` is Sciburst's sizing tool (Python 3.11, standard library only; the tests need pytest). It
keeps the method of Song and Kwack, "A Simulation-Based Analog Cell Synthesis with Improved
Simulation Efficiency" (Journal of the Institute of Electronics Engineers of Korea, 1999): sub-circuit
generators sized by repeated simulation of a small test circuit, a coarse search with growing steps,
a fine search with shrinking steps once the error changes sign, and a store of past simulations that
later runs start from. It gives the schematic a first cut; it signs nothing off.

```
python3 -m sizing                          # first cut + mirror generator, store in build/sizing/
python3 -m sizing --store DIR              # another store folder
python3 -m sizing --equations-only         # the equations alone, no simulation
python3 -m sizing --gain-db 76 --corner ss # another gain budget or process corner
python3 -m pytest -q tests/test_sizing*.py # the tool's tests
```

## Modules

| module | what it does |
|---|---|
| `ngspice.py` | writes a deck (models: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>`, `set num_threads=1` first in the control block), runs `ngspice -b -o out.log` in a temporary folder, returns the printed `name = number` figures. Raises `NgspiceError` on: ngspice missing; a non-zero exit; no output file; an empty output; an error line (`Error ...`, `... failed!` from a failed `meas`, `simulation(s) aborted`, `Timestep too small`, a `print` of a vector that does not exist, and the like); a line starting with a requested name that is not `name = <finite number>` (`nan`, text, an empty value); a requested name absent; one name printed twice with different values. No wall-clock limit: the decks are DC sweeps and operating points. |
| `search.py` | the one-variable search on any callable `f(x)`; records every probe (x, f, distance, phase, step). |
| `store.py` | the JSON store, `mirrors.json` in the store folder (default `build/sizing/`, ignored by git). |
| `mirror.py` | the mirror test circuit, its Ro and Vomin extraction, the generator. |
| `equations.py` | first-cut equations of the two-stage Miller op-amp with per-side nulling resistors. |
| `firstcut.py` | `python3 -m sizing`. |

## The search

distance = f_target - f(x); the target is met when f lies in f_target (1 - 0.05) .. f_target
(1 + 0.05).

- Coarse: x moves toward the target by a step that doubles after each evaluation while the sign of
  the distance stays the same (W: first step 0.5 um; L: 0.25 um).
- Fine: once the sign changes, the target is bracketed. x moves toward it by a fine step under 1 um
  (W 0.5 um, L 0.25 um, or half the bracket if that is less), halved at each further sign reversal
  and never grown, on a 0.01 um grid. A step that would leave the bracket goes to its middle.
- It raises `SearchError` when x reaches a bound with the target still beyond it, when the bracket
  closes to 0.01 um with no point in the band, or after 60 evaluations.

## The current-mirror generator

Test circuit: a 1:1 simple mirror, `copies` repeated instances a side (never `m=`), the input
diode fed by an ideal Ib (a test-circuit source, not part of the IP), and a voltage source from the
output to the device's own rail that sets the output headroom h = |VDS| and is swept 0 to VDD in
5 mV. NMOS sinks (`nfet_01v8`, `nfet_01v8_lvt`) and PMOS sources (`pfet_01v8`, `pfet_01v8_lvt`) are
written the same way. Junction areas are left at zero (they do not move a DC sweep). A cascode mirror
test circuit is not written yet.

- Ro = 0.1 V / (Iout(h_ro + 50 mV) - Iout(h_ro - 50 mV)), h_ro = 0.4 V by default (the folding nodes
  of the summing stage sit about 0.4 V from their rails).
- Vomin = the headroom where Iout falls to 95% of the saturation line (the line through Iout(h_ro)
  with slope 1/Ro, extrapolated down). For a square-law device this is 0.78 Vov.
- A point with Iout(h_ro) over 1.25 Ib raises `MirrorError`. A point not saturated at h_ro (Iout under
  0.75 Ib, or Vomin within 50 mV of h_ro) is stored as Ro = 0, Vomin = h_ro: the search reads it as
  "W too small" and it is never returned.

Order: Vomin first (W moves, L held; Vomin falls as W grows), then Ro (L moves with W/L held, so
Vomin stays nearly put; Ro rises with L), then Vomin is checked again; up to 6 rounds.

Store: every simulated point is kept with its conditions (test-circuit version, device, copies,
corner, temperature, supply, h_ro), Ib, W, L, Ro and Vomin. A run at the same conditions returns at
once, with no simulation, when a stored point at its Ib already meets both bands; otherwise it
starts from the stored point nearest its target (distance sqrt(ln(Ro/Ro_t)^2 +
((Vomin - Vomin_t)/Vomin_t)^2 + ln(Ib/Ib_t)^2); W scaled by Ib_t/Ib for another current), and from
W = L = 1 um when the store has nothing at those conditions. Within a run, no point is simulated
twice.

## Targets and the equations' first cut

The plan's targets (Sciburst architecture, sections Blocks and ports, and Loop and compensation): GB
12 MHz at tt, Cc 2 pF as 1 + 1 pF, CL 5 pF plus gate loads (estimated here at 0.5 pF: MP and MN gate
area about 50 um2 at about 8.4 fF/um2, plus drains), I_tail 20 uA, gain budget 75 dB with about
16 dB in the second stage into 10 kOhm, Ron of each Miller switch at most 10% of its Rz. The MIM
low corner is 1.78/2.00 of nominal.

Run: `python3 -m sizing --store build/sizing/store` (tt, 1.8 V, 27 C; the sizing code of commit 54391ca);
these lines come from the equations, no simulation:

| quantity | equation | value |
|---|---|---|
| gm1 | 2 pi GB Cc | 150.8 uS (10 uA a side) |
| SR | I_tail / Cc | 10 V/us |
| gm_out = gm_MP + gm_MN | >= 2.2 gm1 (CL + C_gates) / Cc | 912 uS at nominal Cc, 1.025 mS at cap-low (design value) |
| gm_side | gm_out / 2 | 512.5 uS |
| output pole | gm_out / (2 pi (CL + C_gates)) | 29.7 MHz = 2.47 GB |
| Rz a side, zero at infinity | 1 / gm_side | 1.95 kOhm |
| Rz a side, plan's rule | 3.5 / gm_out | 3.41 kOhm: LHP zero at 109 MHz, 3.7x the output pole; Ron <= 341 Ohm, resistor 3.07 kOhm |
| Rz a side, zero on the output pole | 1/gm_side + 1/(2 pi p2 Cc_side) | 7.32 kOhm; Ron <= 732 Ohm, resistor 6.59 kOhm |
| first-stage gain | 75 - 16 dB | 59 dB, R1 = A1/gm1 = 5.91 MOhm |

Per-side Rz (design review, finding R2): each Miller capacitor is driven by its own device, so its
zero is at 1/(2 pi Cc_side (1/gm_side - Rz)). The plan's "about 3-4/gm_out a side" is the single-
capacitor value (1/gm_out)(1 + (CL + C_gates)/Cc) = 3.75/gm_out; with the capacitance and the
transconductance both split in two, the value that puts the LHP zero on the output pole is twice that,
2/gm_out + (CL + C_gates)/(gm_out Cc_side) = 7.5/gm_out (7.32 kOhm here). 3.5/gm_out still gives
an LHP zero, at 3.7x the output pole, so it is not wrong, only not "near the output pole". The
tool prints both; which one the schematic takes is for the loop bench to decide.

## Ro targets of the summing stage's mirrors

One ngspice operating point (same run) of assumed devices: NMOS cascode `nfet_01v8` W=10 L=0.5 at
28.7 uA, (gm+gmb)/gds = 101.9; PMOS cascode `pfet_01v8_lvt` W=20 L=0.5 at 18.8 uA, (gm+gmb)/gds =
23.7; pair device `pfet_01v8_lvt` W=10 L=4 at 10.0 uA, ro = 4.70 MOhm. The two cascoded sides are in
parallel: R1 = R_N || R_P, with R_N = A_n (ro_sink || ro_pair) and R_P = A_p ro_source. The split is
chosen so that both mirrors need the same Early voltage (Ro x I): R_N = 3.73 R1 = 22.1 MOhm, R_P =
1.37 R1 = 8.07 MOhm, giving **Ro targets of 227 kOhm for the 30 uA sink and 341 kOhm for the 20 uA
source** (6.81 V each). Vomin target: 0.2 V for both. Mirrors are sized as the schematic draws them,
one 5 uA unit an instance: 6 instances a side for the sink, 4 for the source.

## The generator's runs

All at tt, 1.8 V, 27 C, Ro read at 0.4 V, on the test circuit above, run one after another with the
sizing code of commit 54391ca (the first run printed the units under an older name, which that
commit renamed; its figures are the same). Times are wall-clock on the 8-core machine while
other simulations ran beside them.

| run | command | mirror simulations | other ngspice runs | wall time |
|---|---|---|---|---|
| cold, empty store | `python3 -m sizing --store build/sizing/store` | 14 (sink 2, source 12) | 1 operating point, 2 for the first cut's units | 61 s |
| same target again | same command | 0 (both store hits) | 1 operating point | 3.2 s |
| nearby target (76 dB budget: Ro +12%) | `python3 -m sizing --store build/sizing/store --gain-db 76` | 6 (3 + 3), from the nearest stored points | 1 operating point | 25 s |
| the same nearby target, empty store | `python3 -m sizing --store build/sizing/store76 --gain-db 76` | 16 (6 + 10) | 1 operating point, 2 for the first cut's units | 60 s |

Reuse cut the nearby target's mirror simulations from 16 to 6, and the repeat to none.

Sizes (75 dB budget):

| mirror | generator | Ro | Vomin | the first cut's units | Ro | Vomin |
|---|---|---|---|---|---|---|
| sink, 30 uA | 6 x `nfet_01v8` W=1.25 L=1.25 | 222 kOhm (target 227) | 0.190 V | 6 x W=2 L=2 | 323 kOhm (+42%) | 0.180 V (-10%) |
| source, 20 uA | 4 x `pfet_01v8_lvt` W=10.27 L=1.62 | 345 kOhm (target 341) | 0.195 V | 4 x W=4 L=2 | 180 kOhm (-47%) | 0.255 V (+28%) |

Search paths (cold run): sink, Vomin already in band at the cold start, L 1 -> 1.25 (one coarse
step). Source: W 1 -> 8.5 (coarse +0.5, +1, +2, +4); L 1 -> 1.62 (coarse +0.25, +0.5, then fine
-0.25, +0.12) with W/L held; Vomin left its band, so W 13.77 -> 10.27 (coarse -0.5, -1, -2).

How the first cut's units differ:

- Sink: the first cut's unit is longer and wider (W +60%, L +60% against the generator's). It gives 42%
  more Ro than the gain budget needs and a Vomin 10% lower than 0.2 V, so it meets the purpose with
  margin; its larger area (24 against 9.4 um2 a side) also suits the offset budget (design review,
  finding R12), which these two targets do not see. The generator's sink is the smallest device
  that meets them, not a better one.
- Source: the first cut's unit is too narrow for 0.2 V at 5 uA (Vomin 0.255 V at tt, 55 mV more than
  the target, taken from a branch whose headroom is tight at ss_cold) and gives about half the Ro
  that the equal-Early split asks for. The generator wants 2.6x the width at 0.8x the length.
  With the first cut's two units and the cascode gains above, the equations give R_N 30.8 MOhm, R_P
  4.27 MOhm, R1 3.75 MOhm and about 71 dB in total: 1 dB over the specification's 70 dB and 4 dB
  under the plan's 75 dB budget. This is an equation estimate, not a simulation of the amplifier.

What it would put in the schematics (from the cold run):

```
sink:   6 x {L=1.25 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
source: 4 x {L=1.62 W=10.27 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
Miller side (gp and gn each): cap_mim_m3_1 1 pF; Rz total 3.41 kOhm (plan's rule) .. 7.32 kOhm
(zero on the output pole), switch included
```

## Tests

`python3 -m pytest -q tests/test_sizing*.py` (commit 54391ca): 70 passed, 1 warning, in
about 4 s. The warning is deliberate: the one test that runs ngspice (a simple `nfet_01v8` mirror,
W=12 L=2 at 30 uA, tt) reports itself that way; it read Ro 314.3 kOhm and Vomin 0.179 V in about
4.5 s. The other tests use no simulator: a known crossing (x^2 = 2 within 5%), steps up and down, a
falling function, the step sequences (coarse doubles; fine starts under 1 um, never grows, shrinks),
bounds and a band finer than the grid; the store (a repeat run counts zero simulations, a nearby
target starts from the nearest stored point and needs fewer simulations than an empty store, another
current scales W, other conditions are kept apart, a corrupt file raises); the parser and runner
(good output; garbled, `nan`, missing, empty, error lines, a non-zero exit, no output file, an error
on stderr, a missing executable, each raising; the runner is exercised through a stand-in shell
script); the equations' known answers (150.8 uS; 10 V/us; 912.3 uS; 1 kOhm at gm = 1 mS and 2 kOhm
a side at gm_out = 1 mS; the zero's sign and place; Rz - Ron; the Ro split). Each equation and
search mutation tried on a scratch copy while writing them (a lost 2 pi, a halved Rz, Ron added
instead of subtracted, CL and Cc swapped, the zero's sign flipped, the slope sign dropped, the store
hit, the store lookup or the nearest start disabled, W not scaled with Ib, a non-growing coarse step,
each error check of the parser and runner removed) made at least one test fail. One did not:
removing the halving of the fine step at a reversal, because the rule that a step leaving the
bracket goes to its middle then halves it anyway; it is an equivalent change, not a missed fault.

The tests need pytest (`pip install pytest`); the tool itself needs only Python 3.11, ngspice and
the kit under `$PDK_ROOT`.

## Not done, limits

- Only tt, 1.8 V, 27 C was run. The store keeps corners apart, and `--corner` works, but no other
  corner, supply or temperature was run, and `Plan` fixes 1.8 V and 27 C.
- Only the simple mirror is written; a cascode (or low-voltage cascode) mirror test circuit is not.
- The Ro targets rest on assumed cascode and pair sizes (above), and on the plan's 16 dB second
  stage; the 0.5 pF gate load is an estimate. None of the generator's sizes has been simulated in
  the summing stage or the amplifier.
- The generator knows Ro and Vomin only: offset, noise, area and matching are outside its targets.
- The fine search can take several equal steps across a wide bracket (it never grows its step); the
  cold source run shows the worst seen here, 12 simulations.

## What the schematics took

The first cut set the plan's figures (gm1 about 150 uS, Cc 2 pF, gm_out at least 0.9 mS, per-side Rz)
and the summing stage's unit currents. The sizes in the schematics then moved by simulation of the
whole amplifier, not by this tool: the reasons are beside each device in `xschem/src/*.devices` and
the failures that moved them are in the design notes. Where they differ from the tool's answer:

| item | tool (this page) | schematic | why it moved |
|---|---|---|---|
| Cc | 2 pF total | 1.6 pF (0.8 pF a side) | phase margin was 73-84 deg with 2 pF; 0.72 pF a side gave 58 deg at ff, 0.88 pF left 8.6 MHz at ss_cold |
| PMOS source unit | W=10.27 L=1.62 for Ro/Vomin targets | W=16 L=2 (5 uA) | headroom above gp at ff_hot (near weak inversion) and area for the offset sigma |
| top sources | 20 uA | 25 uA | review R9: 1.25 I_tail (design notes, entry 11) |
| top sources MS1, MS2 | - | W=120 L=3 nf=10 (W/L 40, 5 vbp units of density) | their gm is 1.6 gm1, so their area sets much of the offset sigma: W=80 L=2 left offset_stretch at 3.12 mV (signoff run, extracted, tt, 26937fd), W=120 L=3 2.37 mV (extracted, 0bc1494) (design notes, entry 19; doc/attempts/offset-stretch.md) |
| NMOS sink | W=1.25 L=1.25 a unit | W=64 L=4 (35 uA, W/L 16) | area and low gm for the offset; VDS(sat) near 0.18 V at ff_hot under the L=2 cascode |
| Rz | 1.95-7.3 kOhm by rule | res_high_po_0p69, P side L=11 (about 5 kOhm), N side L=27 (about 12.6 kOhm), each plus its switch | the loop bench's phase margin at ff, the least (design notes, entry 14), then at the crossing ss, 1.62 V, -40 C, res and cap low (entry 15; L=9 and 18 before) |