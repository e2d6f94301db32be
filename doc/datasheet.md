# Sciburst datasheet

Hand-written. Sciburst is a class-AB operational amplifier with a rail-to-rail output and a
power-down pin, hard IP on SKY130 (1.8 V devices only). It buffers into the gm-C and
switched-capacitor stages of a mixed-signal chip that is powered in bursts: between bursts PD puts
it in power-down, where it draws a fraction of a microamp, and on PD's fall it must be settled to
0.1% before the next stage samples. Its main figure is that wake-up: 0.333 to 0.404 us at the five
corners (row wake, CI run below), against a limit of 2 us (stretch goal 1 us).

Every figure below names its run. "CI run" means `.ci/run` on a clean clone of commit 8d7a50c
with an empty HOME (1954 s on 8 cores), which runs `signoff run signoff/sciburst.toml`: every
bench there simulates Magic's extraction of the drawn cell (capacitance only; the schematic serves
LVS). Its verdict: SIGNOFF PASS, every row met, both planted circuit faults caught; and SIGNOFF
PASS for `signoff/sciburst_core.toml` (DRC, LVS, the layout fault).

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | the substrate's tap as well |
| INP | input | non-inverting input; common mode from 0 to 0.5 V (every row is held at 0.5 V; two project rows hold gain and bandwidth at 0 V) |
| INN | input | inverting input |
| OUT | output | rail-to-rail class-AB output; rated load 10 kOhm to mid-supply in parallel with 5 pF; high-impedance in power-down |
| PD | input | power-down, active high, 1.8 V logic (about 8 fF of gate, doc/blocks/pdsw.md); the bias is internal |

The cell is 409.8 um wide and 127.4 um tall, 52272 um2 (signoff's figure sciburst.area_um2, CI
run). Its pins are metal3 tracks of the wiring channel above the blocks: VDD, VSS, INP, INN and PD
end at the left edge, OUT at the right edge ([layout.png](plots/layout.png)).

## Block diagram

```
            PD --[pdsw: PD buffer, early phase pde/pdeb, late phase pdl/pdlb, ties of the inter-block nets]
                                      | vbp vbn vbpc vbnc
   [bias: beta multiplier, res_high_po, latched start-up] -------+
 INP --+   [inpair: PMOS lvt pair,   dp  [summing: folded cascode, gp    [output: MP, MN;          OUT
 INN --+    PMOS tail]  -----------> dn   NMOS cascode mirror, ------->   per gate: Rz, switch, --->
                                          floating class-AB pair    gn    Cc to OUT]
                                          MB1/MB2 + translinear    ---->
                                          stacks]
```

- bias: a beta multiplier with a res_high_po resistor, its cascode biases, and a latched start-up
  kick that turns itself off (doc/blocks/bias.md).
- inpair: the PMOS lvt input pair (common-centroid) and its tail.
- summing: the folded cascode (PMOS top sources, NMOS cascode mirror) whose output branch carries
  the floating class-AB pair MB1/MB2, biased by two translinear stacks.
- output: the push-pull pair MP/MN; on each gate a nulling resistor, a switch and a MIM Miller cap
  to OUT.
- pdsw: the PD buffer with break-before-make phases, and the ties of the inter-block nets
  (doc/blocks/pdsw.md).

## Operation

**Normal operation (PD low).** Sciburst is a two-stage amplifier: the folded cascode's output drives
both output gates together through the floating class-AB pair, so MP and MN share a quiescent
current set by device ratios (the translinear loops VSG(MD1) + VSG(MD2) = VSG(MP) + VSG(MB1) and
VGS(MD3) + VGS(MD4) = VGS(MN) + VGS(MB2)) and both add their gm for signal. It is used closed loop,
as a unity-gain buffer or an inverting stage; the rows below hold it with the rated load. It draws
180 to 211 uA at tt (30 mismatch samples, row iq). Its open-loop response is in
[bode.png](plots/bode.png) and its swing at 1.62 V in [swing.png](plots/swing.png) (the runs and
commit of each plot: `doc/plots/plots.md`).

**Power-down (PD high).** PD's rise first lifts the late phase pdl: the switches between each output
gate's nulling resistor and its Miller cap open, so the caps' plates float with their charge. One
delay later (about 9 ns at tt, doc/blocks/pdsw.md) the early phase pde ties every inter-block net to a rail: vbp, vbnc
and gp to VDD, vbn, vbpc, tail and gn to VSS. The output pair is off and OUT is high-impedance (the
rated load takes it to mid-supply). The supply current is 0.280 uA at ff_hot (row ipd, CI run). The
plates' voltage over OUT droops in 100 us of power-down, by 31 to 102 mV on MP's side and 18 to 52
mV on MN's (the bench wake's hold_cp_mv and hold_cn_mv over the five corners, CI run); the droop
moves the wake-up's first swing, not its tail.

**Wake-up (PD low again).** PD's fall drops pde within a few ns: the ties let go and the bias
cell's start-up kick charges vbp. One delay later pdl falls and the plates reconnect to the gates
through the nulling resistors. The bias current reaches half its final value 36 ns (ff_cold) to
89 ns (ss_hot) after PD's fall and peaks at 1.02 (ss_hot) to 1.81 (ff_cold) times its final value
(the model bench's bias block run, CI run; [wake.png](plots/wake.png)). OUT, held at mid-supply by the load, falls as
the output stage turns on, undershoots to 0.19-0.34 V while the first stage is still pushing, and
recovers; its last millivolts follow the bias current's excess over its final value, 0.37 to 0.51
mV of output error per 1% of excess (the model bench's K, CI run). It stays within 0.5 mV of 0.5 V
from 0.333 us (ss_hot) to 0.404 us (tt) after PD's fall (row wake, CI run). The burst bench runs the
whole cycle (wake, steps, power-down with every tie checked, second wake) at every corner with no
failed check (row function).

## Specification

From the CI run's `build/signoff/sciburst/spec/table.md` (and `values.csv` for the tt column);
every row is met. "Worst" is the worst corner of those the row runs at; the corners are tt (1.8 V,
27 C), ss_hot and ss_cold (1.62 V, 85 and -40 C, res and cap high), ff_hot and ff_cold (1.98 V, 85
and -40 C, res and cap low). All figures are on the extraction except model_wake (below).

| row | limit | tt | worst (corner) |
|---|---|---|---|
| dc_gain: open-loop DC gain, rated load, OUT at VDD/2 | at least 70 dB | 82.7 dB | 71.9 dB (ss_cold) |
| ugf: unity-gain frequency, rated load | at least 8 MHz | 16.4 MHz | 8.40 MHz (ss_cold) |
| phase_margin: unity-gain buffer, rated load | at least 55 deg | 71.9 deg | 57.6 deg (ff_hot) |
| swing_low: gain -1 with 100 kOhm, 1.62 V, where the error reaches 1% | at most 150 mV | 12.9 mV | 21.5 mV (ff_hot) |
| swing_high: the same, from VDD | at most 150 mV | 35.5 mV | 45.7 mV (ss_hot) |
| wake: PD's fall to OUT within 0.5 mV of 0.5 V, after 100 us off | at most 2 us | 0.404 us | 0.404 us (tt) |
| wake_stretch (stretch) | at most 1 us | 0.404 us | 0.404 us (tt) |
| iq: PD low, buffer, unloaded, 30 mismatch samples | at most 260 uA | 180-211 uA | 211 uA (tt, sample 30) |
| ipd: PD high, rated load | at most 1 uA | - | 0.280 uA (ff_hot) |
| offset_stretch (stretch): untrimmed offset sigma, 30 samples | at most 3 mV | 2.37 mV | - |
| function_tt / function: burst cycle, failed checks | 0 | 0 | 0 (every corner) |
| startup: bias within 5% of its final current | at most 1 us | 0.251 us | 0.271 us (ss_cold) |
| model_wake: model against transistors, wake-up time | at most 15% | 0.04% | 4.70% (ss_cold) |
| dc_gain_cm0 (project row): inputs at 0 V | at least 70 dB | 83.1 dB | 72.7 dB (ss_cold) |
| ugf_cm0 (project row): inputs at 0 V | at least 8 MHz | 17.8 MHz | 9.23 MHz (ss_cold) |

model_wake compares the model with the transistors of the extraction: the model bench's own wake-up
run simulates `sciburst` from Magic's extraction, and its block decks run the leaves' schematics
with the extraction's capacitance added. signoff labels that row "met on the schematic", because the
leaves it hands the bench have no layout of their own.

Beyond the five corners, every row was met at five crossings on the schematic and on the extraction
(`make crossings`, doc/crossings.md, commit 0bc1494; the circuit and the drawing are unchanged
since): the thinnest are a phase margin of 56.85 deg (ss, 1.62 V, -40 C, res and cap low), ugf
11.07 MHz and wake 0.497 us (ff, 1.62 V, res and cap high, -40 and 85 C).

## Three changes from the base two-stage op-amp

The base is the Miller two-stage op-amp of Song and Kwack, "A Simulation-Based Analog Cell
Synthesis with Improved Simulation Efficiency" (Journal of the Institute of Electronics Engineers
of Korea, 1999), section II.3 (its output stage, Fig. 8) and section IV.2 (its synthesis, Table 1):
75.45 dB, 8.25 MHz, 48 deg, 7.1 and 6.8 V/us, 3 pF, 3.3 V and 0.99 mW in a 0.6 um process. Those
figures are context only; nothing here is held to them.

1. **The first stage is a folded cascode.** The base loads its pair with a current mirror and takes
   its gain from the output resistances of its channels, which short channels lose. Here a PMOS
   pair folds into an NMOS cascode mirror, whose low fold nodes also leave the pair room for inputs
   at ground: 71.9 to 83.3 dB over the corners, and 72.7 dB with the inputs at 0 V (CI run).
2. **The output is a push-pull pair behind a floating translinear class-AB control.** The base's
   output stage is a common-source device with a current-source load, whose sinking current is its
   bias. Here MB1/MB2 in the folded cascode's output branch keep MP and MN at a quiescent current set
   by device ratios, and the output sources or sinks well over a milliamp (the model bench's output
   stage DC curve with OUT held at 0.5 V: 1.32 mA sourced at tt with gn at 0.30 V, 0.68 mA at
   ss_cold): swing within 21.5 mV of VSS and 45.7 mV of VDD at 1.62 V with the rated load (CI run).
3. **Each Miller cap has a nulling resistor.** Section IV.2 of the reference notes that its 48 deg
   phase margin was limited by the Miller capacitor alone, and that a zero-cancelling resistor in
   series would raise it. Here each gate has its own: RZP (res_high_po 0.69 x 11 um, 5.71 kOhm at
   tt) and RZN (0.69 x 27 um, 13.2 kOhm), each in series with a 20 x 20 um MIM cap (0.81 pF):
   phase margin 57.6 to 80.8 deg over the corners (CI run). The per-side values were set at the
   crossing ss, 1.62 V, -40 C, res and cap low (design notes entry 15).

A fourth change, not in the base at all, is the power-down with held Miller charge and the
break-before-make phases that make the wake-up fast.

## Noise (an estimate)

From `.noise` on the extraction, open loop with the bench's own resistors noiseless (the model
bench's `noise` deck, CI run). It is an estimate: `.noise` takes the kit's flicker and thermal
models as they are. The kit's res_high_po does make thermal noise in `.noise` (the bench checks
RZN's density against (4kTR)^0.5: ratio 1.000 at every corner).

| corner | input density at 1 kHz | at 100 kHz | unity-gain buffer's output noise, 1 Hz to 100 MHz |
|---|---|---|---|
| tt | 254 nV/sqrt(Hz) | 55.4 nV/sqrt(Hz) | 299 uV rms |
| ss_hot | 272 | 65.0 | 319 |
| ss_cold | 263 | 55.4 | 221 |
| ff_hot | 246 | 53.9 | 327 |
| ff_cold | 225 | 44.2 | 260 |

The floor above 1 MHz is about 45 nV/sqrt(Hz) at tt; the integral is dominated by it over the
buffer's bandwidth. (The integral uses the model's A(s) for the buffer's closed-loop response.)

## Distortion at 1 kHz (non-binding)

The unity-gain buffer at 1 kHz, 0.5 V peak about mid-supply into the rated load, from the output
stage's DC curve and the loop gain (doc/model.md): -105.8 dB at tt, -99.8 dB at ss_cold (the worst),
-104.0 at ss_hot, -106.5 at ff_hot, -108.8 at ff_cold (model bench, CI run). It gates nothing.

## The model and how well it matches

`model/` is a behavioural model in numpy, with its parameters from block runs at each corner
(doc/model.md). Its wake-up is integrated large-signal from the release of the Miller caps, driven
by the bias block's current waveform and the first stage's current each way through the same
wake-up, through the output stage's DC curve, with the output error per unit of bias excess from
block runs at two bias currents. Model bench, CI run:

| corner | transistors (extraction) | model | wake_err_pct |
|---|---|---|---|
| tt | 0.396 us | 0.396 us | 0.04% |
| ss_hot | 0.315 us | 0.308 us | 2.31% |
| ss_cold | 0.356 us | 0.373 us | 4.70% |
| ff_hot | 0.378 us | 0.361 us | 4.46% |
| ff_cold | 0.358 us | 0.367 us | 2.51% |

(The model bench's transistor run takes a 5 ns time step where the bench wake takes 20 ns, so it
reads 0.396 us at tt where the row wake reads 0.404 us.) The model's undershoot is deeper than the
transistors' (to about 0.01 V against 0.30 V at tt); the timing of the recovery and the tail match
([wake.png](plots/wake.png)).

Its small-signal part, the two-pole Miller form with the zero, is the rough part of the model:
against the ac and loop benches (CI run) its DC gain reads 1.9 to 5.8 dB high, its unity-gain
frequency 10% low to 19% high, and its phase margin 81 to 96 deg where the loop bench reads 58 to
81 deg: the form leaves out the folded cascode's and the class-AB control's own poles. Its slew
limit, the first stage's largest current over the Miller caps, is 7.4 V/us at ss_cold to 19.9 V/us
at ff_hot (12.3 at tt); its clipping points at the corner's own supply sit 6-11 mV from VSS and
20-32 mV from VDD; its systematic offset is -51 to +114 uV.

The second planted circuit fault, tail_half_width (the tail source drawn at half its width in the
schematic and the layout script), moves the model's slew limit from 12.3 to 7.30 V/us at tt (the
model bench on a faulted copy of 3110da4) and fails the row ugf at ss_cold (6.03 MHz) and ss_hot
(6.49 MHz) (the ac bench on a faulted copy, with the fault's patch); signoff's fault check catches
it in the CI run.

## Plots

Made by `make datasheet` (doc/plots/make_plots.py, outside CI) from simulations of the extraction;
`doc/plots/plots.md` names the run and commit of each.

- [bode.png](plots/bode.png): open-loop gain and phase at tt and ss_cold.
- [wake.png](plots/wake.png): the wake-up at tt and ss_cold, transistors and model.
- [swing.png](plots/swing.png): the swing at 1.62 V, tt and ss_hot.
- [layout.png](plots/layout.png): the drawn cell.
