# Sciburst

Sciburst is a class-AB operational amplifier with a rail-to-rail output and a power-down pin, hard IP
on SKY130 (1.8 V devices). It buffers into the gm-C and switched-capacitor stages of a mixed-signal
chip that is powered in bursts; its main figure is the wake-up from power-down to 0.1% settling,
2 us at the worst corner (1 us as a stretch goal).

- Pins: `VDD VSS INP INN OUT PD`. PD is an active-high 1.8 V logic pin; the bias is internal.
- Supply 1.62-1.98 V, -40 to 85 C; input common mode from ground to 0.5 V; rated load 10 kOhm to
  mid-supply in parallel with 5 pF.
- While PD is high the output is high-impedance and every internal node is tied to a rail, except the
  isolated plates of the two Miller capacitors, which keep their charge.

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

The technique that sets it apart: the output pair MP/MN is driven through a floating class-AB pair
(MB1/MB2) in the folded cascode's output branch, biased by two translinear stacks, so the quiescent
current of the output is set by device ratios and the two output gates move together for signal.

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit ec1bc62 with an empty
HOME, all cells simulated as schematics (xschem netlists with junction areas and the top's estimated
wire loads; no layout exists yet). "tt" is the typical corner (1.8 V, 27 C); "worst" is the worst of
the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold) where the row runs at all of them. The signoff
verdict of that run was SIGNOFF OPEN: every row met except model_wake, whose model is not built.

| row | limit | tt | worst (where) | status |
|---|---|---|---|---|
| dc_gain: open-loop gain, rated load, OUT at VDD/2 | at least 70 dB | 81.5 dB | 74.0 dB (ss_cold) | met, schematic |
| ugf: unity-gain frequency | at least 8 MHz | 14.2 MHz | 8.76 MHz (ss_cold) | met, schematic |
| phase_margin: unity-gain buffer | at least 55 deg | 74.7 deg | 64.8 deg (ff_hot) | met, schematic |
| swing_low at 1.62 V (gain -1, 100 kOhm) | at most 150 mV | 12.5 mV | 20.9 mV (ff_hot) | met, schematic |
| swing_high at 1.62 V | at most 150 mV | 35.4 mV | 44.8 mV (ss_hot) | met, schematic |
| wake: PD fall to 0.1% of 0.5 V | at most 2 us | 0.295 us | 0.295 us (tt) | met, schematic |
| wake_stretch | at most 1 us | 0.295 us | 0.295 us (tt) | met (stretch), schematic |
| iq at tt, 30 mismatch samples | at most 260 uA | 172-213 uA | 213 uA (sample 16) | met, schematic |
| ipd at ff_hot | at most 1 uA | - | 0.213 uA (ff_hot) | met, schematic |
| offset_stretch: sigma of 30 samples at tt | at most 3 mV | 2.88 mV | - | met (stretch), schematic |
| function_tt: burst cycle, failed checks | 0 | 0 | - | met, schematic |
| function: burst cycle at every corner | 0 | 0 | 0 | met, schematic |
| startup: bias within 5% of final | at most 1 us | 0.164 us | 0.170 us (ss_cold) | met, schematic |
| model_wake: model against transistors | at most 15% | - | - | not built (pending) |
| dc_gain_cm0 (project row): inputs at 0 V | at least 70 dB | 81.9 dB | 74.8 dB (ss_cold) | met, schematic |
| ugf_cm0 (project row): inputs at 0 V | at least 8 MHz | 15.2 MHz | 9.59 MHz (ss_cold) | met, schematic |

Not built yet, and standing in `signoff/pending`: the layout (so no row is yet on an extracted
netlist, as the specification requires), the numpy model and its row, the datasheet, the crossing
runs, the layout fault and the model-moving circuit fault. CI took 60 s in that run (8 cores).

## Running it

The main job, the burst cycle at the typical corner (wake, 0.5-0.25-0.5 V steps, power-down with
every tie checked, second wake), printing its figures:

    make burst

The tests, as CI runs them (`make netlist`, pytest, then `signoff run` on every configuration in
`signoff/`):

    make test

`signoff` is a tool this project needs (installed on the machine; `signoff help`): it is the
project's sign-off and the project writes no check of its own for what it judges. Its last line is
the verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means everything that failed stands
in `signoff/pending`, which CI prints. The other tools: ngspice, xschem (the kit's xschemrc), Python 3
with pytest, and the SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

| path | what |
|---|---|
| `xschem/*.sch` | the five leaf cells. inpair, summing and output are typed out by `xschem/src/make_sch.py` from the hand-written device lists `xschem/src/CELL.devices` (each device with the reason for its size); bias and pdsw are hand-written schematics |
| `netlist/sciburst.spice` | the hand-written top (no wire loads: every bench simulates the drawn cell's extraction) |
| `layout/` | Magic Tcl: one script a layout block (`bias`, `pdsw`, `inpair`, `summing`, `output`) with the kit's device generators, and `sciburst.tcl`, which places the blocks and wires them by explicit paths (`make layout`, into `build/layout/`) |
| `benches/` | plain ngspice decks, one per figure, the swing bench's post script, and the crossing runs (`crossings.toml`, `crossings.py`; `make crossings`, outside CI) |
| `signoff/` | `sciburst.toml` (the drawn cell, the leaves for block benches, benches, faults, project rows), `sciburst_core.toml` (the drawn cell's DRC, LVS and phase margin at its thinnest corners, with the layout fault), `sciburst.limits.toml` (the locked rows, an exact copy), `pending` |
| `sizing/` | the sizing tool (current-mirror generator, first-cut equations) |
| `tests/` | pytest: sizing, bench measurements on a behavioural stand-in, the power-down probe list; `tests/faults/` holds the planted faults |
| `doc/` | design notes (failures, causes, fixes), the review table (`design_review.rst`), sizing, benches, the crossing table, blocks (bias, pdsw), attempts at limits |
