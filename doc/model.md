# Sciburst's model

Hand-written. `model/` holds a behavioural model of the amplifier in numpy (`model/equations.py`,
which reads like its equations), the block decks that give its parameters (`model/decks/`), and
the command bench `model` (`model/bench.py`) that signoff runs at each corner of
`signoff/sciburst.toml`. The row model_wake holds the model's wake-up time within 15% of the
transistors' at every corner.

## What the bench runs

signoff gives the bench the corner's models in `$SIGNOFF_HEADER` and, in `$SIGNOFF_NETLIST`, the
five leaves (their schematics) and `sciburst` (Magic's flat extraction of the drawn cell). The bench
refuses a netlist whose `sciburst` lacks the extracted capacitance of gp, gn, cp, cn and OUT. Every
block deck assembles the leaves it needs as in the top, and adds every extracted capacitance of the
drawn cell, renamed to the leaves' nets (`xsum_pa` is `xsum.pa`); an end on a net that the deck lacks
goes to ground (design review L2). Benches share no results, so the bench runs all of these itself,
one after the other, in `$SIGNOFF_DIR`.

| deck | set-up | gives |
|---|---|---|
| `passives` | the Miller caps and nulling resistors at their netlisted sizes (read from the output leaf), alone | Ccp, Ccn, Rzp, Rzn |
| `output_dc` | all five leaves; OUT held at 0.5 V, inputs at 0.5 V; a source sets gn, the class-AB control sets gp | the output stage's DC curve F (current into OUT against the drive vg = (gp + gn)/2); the drive node's admittance (R1, C1 + Cc); the most it sources and sinks against OUT (clipping) |
| `first_stage` | bias, pdsw, inpair, summing; gp and gn held at their quiescent voltages; PD falls at 5 us | the amplifier's bias current x(t), the current of the bias cell's vbp diodes (MPa, MPb; device probes, the leaves being schematics) over its final value: since the third round the bias cell feeds vbp through copies of its inner core, and vbp's current lags the core's current across the bias cell's resistor by up to 0.15 us; the caps' release (pdl's fall); the class-AB control's bias vsp, vsn; the same wake-up with the inputs 0.2 V apart each way: the stage's largest current each way, c_pos(t), c_neg(t); then its DC transfer T(vin), gm1, the tail current and the systematic offset |
| `bias_step` | all five leaves as a buffer, rated load; a bench switch puts 500 kOhm across the bias resistor at 3 us and takes it off at 6 us | K: OUT's error over the excess of the vbp diodes' current in each step's tail, at the two bias currents (up and down agree within 2% at every corner, model bench, extracted, third round) |
| `res_noise` | RZN alone, fed by a noiseless current | that res_high_po makes thermal noise in `.noise`: its density over (4kTR)^0.5 (1.000 at every corner) |
| `noise` | the extraction, open loop as in the bench ac, the bench's resistors noiseless | the input-referred density from `.noise` |
| `amp_wake` | the extraction, the bench wake's set-up (5 ns step in place of 20 ns) | the transistors' OUT from PD's fall, and the plates' voltage over their bottom plates co (on VSS in power-down, on OUT once the OUT-side gate closes) at the release (the held charge) |

## The equations

Small signal, the Miller two-stage with a nulling resistor, with vg the mean of the output gates:

    A(s) = A0 (1 - s/z) / ((1 + s/p1)(1 + s/p2))
    A0 = gm1 R1 Gm2 RL,  p1 = 1/(R1 Gm2 RL Cc),  p2 = Gm2 Cc / (C1 CL + Cc (C1 + CL)),  z = 1/(Cc (1/Gm2 - Rz))

Large signal: slew at I_tail/Cc; clipping where the fully driven output stage no longer carries the
rated load's current; offset, the systematic part, where T(vin) = 0.

Noise: the `.noise` density, and its integral through the buffer's A/(1 + A). It is an estimate:
the printed figures say so.

Distortion at 1 kHz: the buffer's output sine at 0.5 V peak about VDD/2 needs a load current that
the output stage's DC curve, inverted, turns into a drive vg(t); each harmonic Vg_k of it takes an
input error Vg_k |1/R1 + j k w (C1 + Cc)| / gm1, which is the output's distortion. The figure is
printed and gates nothing.

Wake-up (design review L3): a serial delay, slew and small-signal step cannot come within 15%. The
model integrates, from the release of the Miller caps, three states (drive vg, plate vx, OUT vo):

    i1  = T(vin)/max|T| * (c_pos(t) if T > 0 else c_neg(t)) + i_rest(t),   vin = vo - v_INP - K eps(t)
    C1 dvg/dt = i1 - (vg - vx)/Rz - (vg - vg_q)/R1
    Cc d(vx - vo)/dt = (vg - vx)/Rz
    CL dvo/dt = s(t) F(vg) + (vg - vx)/Rz - (vo - VDD/2)/RL

with vo and vx - vo at the release taken from the held charge, vg before it at the rails' mean, eps(t)
the bias current's excess over its final value once it has first reached it, i_rest(t) the first
stage's own output current at zero input (INN = INP, the output gates held, the same block run)
less its final value, from the same moment on, and s(t) how far the class-AB control's own bias has
come. i_rest carries the cascode gates' settling (vbpc, vbnc) to OUT; it was added when the bias
cell's vbp kick was weakened against the wake inrush (design notes entry 44): vbpc then still
settled at ff_hot while OUT was in its band's reach, and the model without it read 29% early there
(model bench, extracted, 63d9956: 0.229 against 0.323 us). With it, taken from the moment the bias
first reaches its final value (taken from PD's fall it read 18.6% late at ss_hot and ss_cold, where
the stage is still slewing then), the same bench on the same circuit reads wake_err_pct 9.17% (tt),
5.60% (ss_hot), 9.24% (ss_cold), 4.42% (ff_hot), 4.05% (ff_cold): the model now settles 4-9% late. The wake-up time is the last exit from 0.5 V +- 0.5 mV, as in
the bench wake; wake_err_pct is |model - transistors| over the transistors'.

The form was checked at tt and ss_cold, and at the other three corners, before it was frozen; the
forms that missed are in design notes entry 20.

## What it matches and what it does not

The figures of the model bench at every corner, and the row model_wake, are in the datasheet
(`doc/datasheet.md`), from the CI run of 5c4ef63: wake_err_pct 11.68% (tt), 2.31% (ss_hot), 8.28%
(ss_cold), 0.67% (ff_hot), 3.72% (ff_cold); the model settles 2% early at ss_hot and 1-12% late at
the other corners. Where the model is not the amplifier (same run; the small-signal comparison
against the ac and loop benches' 30 mismatch samples at each corner):

- Its small-signal part: its DC gain reads 1.1 to 5.2 dB above the samples, its unity-gain
  frequency lies inside their range at four corners and 0.1% under it at ss_hot, and its phase
  margin reads 91-94 deg where the loop bench reads 66-86 deg. The two-pole form
  with a left-half-plane zero (Rz above 1/Gm2) leaves out the folded cascode's and the class-AB
  control's own poles, and gives each gate's Rz one mean value.
- In the wake-up at ff_hot the transistors undershoot to 0.32 V, where the model goes down to
  0.01 V; both then overshoot 0.5 V (by 36 and 29 mV), and the transistors' last millivolts follow
  the cascode biases' settling, which i_rest(t) carries (model bench, CI run of 5c4ef63; design
  notes entries 36 and 44).
- Since the bias cell feeds vbp through copies of its inner core, the model's bias drive is the
  current of the vbp diodes, not the core's current across the bias cell's resistor, which leads it by up to 0.15 us;
  driven by the core's current the model missed by 15-17% at three corners (design notes entry 36).
- With the planted fault tail_half_width (tail current 0.59 of its design value), model_wake read
  20.3% at ss_cold (model bench on a faulted copy of 3110da4): the form is checked on the design, not
  on every circuit.
