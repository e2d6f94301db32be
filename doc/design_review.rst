Sciburst design review: failing cases, fixes and what covers them
==================================================================

The findings of the plan's review (R1-R12), the two cases of its second review, the layout and
model findings (L1-L5), the third round's (M1-M6) and the fourth round's on the landed cell (D1-D4, and N7
of its plan for the compact floorplan), as the Sciburst design review of the plan states them. Severity: high where
the failing case takes a row of the specification under its limit or hides a failure from the
sign-off; medium where it narrows a margin or misleads a bench; low where it costs time only. Each
covering test or run exists in the project; where the part that covers it is not built, the row says
so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - standard PMOS can't stack at 1.62 V: tail, P stack and output branch out of headroom at ss_cold
     - high
     - lvt PMOS for the pair, the stacks, MB1/MB3, MP and the bias mirror; stacks in weak inversion
     - every row at ss_cold in ``signoff run signoff/sciburst.toml``; ``make crossings`` (doc/crossings.md, ss at -40 C)
   * - R2
     - one Rz for both sides leaves an RHP zero: phase margin about 46 deg at ff_cold
     - high
     - a nulling resistor per side (RZP, RZN), set on the loop bench
     - row phase_margin at every corner; ``signoff/sciburst_core.toml`` (four corners, extracted); tests/test_sizing_equations.py
   * - R3
     - a Miller switch on OUT is near cut-off at mid-rail at ss_cold; the Miller path opens
     - high
     - one switch per cap on the gate side (P side a transmission gate, N side an NMOS); none on OUT
     - rows dc_gain, ugf, phase_margin at every corner; swing transient; wake
   * - R4
     - the vbnc tie drives a diode fully on (0.1-0.5 mA in power-down); the mirror branch's top node floats
     - high
     - series power-down switches at the rail end of each bias branch; node A tied; no tie opens a VDD-VSS path
     - row ipd; burst's tie checks (rows function_tt, function); tests/test_probe_list.py
   * - R5
     - settle time against the reference's own final value passes a start-up left on; ac/loop can linearise the zero-current state
     - high
     - startup prints the run's length unless the kick's drive is off, the final current matches an .ic run and lies in the design's band; ac/loop guards; reltol 1e-4
     - row startup; ``[[fault]]`` startup_left_on (schematic and layout script); tests/test_bench_standin.py (guards)
   * - R6
     - with pdb leading pd, the gn-side switch closes before the gn tie opens and the held charge is lost
     - medium
     - break-before-make: early phase (ties) and late phase (Miller switches) from pdsw
     - rows wake and function (second wake); startup bench prints gap_wake_ns and gap_sleep_ns
   * - R7
     - the 1 kOhm source makes the gain -100/101: the swing bench fails any amplifier
     - medium
     - ideal output from the voltage at the input resistor; search outward from 0.5 +- 0.1 V
     - rows swing_low, swing_high; tests/test_bench_measure.py (ideal and clipping amplifiers)
   * - R8
     - a plain feedback L holds OUT at 0.5 V, where MN sinks the load: gain read at an excluded point
     - medium
     - integrator servo referenced to VDD/2, crossover a decade below the lowest frequency read
     - ac prints out_dc_v; tests/test_bench_standin.py::test_ac_out_dc_follows_vdd
   * - R9
     - no vbn into summing, sinks under 1.2 I_tail: a cascode cuts off while the pair slews
     - medium
     - vbn entered summing for the P stack's sink (since the third round that sink follows a local diode fed from vbp, and vbn leaves the cell again); top sources 25 uA (1.25 I_tail)
     - rows function_tt and function (burst steps); row wake
   * - R10
     - bias start about 0.85 us at ss_cold against a 1 us row
     - medium
     - budget C dV/I at ss_cold; the kick holds until vbp is at 90%
     - row startup at every corner; startup prints kick_release_pct; row wake
   * - R11
     - fixed 1 ns steps over 115 us: 1-3 CPU-hours a CI run
     - low
     - tmax 20-50 ns with the sources' breakpoints; iq averaged over 5 us
     - .ci/run prints its own run time
   * - R12
     - a 20 um2 pair gives about 2.5 mV sigma with sinks and sources; a 30-sample sigma can read 3.1 mV
     - medium
     - pair 40 um2 a device; large-area, low-gm sinks and sources
     - row offset_stretch (30 seeds at tt)
   * - second review, case 1
     - with both inputs at 0 V at ff_hot the pair leaves the fold nodes 0.1 V: 62 dB and 7.7 MHz
     - high
     - the pair's n-well on VDD (body effect lifts VSG by about 0.15 V)
     - project rows dc_gain_cm0 and ugf_cm0 at every corner (signoff/sciburst.toml)
   * - second review, case 2
     - the P-side held plate lifted above VDD in power-down
     - high (holds in this form: with OUT driven to VDD in power-down; see M5)
     - with OUT idle the plate stayed below VDD (about 1.86 V at ff_hot); with OUT driven it did not, and M5's fix holds it
     - the rows of M5
   * - L1
     - a circuit fault in the schematic alone is blind once every bench simulates the extraction
     - high
     - each circuit fault is planted in the schematic and in the layout script of the same net, built by ``make netlist layout``
     - ``[[fault]]`` startup_left_on and tail_half_width in signoff/sciburst.toml (tests/faults/startup_left_on.patch, tests/faults/tail_half_width.patch), both caught in the CI run of 8d7a50c
   * - L2
     - the model bench has no blocks to run once only the drawn cell is listed
     - high
     - the leaves stay as ``[[cell]]`` entries with schematics and no layout; the model's block decks add every extracted capacitance of the drawn cell (gp, gn, cp, cn and OUT among them), and its own wake-up run simulates the extraction
     - the command bench ``model`` (model/bench.py; it refuses a netlist without the extraction's capacitance) and the row model_wake at every corner (CI run of 8d7a50c: at most 4.70%)
   * - L3
     - a serial wake model (delay, slew, small-signal step) misses by up to 56%
     - high
     - the model is driven by the bias block's current waveform and integrates release and slew large-signal through the output stage's DC curve from the held plate charge, with the output error per unit of bias excess from block runs at two bias currents; its form was checked at tt and ss_cold (and the other corners) before it was frozen (design notes entry 20)
     - row model_wake at all five corners (CI run of 8d7a50c: 0.04% to 4.70%); tests/test_model.py
   * - L4
     - MD1 and MD3 (2.5 um) can't be drawn at MP's and MN's 5 um finger width
     - medium
     - MP and MN at nf=16 (2.5 um fingers)
     - LVS of the drawn cell in both configurations; iq and offset_stretch (30 seeds) on the extraction
   * - L5
     - the thinnest phase margin (ss, 1.62 V, -40 C, res and cap low) is never judged on the extraction in CI
     - high
     - that crossing is a fourth corner of the kind-analog configuration, whose row is the phase margin
     - ``signoff run signoff/sciburst_core.toml`` in CI; doc/attempts/crossing-pm.md
   * - M1
     - the bias current's mismatch spread (3.4% sigma) breaks ugf at ss_cold (7.64 MHz) and the phase margin at ff_hot and ff_cold (54.1 and 54.4 deg) in some of 30 samples
     - high
     - the mismatch split showed the PMOS lvt mirror dominant (its Vth coefficient about four times the NMOS's), so the bias core moved onto inner nets (vbq, vnq) with a W=40 L=5 lvt mirror and W=5 L=4 NMOS (200 um2), and vbp and vbn come from unit diodes fed by copies of the core (doc/blocks/bias.md); the gate nets' ties moved beside the output; RZP at L=9 for phase margin at the fast corners; the start-up kick re-tuned for the slower core (MSP senses vbq, MK2 on vbp)
     - locked rows ugf and phase_margin with 30 samples at every corner, and phase_margin_drawn with 30 samples at the four corners of signoff/sciburst_core.toml; rows startup and wake
   * - M2
     - the top sources MS1/MS2 have 39 mV above VDsat at ss_cold: dc_gain 68.86 dB in 3 of 30 samples
     - high
     - vbpc about 100 mV lower (MDP W=0.42 L=0.7): MS at 114 mV above VDsat at ss_cold; the cascodes MC1/MC2 keep under the plan's 100 mV at ff_hot (0 and 28 mV), which signoff/pending lists
     - locked row dc_gain with 30 samples at every corner
   * - M3
     - the P stack's sink sits in triode at ss_cold: the output pair's quiescent current follows VDD (13 uA at 1.62 V, 52 uA at 1.98 V, loaded)
     - high
     - MB1, MB3 and MD2 in n-wells tied to their sources (with MIM caps on vsp and ma for the phase margin that the wells took), and the P stack's sink MSP fed by a local low-VDsat diode (MSF, MSK, tie MT7)
     - project row iq_out (command bench iqout: 0.5x to 2x of the 80 uA design at every corner, 1.62 V and 1.98 V; worst 41.7 uA at ss_cold, 1.62 V)
   * - M4
     - the wake bench reads OUT against 0.5 V itself, so a mismatch sample with 2 mV of offset never settles
     - medium
     - wake_self_us: each sample against its own output before power-down, which must lie within 15 mV of 0.5 V; the row wake keeps its reading against 0.5 V at the nominal corners
     - project row wake_mc (30 samples at every corner); tests/test_bench_standin.py (wake_self_us with offsets of either sign and a level 20 mV off)
   * - M5
     - held plate pushed past VDD with OUT driven in power-down: OUT forced to VDD at ff_hot lifted cp 0.66 V over VDD, SWP2's drain junction conducted and cp came back 0.51 V off its held value
     - high
     - a switch on each side of each cap, opened together on the late phase: the gate side as before, and on the OUT side one transmission gate SWO1/SWO2 (L=1, n-well on VDD) shared by both caps, whose bottom plates form one net co, tied to VSS by the early-phase NMOS MTCO; SWP2 at W=40 so that its charge into cp as the gate opens keeps the held voltage within 100 mV at ff_hot
     - project rows hold_plate (no plate more than 0.3 V beyond a rail), hold_drift (each cap's held voltage moves at most 100 mV), hold_wake (wake within 2 us with OUT driven) at every corner with OUT on the rated load, driven to VDD and to VSS through 100 ohm, and on 5 pF alone; hold_iout (abs(I(OUT)) at most 1 uA at ff_hot, OUT driven to each rail); all in signoff/sciburst.toml, bench wake
   * - M6
     - the planted start-up fault at ff_cold rings through a 104 us run, about 23 minutes on one thread
     - medium
     - the startup bench's copies run with their loop open (INN on the input source); its reference band tightened from 3x to 2x of the design current, so the fault fails at every corner
     - ``[[fault]]`` startup_left_on; .ci/run prints its own time
   * - D1
     - phase margin short with a capacitive load alone: the unity-gain buffer on 5 pF with no resistor had 54.2 deg at ff_hot and 54.9 at ff_cold (extracted), 28 of 30 samples under 55 at ff_hot
     - high
     - the Miller caps grew from 20 x 20 to 20 x 22 um each (about 10% more Cc): the non-dominant poles move out against the crossing, which falls a little; ugf at ss_cold stays over 8 MHz in every sample
     - project row phase_margin_cap (loop bench with capload 1: 5 pF alone, 30 samples at every corner), beside the locked phase_margin (rated load) and ugf rows; signoff/sciburst.toml
   * - D2
     - OUT floats up on a capacitor in power-down: with 5 pF alone MP's leakage lifted OUT to 1.87 V in 100 us at ff_hot, the P-side plate 0.32 V over VDD, held voltage 0.849 to 0.425 V
     - high
     - M5's fix: the bottom plates (co) are cut from OUT and tied to VSS in power-down, so what OUT does no longer reaches the plates
     - the held-plate rows' pdcase 3 (OUT on 5 pF alone): hold_plate, hold_drift and hold_wake at every corner, bench wake
   * - D3
     - class-AB bias spread over mismatch: iq_out at ss_cold, 1.62 V was 35.9-48.7 uA over 30 samples (sigma 7.1%), 6 under 40 uA; the row had no samples
     - high
     - MD1 and MD3 at two of MP's and MN's fingers each, with the stacks' current doubled to 10 uA so the loop's density ratio holds (MD2, MD4, MSP scaled with it; the P stack's reference branch MSF/MSK at a quarter, copied 4:1 by MSP); the stacks' feeds MSF and MSN at L=4, whose copy of vbp offsets the loop's drift over corners
     - project row iq_out with 30 samples at every corner and both supply ends (bench iqout)
   * - D4
     - wake inrush grew with the bias cell's second kick: peak supply current in the first 2 us after PD falls 1.89x the settled current at tt, 2.73x at ss_cold, 3.14x at ff_cold
     - medium
     - the vbp kick MK2 at L=3, so that it sinks about the vbp diodes' own current and vbp no longer overshoots its final VSG before the latch lets go (at L=1 every vbp source ran at up to twice its current); the late phase's wake edge slowed (pdsw MC1p W=0.84, MC2n W=0.42), which had drawn a 3 ns spike of 270-430 uA; the goal 1.5x is missed at ff_cold, where the latch lets the core kick go late (signoff/pending)
     - project row inrush (at most 2x the same run's settled supply current, bench wake with the rated load, every corner) and the stretch row inrush_goal (1.5x)
   * - N7
     - the translinear loop's matching broke at a block boundary: MD1 and MD3 were in the summing leaf's schematic but drawn in the output block
     - medium
     - MD1 and MD3 moved into the output leaf (sp1 and sn1 its ports), drawn as one finger at each end of MP's and MN's arrays
     - LVS of the drawn cell (sciburst_core); iq_out over mismatch

