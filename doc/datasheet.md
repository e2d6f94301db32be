# Sciburst datasheet

Sciburst is a class-AB operational amplifier with a rail-to-rail output and a
power-down pin, hard IP on SKY130 (1.8 V devices only). It buffers into the gm-C and
switched-capacitor stages of a mixed-signal chip that is powered in bursts: between bursts PD puts
it in power-down, where it draws a fraction of a microamp, and on PD's fall it must be settled to
0.1% before the next stage samples. Its main figure is that wake-up: 0.362 to 0.558 us at the five
corners (row wake, CI run below), and at most 0.572 us over 30 mismatch samples a corner (row
wake_mc), against a limit of 2 us (stretch goal 1 us).

Every figure below names its run. "CI run" means `.ci/run` on a clean clone of commit 5c4ef63
with an empty HOME (1066 s on 8 cores), which runs `signoff run` on `signoff/sciburst.toml` and
`signoff/sciburst_core.toml`: every bench there simulates Magic's extraction of the drawn cell
(capacitance only; the schematic serves LVS; the command benches model and iqout run the leaves'
schematics with the extraction's capacitance added). Its verdicts: SIGNOFF PASS on both, every row
met (the three locked rows of gain, bandwidth and phase margin over 30 mismatch samples at every
corner), the three planted faults caught. The plots (below) were made at de3711b, whose circuit and
drawing are those of 5c4ef63 (`doc/plots/plots.md` names each plot's runs). The clean-clone CI of
112e59a (the same circuit and benches) took 959 s with every row's values the same.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | the substrate's tap as well |
| INP | input | non-inverting input; common mode from 0 to 0.5 V (every row is held at 0.5 V; two project rows hold gain and bandwidth at 0 V) |
| INN | input | inverting input |
| OUT | output | rail-to-rail class-AB output; rated load 10 kOhm to mid-supply in parallel with 5 pF; high-impedance in power-down |
| PD | input | power-down, active high, 1.8 V logic; loads its driver with about 69 fF (below); the bias is internal |

PD's load is its wiring and the input inverter's gate together, read off Magic's extraction of the
drawn cell (`signoff extract signoff/sciburst_core.toml sciburst` at 3fca75f, whose drawing is
5c4ef63's): 60.8 fF of wiring capacitance, mostly to the early phase pde (18.5 fF), VSS (17.8 fF) and
the cascode bias vbpc (16.6 fF), with 5.5 fF to VDD; and about 8 fF of gate, the inverter's 0.88 um2
of gate oxide with the kit's oxide thickness and overlap.

The cell is 498.6 um wide and 140.1 um tall, 69856 um2 (signoff's figure sciburst.area_um2, CI
run). Its pins are metal3 tracks of the wiring channel above the blocks: VDD, VSS, INP, INN and PD
end at the left edge, OUT at the right edge ([layout.png](plots/layout.png)).

## Block diagram

```
            PD --[pdsw: PD buffer, early phase pde/pdeb, late phase pdl/pdlb, ties of the inter-block nets]
                                      | vbp vbn vbpc vbnc
   [bias: beta multiplier on inner nets, res_high_po, latched start-up; vbp, vbn from unit diodes] -+
 INP --+   [inpair: PMOS lvt pair,   dp  [summing: folded cascode, gp    [output: MP, MN;          OUT
 INN --+    PMOS tail]  -----------> dn   NMOS cascode mirror, ------->   per gate: Rz, switch, --->
                                          floating class-AB pair    gn    Cc; OUT-side gate;
                                          MB1/MB2 + translinear    ---->  translinear diodes
                                          stacks]                          MD1/MD3 in MP/MN's arrays]
```

- bias: a beta multiplier with a res_high_po resistor on inner nets (vbq, vnq) that no amplifier
  gate sees, large devices for a low mismatch spread; vbp and vbn from unit diodes fed by copies of
  the core; its cascode biases; and a latched start-up kick that turns itself off (doc/blocks/bias.md).
- inpair: the PMOS lvt input pair (common-centroid) and its tail.
- summing: the folded cascode (PMOS top sources, NMOS cascode mirror) whose output branch carries
  the floating class-AB pair MB1/MB2, biased by two translinear stacks; MB1, MB3 and MD2 sit in
  n-wells tied to their sources, the P stack's sink is a 4:1 copy of a local low-VDsat diode and
  the stacks' feeds are long-channel vbp copies, so the output's quiescent current holds at 1.62 V
  and over mismatch; the ties of the output gates gp and gn.
- output: the push-pull pair MP/MN, with the translinear loops' diodes MD1/MD3 drawn as one finger
  at each end of their arrays; on each gate a nulling resistor, a switch and a MIM Miller cap, the
  caps' bottom plates joined to OUT by one transmission gate and tied to VSS in power-down.
- pdsw: the PD buffer with break-before-make phases, and the ties of the bias nets and the tail
  (doc/blocks/pdsw.md).

## Operation

**Normal operation (PD low).** Sciburst is a two-stage amplifier: the folded cascode's output drives
both output gates together through the floating class-AB pair, so MP and MN share a quiescent
current set by device ratios (the translinear loops VSG(MD1) + VSG(MD2) = VSG(MP) + VSG(MB1) and
VGS(MD3) + VGS(MD4) = VGS(MN) + VGS(MB2)) and both add their gm for signal. It is used closed loop,
as a unity-gain buffer or an inverting stage; the rows below hold it with the rated load. It draws
223 to 246 uA at tt (30 mismatch samples, row iq). The output pair's quiescent current is about 80
uA at tt (72.3 and 85.7 uA, the means of 30 samples at 1.62 and 1.98 V); over every corner and
supply end, 30 mismatch samples each, it stays within 43.4 uA (ss_cold, 1.62 V) and 126.4 uA
(ff_hot, 1.98 V) (project row iq_out, CI run). On a capacitor alone (5 pF, no resistive load, as a
switched-capacitor or gm-C input loads it) the buffer keeps at least 58.7 deg of phase margin over
30 samples at every corner (ff_hot; project row phase_margin_cap), against 66.4 deg with the rated
load. Its open-loop response is in
[bode.png](plots/bode.png) and its swing at 1.62 V in [swing.png](plots/swing.png) (the runs and
commit of each plot: `doc/plots/plots.md`).

**Power-down (PD high).** PD's rise first lifts the late phase pdl: the switches between each output
gate's nulling resistor and its Miller cap open, and so does the OUT-side gate SWO1/SWO2 between OUT
and the caps' bottom plates (one net, co), so each cap floats with its charge. One delay later
(about 9 ns at tt, doc/blocks/pdsw.md) the early phase pde ties every inter-block net to a rail:
vbp, vbnc and gp to VDD, vbn, vbpc, tail and gn to VSS, and co to VSS, so the isolated plates cp and
cn rest at their held voltages above VSS whatever OUT does. The output pair is off and OUT is
high-impedance: the rated load takes it to mid-supply, and another circuit may drive it anywhere
from VSS to VDD. The supply current is 0.295 uA at ff_hot (row ipd, CI run).

Held plates in power-down, on the extraction (bench wake, five corners, CI run): OUT on the rated
load; the same with OUT driven to VDD or to VSS through 100 ohm from 5 to 95 us of the 100 us off;
OUT on 5 pF alone. "Held voltage" is each cap's voltage, cp or cn over co, from 10 ns before PD
rises to 10 ns before it falls; it includes the step as PD rises (charge from the opening switches,
and the plates following co's fall to VSS), which the wake-up takes back as co returns to OUT.

| corner | held voltage change, cp / cn (mV), rated load, OUT idle or driven | the same, 5 pF alone | plates (V), lowest / highest, any case | abs(I(OUT)) with OUT driven to VDD / VSS (uA) | wake (us), the four cases |
|---|---|---|---|---|---|
| tt | -10.9 / -16.1 | -15.0 / -16.7 | 0.079 / 0.617 | 0.0002 / 0.0007 | 0.386-0.410 |
| ss_hot | -10.7 / -10.2 | -14.3 / -10.5 | 0.074 / 0.454 | 0.0010 / 0.0029 | 0.526-0.558 |
| ss_cold | -24.5 / -6.7 | -28.3 / -7.2 | 0.113 / 0.299 | 0.00004 / 0.00003 | 0.468-0.547 |
| ff_hot | +48.2 / -29.7 | +41.3 / -29.9 | 0.051 / 0.956 | 0.029 / 0.105 | 0.358-0.362 |
| ff_cold | -15.0 / -25.3 | -18.9 / -26.1 | 0.087 / 0.762 | 0.00005 / 0.00007 | 0.421-0.439 |

No plate leaves the rails in any case (rows hold_plate, at most 0.3 V beyond; hold_drift, at most
100 mV of held voltage; hold_wake, 2 us; hold_iout, 1 uA at ff_hot). Driving OUT moves the held
voltage by at most 0.001 mV at any corner: co is on VSS, and the OUT-side gate (L=1) leaks at most
0.105 uA from the driven pin at ff_hot.

**Wake-up (PD low again).** PD's fall drops pde within a few ns: the ties let go and the bias
cell's start-up kick pulls the core's vbq and the amplifier's vbp; the latch releases the kick as
the core reaches its current (vbq at 107-124% of its final VSG, the startup bench's
kick_release_pct at the five corners, CI run). One delay later pdl falls: the plates reconnect to
the gates through the nulling resistors, and co to OUT through the OUT-side gate. OUT, held at mid-supply by the load, falls as
the output stage turns on, undershoots while the first stage is still pushing, and recovers; its
last millivolts follow the excess of the amplifier's bias current (the vbp diodes') over its final
value, 0.10 to 0.12 mV of output error per 1% of excess (the model bench's K, CI run). It stays
within 0.5 mV of 0.5 V from 0.362 us (ff_hot) to 0.558 us (ss_hot) after PD's fall (row wake, CI
run). The supply current's peak in the 2 us after PD's fall is 1.00x (ss_hot) to 1.54x (ff_cold) of
its settled value (project row inrush, at most 2x; its goal 1.5x is missed at ff_cold, where the
latch releases the core's kick late: `signoff/pending`). The burst bench runs the
whole cycle (wake, steps, power-down with every tie checked, second wake) at every corner with no
failed check (row function).

## Specification

From the CI run's `build/signoff/sciburst/spec/table.md` and `values.csv`; every row is met. The
corners are tt (1.8 V, 27 C), ss_hot and ss_cold (1.62 V, 85 and -40 C, res and cap high), ff_hot
and ff_cold (1.98 V, 85 and -40 C, res and cap low). "Worst" is the worst of all the row's runs;
where a row holds 30 fixed-seed mismatch samples at each corner, the tt column gives their range
at tt and the worst its sample's corner with the sigma of that corner's 30. All figures are on the
extraction except model_wake and iq_out (below).

| row | limit | tt | worst (corner; sigma there) |
|---|---|---|---|
| dc_gain: open-loop DC gain, rated load, OUT at VDD/2 | at least 70 dB | 85.5-87.6 dB | 73.0 dB (ff_hot; 0.81 dB) |
| ugf: unity-gain frequency, rated load | at least 8 MHz | 13.3-15.1 MHz | 9.27 MHz (ss_cold; 0.41 MHz) |
| phase_margin: unity-gain buffer, rated load | at least 55 deg | 77.6-79.9 deg | 66.4 deg (ff_hot; 0.51 deg) |
| phase_margin_cap (project row): the same with 5 pF alone, no resistor | at least 55 deg | 68.2-70.4 deg | 58.7 deg (ff_hot; 0.44 deg) |
| swing_low: gain -1 with 100 kOhm, 1.62 V, where the error reaches 1% | at most 150 mV | 12.6 mV | 22.8 mV (ff_hot) |
| swing_high: the same, from VDD | at most 150 mV | 35.6 mV | 45.9 mV (ss_hot) |
| wake: PD's fall to OUT within 0.5 mV of 0.5 V, after 100 us off | at most 2 us | 0.410 us | 0.558 us (ss_hot) |
| wake_stretch (stretch) | at most 1 us | 0.410 us | 0.558 us (ss_hot) |
| iq: PD low, buffer, unloaded, 30 mismatch samples | at most 260 uA | 223-246 uA | 245.9 uA (tt) |
| ipd: PD high, rated load | at most 1 uA | - | 0.295 uA (ff_hot) |
| offset_stretch (stretch): untrimmed offset sigma, 30 samples | at most 3 mV | 2.79 mV | - |
| function_tt / function: burst cycle, failed checks | 0 | 0 | 0 (every corner) |
| startup: bias within 5% of its final current | at most 1 us | 0.282 us | 0.319 us (ss_cold) |
| model_wake: model against transistors, wake-up time | at most 15% | 11.7% | 11.7% (tt) |
| dc_gain_cm0 (project row): inputs at 0 V | at least 70 dB | 87.1 dB | 74.8 dB (ff_hot) |
| ugf_cm0 (project row): inputs at 0 V | at least 8 MHz | 15.4 MHz | 11.1 MHz (ss_cold) |
| iq_out (project row): output pair's quiescent current, each corner at 1.62 and 1.98 V | 40 to 160 uA | 66.9-81.5 / 79.8-96.1 uA | 43.4 uA (ss_cold, 1.62 V; 2.39 uA); 126.4 uA (ff_hot, 1.98 V; 3.94 uA) |
| wake_mc (project row): wake against each sample's own output before power-down | at most 2 us | 0.398-0.451 us | 0.572 us (ss_hot) |
| hold_plate (project row): a held plate beyond a rail in power-down, OUT on the rated load, driven to either rail, or on 5 pF alone | at most 300 mV | 0 | 0 (every corner and case) |
| hold_drift (project row): change of each cap's held voltage, the same four cases | at most 100 mV | 16.1-16.7 mV | 48.2 mV (ff_hot) |
| hold_wake (project row): wake after OUT was driven to either rail or left on 5 pF alone | at most 2 us | 0.386-0.410 us | 0.558 us (ss_hot) |
| hold_iout (project row): abs(I(OUT)) with OUT driven to either rail | at most 1 uA | - | 0.105 uA (ff_hot) |
| inrush (project row): peak supply current in the 2 us after PD's fall over the settled current, rated load | at most 2x | 1.13x | 1.54x (ff_cold) |
| inrush_goal (stretch) | at most 1.5x | 1.13x | 1.54x (ff_cold), missed |

The drawn cell's phase margin (`signoff/sciburst_core.toml`, same run) over 30 samples: 66.4 deg
worst at ff_hot and 65.9 deg at the crossing ss, 1.62 V, -40 C, res and cap low (mean 67.0, sigma
0.52). The cell is 498.6 x 140.1 um, 69856 um2 (signoff's sciburst.area_um2), with 3221 fF of wiring
capacitance.

iq_out runs the leaves' schematics with the extraction's capacitance added and reads MP's drain
current on the device, since MP has no sense element in the drawn cell (doc/benches.md, iqout).
model_wake compares the model with the transistors of the extraction: the model bench's own wake-up
run simulates `sciburst` from Magic's extraction, and its block decks run the leaves' schematics
with the extraction's capacitance added. signoff labels that row "met on the schematic", because the
leaves it hands the bench have no layout of their own.

Beyond the five corners, every row was met at five crossings on the extraction, the sampled rows
over 30 samples at each (`make crossings VIEW=extracted`, doc/crossings.md, commit c4f3082, the
circuit and drawing of the CI run); the stretch row inrush_goal was missed at one (1.53x; ff, 1.62 V,
-40 C, res and cap high). The thinnest are a gain of 70.17 dB (ff, 1.62 V, 85 C, res and cap high;
70.34 dB with res and cap low), a phase margin on 5 pF alone of 56.4 deg (ss, 1.62 V, -40 C, res and
cap low) and a wake of 0.628 us (0.635 us over its samples; ss, 1.62 V, 85 C, res and cap low). The
thin gain is the cascodes' headroom at fast and hot (`signoff/pending`). The schematic view of that
table is older (its commit is in the table).

## Three changes from the base two-stage op-amp

The base is the Miller two-stage op-amp of Song and Kwack, "A Simulation-Based Analog Cell
Synthesis with Improved Simulation Efficiency" (Journal of the Institute of Electronics Engineers
of Korea, 1999), section II.3 (its output stage, Fig. 8) and section IV.2 (its synthesis, Table 1):
75.45 dB, 8.25 MHz, 48 deg, 7.1 and 6.8 V/us, 3 pF, 3.3 V and 0.99 mW in a 0.6 um process. Those
figures are context only; nothing here is held to them.

1. **The first stage is a folded cascode.** The base loads its pair with a current mirror and takes
   its gain from the output resistances of its channels, which short channels lose. Here a PMOS
   pair folds into an NMOS cascode mirror, whose low fold nodes also leave the pair room for inputs
   at ground: 73.0 to 89.4 dB over the corners' 30 samples each, and 74.8 dB with the inputs at 0 V (CI run).
2. **The output is a push-pull pair behind a floating translinear class-AB control.** The base's
   output stage is a common-source device with a current-source load, whose sinking current is its
   bias. Here MB1/MB2 in the folded cascode's output branch keep MP and MN at a quiescent current set
   by device ratios, and the output sources or sinks well over a milliamp (the model bench's output
   stage DC curve with OUT held at 0.5 V: 1.32 mA sourced at tt with gn at 0.30 V, 0.68 mA at
   ss_cold; those two figures from the CI run of 8d7a50c): swing within 22.8 mV of VSS and 45.9 mV of VDD
   at 1.62 V with the rated load (CI run).
3. **Each Miller cap has a nulling resistor.** Section IV.2 of the reference notes that its 48 deg
   phase margin was limited by the Miller capacitor alone, and that a zero-cancelling resistor in
   series would raise it. Here each gate has its own: RZP (res_high_po 0.69 x 9 um) and RZN (0.69
   x 27 um), each in series with a 20 x 22 um MIM cap (about 0.9 pF): phase margin 66.4 to 85.8 deg
   over the corners' 30 samples each with the rated load, and at least 58.7 deg with 5 pF alone (CI
   run). The per-side values were first set at the crossing ss, 1.62 V, -40 C, res and cap low
   (design notes entry 15); RZP went from 11 to 9 um once that crossing had room, for margin at the
   fast corners over mismatch, and the caps grew from 20 x 20 um for the capacitive load alone
   (design notes entry 42).

A fourth change, not in the base at all, is the power-down with held Miller charge and the
break-before-make phases that make the wake-up fast.

## Noise (an estimate)

From `.noise` on the extraction, open loop with the bench's own resistors noiseless (the model
bench's `noise` deck, CI run). It is an estimate: `.noise` takes the kit's flicker and thermal
models as they are. The kit's res_high_po does make thermal noise in `.noise` (the bench checks
RZN's density against (4kTR)^0.5: ratio 1.000 at every corner).

| corner | input density at 1 kHz | at 100 kHz | the model's estimate of the buffer's output noise, OUT at mid-supply, 1 Hz to 100 MHz |
|---|---|---|---|
| tt | 257 nV/sqrt(Hz) | 55.8 nV/sqrt(Hz) | 276 uV rms |
| ss_hot | 275 | 65.3 | 292 |
| ss_cold | 269 | 56.4 | 235 |
| ff_hot | 247 | 53.9 | 303 |
| ff_cold | 228 | 44.8 | 243 |

The floor above 1 MHz is about 45 nV/sqrt(Hz) at tt; the integral is dominated by it over the
buffer's bandwidth. The integral runs the density through the model's A(s), which follows the
open-loop response with OUT at mid-supply; the buffer at 0.5 V has a wider loop, so its output
noise is higher than this column.

## Distortion at 1 kHz (non-binding)

The unity-gain buffer at 1 kHz, 0.5 V peak about mid-supply into the rated load, from the output
stage's DC curve and the loop gain (doc/model.md): -110.5 dB at tt, -102.5 dB at ff_hot (the worst),
-109.5 at ss_hot, -108.9 at ss_cold, -112.5 at ff_cold (model bench, CI run). It gates nothing.

## The model and how well it matches

`model/` is a behavioural model in numpy, with its parameters from block runs at each corner
(doc/model.md). Its wake-up is integrated large-signal from the release of the Miller caps, driven
by the amplifier's own bias current (the current of the bias cell's vbp diodes) and the first
stage's current each way through the same wake-up, through the output stage's DC curve, with the
output error per unit of bias excess from block runs at two bias currents. Model bench, CI run:

| corner | transistors (extraction) | model | wake_err_pct |
|---|---|---|---|
| tt | 0.408 us | 0.455 us | 11.68% |
| ss_hot | 0.558 us | 0.545 us | 2.31% |
| ss_cold | 0.547 us | 0.592 us | 8.28% |
| ff_hot | 0.362 us | 0.364 us | 0.67% |
| ff_cold | 0.439 us | 0.455 us | 3.72% |

(The model bench's transistor run takes a 5 ns time step; the bench wake takes at most 20 ns in
its wake-up window, and reads 0.410 us at tt.) The model settles 2% early at ss_hot and 1-12% late
at the other corners. Its first stage's current carries, besides its response to the input, the
stage's own current at zero input while the cascode biases settle, which the weaker vbp kick
(design review D4) leaves in the wake-up's tail (doc/model.md; design notes entry 44).

Its small-signal part, the two-pole Miller form with the zero, is the rough part of the model:
against the ac and loop benches' 30 samples at each corner (CI run) its DC gain reads 1.1 to 5.2 dB
above them, its unity-gain frequency lies inside their range at four corners and 0.1% under it at
ss_hot, and its phase margin reads 91 to 94 deg where the loop bench reads 66 to 86 deg: the form
leaves out the folded cascode's and the class-AB control's own poles. Its slew limit, the first
stage's largest current over the Miller caps, is 6.8 V/us at ss_cold to 18.7 V/us at ff_hot (11.4
at tt); its clipping points at the corner's own supply sit 6-11 mV from VSS and 20-32 mV from VDD;
its systematic offset is -25 to +46 uV (model bench, CI run).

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
