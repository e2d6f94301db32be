# Sciburst

Sciburst is a class-AB operational amplifier with a rail-to-rail output and a power-down pin, hard IP
on SKY130 (1.8 V devices). It buffers into the gm-C and switched-capacitor stages of a mixed-signal
chip that is powered in bursts; its main figure is the wake-up from power-down to 0.1% settling,
2 us at the worst corner (1 us as a stretch goal).

- Pins: `VDD VSS INP INN OUT PD`. PD is an active-high 1.8 V logic pin; the bias is internal.
- Supply 1.62-1.98 V, -40 to 85 C; input common mode from ground to 0.5 V; rated load 10 kOhm to
  mid-supply in parallel with 5 pF.
- While PD is high the output is high-impedance (another circuit may drive it anywhere from VSS to
  VDD) and every internal node is tied to a rail, except the isolated plates of the two Miller
  capacitors, which keep their charge; the caps' bottom plates are tied to VSS, not left on OUT.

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

The technique that sets it apart: the output pair MP/MN is driven through a floating class-AB pair
(MB1/MB2) in the folded cascode's output branch, biased by two translinear stacks, so the quiescent
current of the output is set by device ratios and the two output gates move together for signal.

## Results

Every figure in this table comes from one run: `.ci/run` on a clean clone of commit 5c4ef63 with an
empty HOME (CI=true, 8 cores, 1066 s), which runs `make test`: pytest, then `signoff run` on both
configurations. Every bench there simulates Magic's extraction of the drawn cell (wiring
capacitance; the schematic serves LVS; the command benches model and iqout run the leaves'
schematics with the extraction's capacitance added, which signoff labels "on the schematic").
Verdicts: SIGNOFF PASS for `signoff/sciburst.toml` (its spec check: 22 of 22 items passed; both
planted circuit faults caught; of the stretch rows, which gate nothing, inrush_goal missed, see below) and for `signoff/sciburst_core.toml`
(DRC, LVS, the drawn cell's phase margin, the layout fault caught). Corners: tt (1.8 V, 27 C),
ss_hot and ss_cold (1.62 V, 85 and -40 C, res and cap high), ff_hot and ff_cold (1.98 V, 85 and
-40 C, res and cap low). "Worst" is signoff's worst value over all the row's runs; a row with samples
holds 30 fixed-seed mismatch samples at each corner. The clean-clone CI of 112e59a (the same
circuit and benches, after a review's tidying of texts and the model's netlist reader) took 959 s,
SIGNOFF PASS on both, with every row's values the same.

| row | limit | tt | worst (where) |
|---|---|---|---|
| dc_gain: open-loop gain, rated load, OUT at VDD/2, 30 samples a corner | at least 70 dB | 85.5-87.6 dB | 73.0 dB (ff_hot sample 30; sigma 0.81 dB there) |
| ugf: unity-gain frequency, 30 samples a corner | at least 8 MHz | 13.3-15.1 MHz | 9.27 MHz (ss_cold sample 12; sigma 0.41 MHz) |
| phase_margin: unity-gain buffer, rated load, 30 samples a corner | at least 55 deg | 77.6-79.9 deg | 66.4 deg (ff_hot sample 24; sigma 0.51 deg) |
| phase_margin_cap (project row): the same with 5 pF alone, no resistor, 30 samples a corner | at least 55 deg | 68.2-70.4 deg | 58.7 deg (ff_hot sample 24; sigma 0.44 deg) |
| swing_low at 1.62 V (gain -1, 100 kOhm) | at most 150 mV | 12.6 mV | 22.8 mV (ff_hot) |
| swing_high at 1.62 V | at most 150 mV | 35.6 mV | 45.9 mV (ss_hot) |
| wake: PD's fall to OUT within 0.1% of 0.5 V | at most 2 us | 0.410 us | 0.558 us (ss_hot) |
| wake_stretch | at most 1 us | 0.410 us | 0.558 us (ss_hot), met |
| iq: 30 samples at tt | at most 260 uA | 222.9-245.9 uA | 245.9 uA (tt sample 28) |
| ipd at ff_hot | at most 1 uA | - | 0.295 uA (ff_hot) |
| offset_stretch: sigma of 30 samples at tt | at most 3 mV | 2.79 mV | 2.79 mV, met |
| function_tt, function: burst cycle, failed checks | 0 | 0 | 0 (every corner) |
| startup: bias within 5% of its final current | at most 1 us | 0.282 us | 0.319 us (ss_cold) |
| model_wake: model against transistors | at most 15% | 11.7% | 11.7% (tt) |
| dc_gain_cm0 (project row): inputs at 0 V | at least 70 dB | 87.1 dB | 74.8 dB (ff_hot) |
| ugf_cm0 (project row): inputs at 0 V | at least 8 MHz | 15.4 MHz | 11.1 MHz (ss_cold) |
| iq_out (project row): output pair's quiescent current, 1.62 and 1.98 V, 30 samples at each corner and supply | 40 to 160 uA | 66.9-81.5 / 79.8-96.1 uA | 43.4 uA (ss_cold, 1.62 V, sample 18; sigma 2.39 uA); 126.4 uA (ff_hot, 1.98 V, sample 22; sigma 3.94 uA) |
| wake_mc (project row): wake against each sample's own output, 30 samples a corner | at most 2 us | 0.398-0.451 us | 0.572 us (ss_hot sample 26) |
| hold_plate (project row): a held plate beyond a rail in power-down; OUT on the rated load, driven to VDD or VSS through 100 ohm, or on 5 pF alone | at most 300 mV | 0 | 0 (every corner and case) |
| hold_drift (project row): change of each Miller cap's held voltage, same four cases | at most 100 mV | 16.1-16.7 mV | 48.2 mV (ff_hot, rated load) |
| hold_wake (project row): wake after OUT was driven or left on 5 pF alone | at most 2 us | 0.386-0.410 us | 0.558 us (ss_hot, OUT driven) |
| hold_iout (project row): abs(I(OUT)) with OUT driven, ff_hot | at most 1 uA | - | 0.105 uA (OUT driven to VSS) |
| inrush (project row): peak supply current in the 2 us after PD's fall over the settled supply current, rated load | at most 2x | 1.13x | 1.54x (ff_cold) |
| inrush_goal (stretch) | at most 1.5x | 1.13x | 1.54x (ff_cold), missed (signoff/pending) |
| phase_margin_drawn (`sciburst_core`): 30 samples at tt, ss_cold, ff_hot and the crossing ss, 1.62 V, -40 C, res and cap low | at least 55 deg | 77.6-79.9 deg | 65.9 deg (the crossing, sample 28; mean 67.0, sigma 0.52) |

The drawn cell: 498.6 x 140.1 um, 69856 um2 (signoff's sciburst.area_um2), 3221 fF of wiring
capacitance, zero DRC errors in Magic and KLayout, LVS matched (same run). Beyond the five corners:
`doc/crossings.md` (five crossings, extracted). Open items: `signoff/pending`, printed by CI; it
holds no row of the specification that is built and missed, and lists the parts of the plan not yet
built (the second cell sciburst_rri, the compact floorplan), the wake inrush's 1.5x goal at ff_cold
and the cascodes' headroom at ff_hot. Design history: `doc/design-notes.md`; the review findings and
what covers each: `doc/design_review.rst`.

## Running it

The main job, the burst cycle at the typical corner (wake, 0.5-0.25-0.5 V steps, power-down with
every tie checked, second wake), printing its figures:

    make burst

The drawn cell (Magic, into `build/layout/`), and the tests as CI runs them (`make netlist layout`,
pytest, then `signoff run` on every configuration in `signoff/`):

    make layout
    make test

Outside CI, each block's shortest bench at the crossings, written to `doc/crossings.md`, and the
datasheet's plots (`doc/plots/`, from simulations of the extraction; needs matplotlib, which it does not install):

    make crossings                  # schematic
    make crossings VIEW=extracted   # the drawn cell's extraction
    make datasheet

The model at one corner, with every figure it prints:

    signoff sim signoff/sciburst.toml model --corner tt

`signoff` is a tool this project needs (installed on the machine; `signoff help`): it is the
project's sign-off and the project writes no check of its own for what it judges. Its last line is
the verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means everything that failed stands
in `signoff/pending`, which CI prints. The other tools: ngspice, xschem (the kit's xschemrc), Magic (the
kit's magicrc), Python 3 with pytest and numpy (matplotlib for `make datasheet` only), and the
SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

| path | what |
|---|---|
| `xschem/*.sch` | the five leaf cells. inpair, summing and output are typed out by `xschem/src/make_sch.py` from the hand-written device lists `xschem/src/CELL.devices` (each device with the reason for its size); bias and pdsw are hand-written schematics |
| `netlist/sciburst.spice` | the hand-written top (no wire loads: every bench simulates the drawn cell's extraction) |
| `layout/` | Magic Tcl: one script a layout block (`bias`, `pdsw`, `inpair`, `summing`, `output`) with the kit's device generators, `draw.tcl` (the drawing procs and terminal readers that `bias.tcl` and `pdsw.tcl` share), `centred.tcl` (the procs that `inpair.tcl` and `summing.tcl` share: shapes, vias, devices placed by their diffusion's centre, tap rings), and `sciburst.tcl`, which places the blocks and wires them by explicit paths (`make layout`, into `build/layout/`) |
| `benches/` | plain ngspice decks, one per figure, the swing bench's post script, the command bench `iqout` (`iqout.py` with its deck `iqout.sp`: the output pair's quiescent current, the leaves with the extraction's capacitance), the crossing runs (`crossings.toml`, `crossings.py`; `make crossings`, outside CI) and the plot-only configuration (`plots.toml`, `plot_bode.sp`; `make datasheet`) |
| `signoff/` | `sciburst.toml` (the drawn cell, the leaves for block benches, benches, faults, project rows), `sciburst_core.toml` (the drawn cell's DRC, LVS and phase margin at its thinnest corners, with the layout fault), `sciburst.limits.toml` (the locked rows, an exact copy), `pending` |
| `model/` | the behavioural model: `equations.py` (numpy), `decks/` (its block decks), `runs.py` (runs them through the sizing tool's ngspice runner and reads their records with `benches/benchdata.py`), `bench.py` (the command bench `model`) |
| `sizing/` | the sizing tool (current-mirror generator, first-cut equations) |
| `tests/` | pytest: sizing, the model's equations and readers, bench measurements on a behavioural stand-in (and the iqout bench on stand-ins of the leaves), the power-down probe list; `tests/faults/` holds the planted faults |
| `doc/` | the datasheet (`datasheet.md`) and its plots (`plots/`, made by `plots/make_plots.py`), the model, design notes (failures, causes, fixes), the review table (`design_review.rst`), sizing, benches, the crossing table, blocks (bias, pdsw), attempts at limits |
