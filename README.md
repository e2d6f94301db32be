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
   [bias: beta multiplier on inner nets, res_high_po, latched start-up; vbp, vbn from unit diodes] -+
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

Every figure below comes from one run: `.ci/run` on a clean clone of commit f25e95e with an empty
HOME (CI=true, 8 cores, 540 s), which runs `signoff run` on both configurations: every bench
simulates the extracted netlist of the drawn cell (Magic extraction with its wiring capacitance; the
schematic is used for LVS, and the command benches model and iqout run the leaves' schematics with
the extraction's capacitance added). Its verdicts: SIGNOFF PASS for `signoff/sciburst.toml` (16 of
16 rows met, both planted circuit faults caught) and for `signoff/sciburst_core.toml` (DRC, LVS,
the drawn cell's phase margin over 30 samples at four corners, the layout fault caught).
"tt" is the typical corner (1.8 V, 27 C); "nominal worst" is the worst of the five corners (tt,
ss_hot, ss_cold, ff_hot, ff_cold) without mismatch; "worst sample" is the worst of the 30 fixed-seed
mismatch samples that the row holds at each of its corners. The nominal figures of the three sampled
locked rows are the same run's decks with the mismatch switch off (ngspice, outside signoff).

| row | limit | tt | nominal worst (corner) | worst sample (corner; sigma there) | status |
|---|---|---|---|---|---|
| dc_gain: open-loop gain, rated load, OUT at VDD/2 | at least 70 dB | 87.1 dB | 78.0 dB (ff_hot) | 76.5 dB (ff_hot; 0.73 dB) | met |
| ugf: unity-gain frequency | at least 8 MHz | 15.8 MHz | 10.3 MHz (ss_cold) | 9.43 MHz (ss_cold; 0.44 MHz) | met |
| phase_margin: unity-gain buffer | at least 55 deg | 73.8 deg | 61.0 deg (ff_hot) | 59.1 deg (ff_cold; 1.22 deg) | met |
| swing_low at 1.62 V (gain -1, 100 kOhm) | at most 150 mV | 12.7 mV | 23.1 mV (ff_hot) | - | met |
| swing_high at 1.62 V | at most 150 mV | 35.6 mV | 45.9 mV (ss_hot) | - | met |
| wake: PD fall to 0.1% of 0.5 V | at most 2 us | 0.454 us | 0.483 us (ss_hot) | - | met |
| wake_stretch | at most 1 us | 0.454 us | 0.483 us (ss_hot) | - | met (stretch) |
| iq at tt, 30 mismatch samples | at most 260 uA | 218.8-238.0 uA | - | 238.0 uA (tt) | met |
| ipd at ff_hot | at most 1 uA | - | 0.301 uA (ff_hot) | - | met |
| offset_stretch: sigma of 30 samples at tt | at most 3 mV | 2.95 mV | - | - | met (stretch) |
| function_tt, function: burst cycle, failed checks | 0 | 0 | 0 (every corner) | - | met |
| startup: bias within 5% of final | at most 1 us | 0.283 us | 0.334 us (ss_cold) | - | met |
| model_wake: model against transistors | at most 15% | 5.56% | 6.87% (ss_hot) | - | met (signoff labels it "on the schematic": the model's leaves have no layout) |
| dc_gain_cm0 (project row): inputs at 0 V | at least 70 dB | 87.3 dB | 77.9 dB (ff_hot) | - | met |
| ugf_cm0 (project row): inputs at 0 V | at least 8 MHz | 17.2 MHz | 11.5 MHz (ss_cold) | - | met |
| iq_out (project row): output pair's quiescent current, 1.62 and 1.98 V | 40 to 160 uA | 74.0 / 89.7 uA | 41.7 uA (ss_cold, 1.62 V); 132.1 uA (ff_hot, 1.98 V) | - | met |
| wake_mc (project row): wake against each sample's own output, 30 samples a corner | at most 2 us | 0.443-0.472 us | - | 0.513 us (ss_hot) | met |

The drawn cell (`signoff/sciburst_core.toml`, same run): 495.4 um wide and 131.3 um tall, 65066 um2
(signoff's figure sciburst.area_um2), wiring capacitance 3022 fF; zero DRC errors in Magic and in
KLayout, LVS matched; phase margin over 30 samples: 59.3 deg worst at ff_hot (mean 61.1, sigma 0.86),
61.2 deg worst at the crossing ss, 1.62 V, -40 C, res and cap low (mean 62.5, sigma 0.65).

The planted faults of that run: startup_left_on (the start-up kick's gate wired to VDD, in the bias
schematic and in `layout/bias.tcl`) fails spec:startup at every corner; tail_half_width (the input
pair's tail source drawn at half its width, schematic and layout) fails spec:ugf;
pair_drain_via_missing (a missing via on a pair finger's drain in `layout/inpair.tcl`) fails LVS.

The crossings beyond the five corners (`make crossings VIEW=extracted`, outside CI, at f069f92, the
circuit of the run above but for the summing block's unused vbn pin, taken out since; `doc/crossings.md`): every run completed and every row met, the sampled
rows over 30 samples at each crossing. The thinnest there: wake 0.604 us at ss, 1.62 V, 85 C, res
and cap low.

`signoff/pending` holds no row of the specification. It lists two open items of the plan: the held
plates with OUT driven in power-down (design review M5), and the cascodes' headroom at ff_hot.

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
| `benches/` | plain ngspice decks, one per figure, the swing bench's post script, the command bench `iqout` (`iqout.py` with its deck `iqout.sp`: the output pair's quiescent current, the leaves with the extraction's capacitance), the crossing runs (`crossings.toml`, `crossings.py`; `make crossings`, outside CI) and the plot-only configuration (`plots.toml`, `plot_bode.sp`; `make datasheet`) |
| `signoff/` | `sciburst.toml` (the drawn cell, the leaves for block benches, benches, faults, project rows), `sciburst_core.toml` (the drawn cell's DRC, LVS and phase margin at its thinnest corners, with the layout fault), `sciburst.limits.toml` (the locked rows, an exact copy), `pending` |
| `model/` | the behavioural model: `equations.py` (numpy), `decks/` (its block decks), `runs.py` (runs them through the sizing tool's ngspice runner and reads their records with `benches/benchdata.py`), `bench.py` (the command bench `model`) |
| `sizing/` | the sizing tool (current-mirror generator, first-cut equations) |
| `tests/` | pytest: sizing, the model's equations and readers, bench measurements on a behavioural stand-in (and the iqout bench on stand-ins of the leaves), the power-down probe list; `tests/faults/` holds the planted faults |
| `doc/` | the datasheet (`datasheet.md`) and its plots (`plots/`, made by `plots/make_plots.py`), the model, design notes (failures, causes, fixes), the review table (`design_review.rst`), sizing, benches, the crossing table, blocks (bias, pdsw), attempts at limits |
