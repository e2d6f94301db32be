# Sciburst datasheet

Sciburst is a class-AB operational amplifier with a rail-to-rail output and a
power-down pin, hard IP on SKY130 (1.8 V devices only). It buffers into the gm-C and
switched-capacitor stages of a mixed-signal chip that is powered in bursts: between bursts PD puts
it in power-down, where it draws a fraction of a microamp, and on PD's fall it must be settled to
0.1% before the next stage samples. Its main figure is that wake-up: 0.277 to 0.479 us at the five
corners (row wake, CI run below), and at most 0.504 us over 30 mismatch samples a corner (row
wake_mc), against a limit of 2 us (stretch goal 1 us).

Every figure below names its run. "CI run" means `.ci/run` on a clean clone of commit d8fa2d5
with an empty HOME (959 s on 8 cores), which runs `signoff run` on `signoff/sciburst.toml` and
`signoff/sciburst_core.toml`: every bench there simulates Magic's extraction of the drawn cell
(capacitance only; the schematic serves LVS; the command benches model and iqout run the leaves'
schematics with the extraction's capacitance added). Its verdicts: SIGNOFF PASS on both, every row
met (the three locked rows of gain, bandwidth and phase margin over 30 mismatch samples at every
corner), the three planted faults caught. The plots (below) were made at 9edab8a, whose circuit and
drawing are those of d8fa2d5 (`doc/plots/plots.md` names each plot's runs).

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | the substrate's tap as well |
| INP | input | non-inverting input; common mode from 0 to 0.5 V (every row is held at 0.5 V; two project rows hold gain and bandwidth at 0 V) |
| INN | input | inverting input |
| OUT | output | rail-to-rail class-AB output; rated load 10 kOhm to mid-supply in parallel with 5 pF; high-impedance in power-down |
| PD | input | power-down, active high, 1.8 V logic (about 8 fF of gate, doc/blocks/pdsw.md); the bias is internal |

The cell is 495.4 um wide and 131.3 um tall, 65066 um2 (signoff's figure sciburst.area_um2, CI
run). Its pins are metal3 tracks of the wiring channel above the blocks: VDD, VSS, INP, INN and PD
end at the left edge, OUT at the right edge ([layout.png](plots/layout.png)).

## Block diagram

```
            PD --[pdsw: PD buffer, early phase pde/pdeb, late phase pdl/pdlb, ties of the inter-block nets]
                                      | vbp vbn vbpc vbnc
   [bias: beta multiplier on inner nets, res_high_po, latched start-up; vbp, vbn from unit diodes] -+
 INP --+   [inpair: PMOS lvt pair,   dp  [summing: folded cascode, gp    [output: MP, MN;          OUT
 INN --+    PMOS tail]  -----------> dn   NMOS cascode mirror, ------->   per gate: Rz, switch, --->
                                          floating class-AB pair    gn    Cc; OUT-side gate]
                                          MB1/MB2 + translinear    ---->
                                          stacks]
```

- bias: a beta multiplier with a res_high_po resistor on inner nets (vbq, vnq) that no amplifier
  gate sees, large devices for a low mismatch spread; vbp and vbn from unit diodes fed by copies of
  the core; its cascode biases; and a latched start-up kick that turns itself off (doc/blocks/bias.md).
- inpair: the PMOS lvt input pair (common-centroid) and its tail.
- summing: the folded cascode (PMOS top sources, NMOS cascode mirror) whose output branch carries
  the floating class-AB pair MB1/MB2, biased by two translinear stacks; MB1, MB3 and MD2 sit in
  n-wells tied to their sources, and the P stack's sink follows a local low-VDsat diode, so the
  output's quiescent current holds at 1.62 V; the ties of the output gates gp and gn.
- output: the push-pull pair MP/MN; on each gate a nulling resistor, a switch and a MIM Miller cap,
  the caps' bottom plates joined to OUT by one transmission gate and tied to VSS in power-down.
- pdsw: the PD buffer with break-before-make phases, and the ties of the bias nets and the tail
  (doc/blocks/pdsw.md).

## Operation

**Normal operation (PD low).** Sciburst is a two-stage amplifier: the folded cascode's output drives
both output gates together through the floating class-AB pair, so MP and MN share a quiescent
current set by device ratios (the translinear loops VSG(MD1) + VSG(MD2) = VSG(MP) + VSG(MB1) and
VGS(MD3) + VGS(MD4) = VGS(MN) + VGS(MB2)) and both add their gm for signal. It is used closed loop,
as a unity-gain buffer or an inverting stage; the rows below hold it with the rated load. It draws
221 to 238 uA at tt (30 mismatch samples, row iq). The output pair's quiescent current is 80 uA at
tt; over the corners and both supply ends it stays within 41.7 uA (ss_cold, 1.62 V) and 132.1 uA
(ff_hot, 1.98 V) (project row iq_out, CI run). Its open-loop response is in
[bode.png](plots/bode.png) and its swing at 1.62 V in [swing.png](plots/swing.png) (the runs and
commit of each plot: `doc/plots/plots.md`).

**Power-down (PD high).** PD's rise first lifts the late phase pdl: the switches between each output
gate's nulling resistor and its Miller cap open, and so does the OUT-side gate SWO1/SWO2 between OUT
and the caps' bottom plates (one net, co), so each cap floats with its charge. One delay later
(about 9 ns at tt, doc/blocks/pdsw.md) the early phase pde ties every inter-block net to a rail:
vbp, vbnc and gp to VDD, vbn, vbpc, tail and gn to VSS, and co to VSS, so the isolated plates cp and
cn rest at their held voltages above VSS whatever OUT does. The output pair is off and OUT is
high-impedance: the rated load takes it to mid-supply, and another circuit may drive it anywhere
from VSS to VDD. The supply current is 0.277 uA at ff_hot (row ipd, CI run).

Held plates in power-down, on the extraction (bench wake, five corners, CI run): OUT on the rated
load; the same with OUT driven to VDD or to VSS through 100 ohm from 5 to 95 us of the 100 us off;
OUT on 5 pF alone. "Held voltage" is each cap's voltage, cp or cn over co, from 10 ns before PD
rises to 10 ns before it falls; it includes the step as PD rises (charge from the opening switches,
and the plates following co's fall to VSS), which the wake-up takes back as co returns to OUT.

| corner | held voltage change, cp / cn (mV), rated load, OUT idle or driven | the same, 5 pF alone | plates (V), lowest / highest, any case | abs(I(OUT)) with OUT driven to VDD / VSS (uA) | wake (us), the four cases |
|---|---|---|---|---|---|
| tt | -12.9 / -17.7 | -17.1 / -18.3 | 0.080 / 0.609 | 0.0002 / 0.0007 | 0.419-0.443 |
| ss_hot | -12.4 / -11.2 | -16.1 / -11.6 | 0.074 / 0.449 | 0.0010 / 0.0029 | 0.438-0.466 |
| ss_cold | -23.6 / -7.6 | -27.6 / -8.2 | 0.105 / 0.314 | 0.00004 / 0.00003 | 0.453-0.479 |
| ff_hot | +42.2 / -32.2 | +34.0 / -32.6 | 0.061 / 0.924 | 0.029 / 0.105 | 0.262-0.277 |
| ff_cold | -16.5 / -27.7 | -20.5 / -28.5 | 0.086 / 0.756 | 0.00005 / 0.00007 | 0.412-0.429 |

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
value, 0.11 to 0.14 mV of output error per 1% of excess (the model bench's K, CI run). It stays
within 0.5 mV of 0.5 V from 0.277 us (ff_hot) to 0.479 us (ss_cold) after PD's fall (row wake, CI
run). The burst bench runs the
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
| dc_gain: open-loop DC gain, rated load, OUT at VDD/2 | at least 70 dB | 85.8-88.0 dB | 76.8 dB (ff_hot; 0.54 dB) |
| ugf: unity-gain frequency, rated load | at least 8 MHz | 14.4-16.4 MHz | 9.58 MHz (ss_cold; 0.47 MHz) |
| phase_margin: unity-gain buffer, rated load | at least 55 deg | 71.7-75.2 deg | 60.8 deg (ff_cold; 1.14 deg) |
| swing_low: gain -1 with 100 kOhm, 1.62 V, where the error reaches 1% | at most 150 mV | 12.5 mV | 22.9 mV (ff_hot) |
| swing_high: the same, from VDD | at most 150 mV | 35.6 mV | 45.9 mV (ss_hot) |
| wake: PD's fall to OUT within 0.5 mV of 0.5 V, after 100 us off | at most 2 us | 0.443 us | 0.479 us (ss_cold) |
| wake_stretch (stretch) | at most 1 us | 0.443 us | 0.479 us (ss_cold) |
| iq: PD low, buffer, unloaded, 30 mismatch samples | at most 260 uA | 221-238 uA | 238.2 uA (tt) |
| ipd: PD high, rated load | at most 1 uA | - | 0.277 uA (ff_hot) |
| offset_stretch (stretch): untrimmed offset sigma, 30 samples | at most 3 mV | 2.90 mV | - |
| function_tt / function: burst cycle, failed checks | 0 | 0 | 0 (every corner) |
| startup: bias within 5% of its final current | at most 1 us | 0.289 us | 0.321 us (ss_cold) |
| model_wake: model against transistors, wake-up time | at most 15% | 4.71% | 8.17% (ff_hot) |
| dc_gain_cm0 (project row): inputs at 0 V | at least 70 dB | 87.3 dB | 77.9 dB (ff_hot) |
| ugf_cm0 (project row): inputs at 0 V | at least 8 MHz | 16.7 MHz | 11.6 MHz (ss_cold) |
| iq_out (project row): output pair's quiescent current, each corner at 1.62 and 1.98 V | 40 to 160 uA | 74.0 / 89.7 uA | 41.7 uA (ss_cold, 1.62 V); 132.1 uA (ff_hot, 1.98 V) |
| wake_mc (project row): wake against each sample's own output before power-down | at most 2 us | 0.427-0.465 us | 0.504 us (ss_cold) |
| hold_plate (project row): a held plate beyond a rail in power-down, OUT on the rated load, driven to either rail, or on 5 pF alone | at most 300 mV | 0 | 0 (every corner and case) |
| hold_drift (project row): change of each cap's held voltage, the same four cases | at most 100 mV | 17.7-18.3 mV | 42.2 mV (ff_hot) |
| hold_wake (project row): wake after OUT was driven to either rail or left on 5 pF alone | at most 2 us | 0.419-0.443 us | 0.479 us (ss_cold) |
| hold_iout (project row): abs(I(OUT)) with OUT driven to either rail | at most 1 uA | - | 0.105 uA (ff_hot) |

The drawn cell's phase margin (`signoff/sciburst_core.toml`, same run) over 30 samples: 60.9 deg
worst at ff_hot and 59.99 deg at the crossing ss, 1.62 V, -40 C, res and cap low (mean 61.6, sigma
0.73). The cell is 495.4 x 131.3 um, 65066 um2 (signoff's sciburst.area_um2), with 3067 fF of wiring
capacitance.

iq_out runs the leaves' schematics with the extraction's capacitance added and the output block on
its own supply source, since MP has no sense element in the drawn cell (doc/benches.md, iqout).
model_wake compares the model with the transistors of the extraction: the model bench's own wake-up
run simulates `sciburst` from Magic's extraction, and its block decks run the leaves' schematics
with the extraction's capacitance added. signoff labels that row "met on the schematic", because the
leaves it hands the bench have no layout of their own.

Beyond the five corners, every row was met at five crossings on the extraction, the sampled rows
over 30 samples at each (`make crossings VIEW=extracted`, doc/crossings.md, commit 4a7a52b, the
circuit and drawing of the CI run, with the wake bench still at a 20 ns step throughout): the
thinnest are a phase margin of 59.99 deg (ss, 1.62 V, -40 C, res and cap low), a gain of 72.98 dB
(ff, 1.62 V, 85 C, res and cap high) and a wake of 0.598 us (0.603 us over its samples; ss, 1.62 V,
85 C, res and cap low). The schematic view of that table is older (its commit is in the table).

## Three changes from the base two-stage op-amp

The base is the Miller two-stage op-amp of Song and Kwack, "A Simulation-Based Analog Cell
Synthesis with Improved Simulation Efficiency" (Journal of the Institute of Electronics Engineers
of Korea, 1999), section II.3 (its output stage, Fig. 8) and section IV.2 (its synthesis, Table 1):
75.45 dB, 8.25 MHz, 48 deg, 7.1 and 6.8 V/us, 3 pF, 3.3 V and 0.99 mW in a 0.6 um process. Those
figures are context only; nothing here is held to them.

1. **The first stage is a folded cascode.** The base loads its pair with a current mirror and takes
   its gain from the output resistances of its channels, which short channels lose. Here a PMOS
   pair folds into an NMOS cascode mirror, whose low fold nodes also leave the pair room for inputs
   at ground: 76.8 to 89.6 dB over the corners' 30 samples each, and 77.9 dB with the inputs at 0 V (CI run).
2. **The output is a push-pull pair behind a floating translinear class-AB control.** The base's
   output stage is a common-source device with a current-source load, whose sinking current is its
   bias. Here MB1/MB2 in the folded cascode's output branch keep MP and MN at a quiescent current set
   by device ratios, and the output sources or sinks well over a milliamp (the model bench's output
   stage DC curve with OUT held at 0.5 V: 1.32 mA sourced at tt with gn at 0.30 V, 0.68 mA at
   ss_cold; those two figures from the CI run of 8d7a50c): swing within 22.9 mV of VSS and 45.9 mV of VDD
   at 1.62 V with the rated load (CI run).
3. **Each Miller cap has a nulling resistor.** Section IV.2 of the reference notes that its 48 deg
   phase margin was limited by the Miller capacitor alone, and that a zero-cancelling resistor in
   series would raise it. Here each gate has its own: RZP (res_high_po 0.69 x 9 um) and RZN (0.69
   x 27 um), each in series with a 20 x 20 um MIM cap (0.81 pF): phase margin 60.8 to 82.6 deg over
   the corners' 30 samples each (CI run). The per-side values were first set at the crossing ss,
   1.62 V, -40 C, res and cap low (design notes entry 15); RZP went from 11 to 9 um once that
   crossing had room, for margin at the fast corners over mismatch.

A fourth change, not in the base at all, is the power-down with held Miller charge and the
break-before-make phases that make the wake-up fast.

## Noise (an estimate)

From `.noise` on the extraction, open loop with the bench's own resistors noiseless (the model
bench's `noise` deck, CI run). It is an estimate: `.noise` takes the kit's flicker and thermal
models as they are. The kit's res_high_po does make thermal noise in `.noise` (the bench checks
RZN's density against (4kTR)^0.5: ratio 1.000 at every corner).

| corner | input density at 1 kHz | at 100 kHz | unity-gain buffer's output noise, 1 Hz to 100 MHz |
|---|---|---|---|
| tt | 257 nV/sqrt(Hz) | 55.8 nV/sqrt(Hz) | 288 uV rms |
| ss_hot | 275 | 65.3 | 303 |
| ss_cold | 269 | 56.4 | 242 |
| ff_hot | 247 | 53.9 | 318 |
| ff_cold | 228 | 44.8 | 254 |

The floor above 1 MHz is about 45 nV/sqrt(Hz) at tt; the integral is dominated by it over the
buffer's bandwidth. (The integral uses the model's A(s) for the buffer's closed-loop response.)

## Distortion at 1 kHz (non-binding)

The unity-gain buffer at 1 kHz, 0.5 V peak about mid-supply into the rated load, from the output
stage's DC curve and the loop gain (doc/model.md): -110.8 dB at tt, -105.4 dB at ff_hot (the worst),
-109.8 at ss_hot, -107.3 at ss_cold, -112.4 at ff_cold (model bench, CI run). It gates nothing.

## The model and how well it matches

`model/` is a behavioural model in numpy, with its parameters from block runs at each corner
(doc/model.md). Its wake-up is integrated large-signal from the release of the Miller caps, driven
by the amplifier's own bias current (the current of the bias cell's vbp diodes) and the first
stage's current each way through the same wake-up, through the output stage's DC curve, with the
output error per unit of bias excess from block runs at two bias currents. Model bench, CI run:

| corner | transistors (extraction) | model | wake_err_pct |
|---|---|---|---|
| tt | 0.443 us | 0.422 us | 4.71% |
| ss_hot | 0.465 us | 0.437 us | 6.16% |
| ss_cold | 0.479 us | 0.460 us | 3.80% |
| ff_hot | 0.276 us | 0.254 us | 8.17% |
| ff_cold | 0.429 us | 0.418 us | 2.42% |

(The model bench's transistor run takes a 5 ns time step; the bench wake takes at most 20 ns in
its wake-up window, and reads 0.443 us at tt too.) The model settles 2-8% early at every corner. At ff_hot the transistors, recovering from their undershoot, overshoot and ring, which the
model's recovery does not (design notes entry 36).

Its small-signal part, the two-pole Miller form with the zero, is the rough part of the model:
against the ac and loop benches' 30 samples at each corner (CI run) its DC gain reads 0.8 to 5.3 dB
above them, its unity-gain frequency lies inside their range at four corners and 0.5% under it at
ss_hot, and its phase margin reads 89 to 92 deg where the loop bench reads 61 to 83 deg: the form leaves out the folded cascode's and the class-AB control's own
poles. Its slew limit, the first stage's largest current over the Miller caps, is 7.5 V/us at
ss_cold to 20.6 V/us at ff_hot (12.6 at tt); its clipping points at the corner's own supply sit 6-11
mV from VSS and 20-32 mV from VDD; its systematic offset is -26 to +88 uV (model bench, CI run).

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
