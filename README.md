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

Every row figure below comes from one run: `.ci/run` on a clean clone of commit 8d7a50c with an
empty HOME, which runs `signoff run signoff/sciburst.toml`: every bench simulates the extracted
netlist of the drawn cell (Magic extraction with its wiring capacitance; the schematic is used for
LVS only). "tt" is the typical corner (1.8 V, 27 C); "worst" is the worst of the five corners (tt,
ss_hot, ss_cold, ff_hot, ff_cold) where the row runs at all of them. That run's verdict for
`signoff/sciburst.toml` was SIGNOFF PASS: every row met, and both planted circuit faults caught.
The datasheet, `doc/datasheet.md`, gives the same table from the same run.

| row | limit | tt | worst (where) | status |
|---|---|---|---|---|
| dc_gain: open-loop gain, rated load, OUT at VDD/2 | at least 70 dB | 82.7 dB | 71.9 dB (ss_cold) | met, extracted |
| ugf: unity-gain frequency | at least 8 MHz | 16.4 MHz | 8.40 MHz (ss_cold) | met, extracted |
| phase_margin: unity-gain buffer | at least 55 deg | 71.9 deg | 57.6 deg (ff_hot) | met, extracted |
| swing_low at 1.62 V (gain -1, 100 kOhm) | at most 150 mV | 12.9 mV | 21.5 mV (ff_hot) | met, extracted |
| swing_high at 1.62 V | at most 150 mV | 35.5 mV | 45.7 mV (ss_hot) | met, extracted |
| wake: PD fall to 0.1% of 0.5 V | at most 2 us | 0.404 us | 0.404 us (tt) | met, extracted |
| wake_stretch | at most 1 us | 0.404 us | 0.404 us (tt) | met (stretch), extracted |
| iq at tt, 30 mismatch samples | at most 260 uA | 180-211 uA | 211 uA (sample 30) | met, extracted |
| ipd at ff_hot | at most 1 uA | - | 0.280 uA (ff_hot) | met, extracted |
| offset_stretch: sigma of 30 samples at tt | at most 3 mV | 2.37 mV | - | met (stretch), extracted |
| function_tt: burst cycle, failed checks | 0 | 0 | - | met, extracted |
| function: burst cycle at every corner | 0 | 0 | 0 | met, extracted |
| startup: bias within 5% of final | at most 1 us | 0.251 us | 0.271 us (ss_cold) | met, extracted |
| model_wake: model against transistors | at most 15% | 0.04% | 4.70% (ss_cold) | met; transistors on the extraction, signoff labels it "on the schematic" (its leaves have no layout) |
| dc_gain_cm0 (project row): inputs at 0 V | at least 70 dB | 83.1 dB | 72.7 dB (ss_cold) | met, extracted |
| ugf_cm0 (project row): inputs at 0 V | at least 8 MHz | 17.8 MHz | 9.23 MHz (ss_cold) | met, extracted |

The planted faults of that run: startup_left_on (the start-up kick wired on, in the bias schematic
and in `layout/bias.tcl`) fails spec:startup on the extraction; tail_half_width (the input pair's
tail source drawn at half its width, in the inpair schematic and in `layout/inpair.tcl`) fails
spec:ugf; pair_drain_via_missing (a missing via on a pair finger's drain in `layout/inpair.tcl`)
fails LVS in `signoff/sciburst_core.toml`. Each was caught.

The model (`model/`, `doc/model.md`): numpy equations with their parameters from block runs at each
corner, run by the command bench `model`. Its wake-up time against the transistors': 0.04% at tt,
2.31% at ss_hot, 4.70% at ss_cold, 4.46% at ff_hot, 2.51% at ff_cold. Its noise estimate at tt:
254 nV/sqrt(Hz) at 1 kHz, 55 nV/sqrt(Hz) at 100 kHz, 299 uV rms at the buffer's output; its 1 kHz
distortion of the buffer (0.5 V peak, gates nothing): -105.8 dB at tt, -99.8 dB at ss_cold. Its
small-signal form is rough: its phase margin reads 81-96 deg where the loop bench reads 58-81 deg.

The drawn cell, from `signoff run signoff/sciburst_core.toml` in the same CI run: 409.8 um wide and
127.4 um tall (its bounding box in Magic), 52272 um2 (signoff's figure sciburst.area_um2); zero DRC
errors in Magic and in KLayout, LVS matched, and phase margin on the extraction 71.9 deg at tt, 76.6
at ss_cold, 57.6 at ff_hot and 56.8 at the crossing ss, 1.62 V, -40 C, res and cap low: SIGNOFF
PASS; wiring capacitance 2470 fF (sciburst.wiring_fF). The cell is one row of blocks under a wiring channel, which leaves empty area above the
shorter blocks.

The crossings beyond the five corners (`make crossings`, outside CI, both views in
`doc/crossings.md`, commit 0bc1494; the circuit and the drawing are unchanged since): every row met
on the schematic and on the extraction. The thinnest: phase margin 56.85 deg (extracted) at ss,
1.62 V, -40 C, res and cap low; ugf 11.07 MHz (extracted) at ff, 1.62 V, -40 C, res and cap high;
wake 0.497 us (extracted) at ff, 1.62 V, 85 C, res and cap high.

A second clean-clone CI run, of 5759412 (the datasheet and its plots landed), gave the same figure
at every row, corner and sample, SIGNOFF PASS on both configurations, and every fault caught, in
2110 s. A third, of f4532ae (the review's mends to the model's code), gave the same again except
model_wake at tt, 0.0411322% against 0.0411306% (the quiescent drive now read from the deck's own
crossing), in 1748 s.

`signoff/pending` is empty of rows: nothing of the specification is unmet or unbuilt. CI took 1954 s
in the run of 8d7a50c (8 cores); most of it is the startup_left_on fault at ff_cold, where the faulted
amplifier rings and the 104 us start-up transient runs on a nanosecond time step.

## Running it

The main job, the burst cycle at the typical corner (wake, 0.5-0.25-0.5 V steps, power-down with
every tie checked, second wake), printing its figures:

    make burst

The drawn cell (Magic, into `build/layout/`), and the tests as CI runs them (`make netlist layout`,
pytest, then `signoff run` on every configuration in `signoff/`):

    make layout
    make test

Outside CI, each block's shortest bench at the crossings, written to `doc/crossings.md`, and the
datasheet's plots (`doc/plots/`, from simulations of the extraction; installs matplotlib):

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
| `benches/` | plain ngspice decks, one per figure, the swing bench's post script, the crossing runs (`crossings.toml`, `crossings.py`; `make crossings`, outside CI) and the plot-only configuration (`plots.toml`, `plot_bode.sp`; `make datasheet`) |
| `signoff/` | `sciburst.toml` (the drawn cell, the leaves for block benches, benches, faults, project rows), `sciburst_core.toml` (the drawn cell's DRC, LVS and phase margin at its thinnest corners, with the layout fault), `sciburst.limits.toml` (the locked rows, an exact copy), `pending` |
| `model/` | the behavioural model: `equations.py` (numpy), `decks/` (its block decks), `runs.py` (runs them through the sizing tool's ngspice runner and reads their records with `benches/benchdata.py`), `bench.py` (the command bench `model`) |
| `sizing/` | the sizing tool (current-mirror generator, first-cut equations) |
| `tests/` | pytest: sizing, the model's equations and readers, bench measurements on a behavioural stand-in, the power-down probe list; `tests/faults/` holds the planted faults |
| `doc/` | the datasheet (`datasheet.md`) and its plots (`plots/`, made by `plots/make_plots.py`), the model, design notes (failures, causes, fixes), the review table (`design_review.rst`), sizing, benches, the crossing table, blocks (bias, pdsw), attempts at limits |
