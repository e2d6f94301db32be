# Sciburst benches

Hand-written. Nine plain ngspice decks in `benches/` measure every row of the specification; the
configuration `signoff/sciburst.toml` names them, and the rows in `signoff/sciburst.limits.toml`
say which figure each row judges. Each deck includes the top `netlist/sciburst.spice` and
instantiates `xdut VDD VSS INP INN OUT PD sciburst`.

## Common set-up

- Supply `Vsup` at `{vdd}` (the corner's). The amplifier's own supply current is this source's
  alone; the load's mid-supply source `Vmid` is separate.
- Rated load: 10 kOhm from OUT to `Vmid` = VDD/2, and 5 pF from OUT to ground.
- Inputs at 0.5 V, fed through 1 kOhm. In a buffer OUT feeds INN through 1 kOhm.
- PD is fed through 1 kOhm, with 1 ns edges between 0 and `{vdd}`.
- Every control block starts with `set num_threads=1`. signoff adds `reltol=1e-4` to every run.
- Transients cap the step with tmax (20 ns in burst; in wake 250 ns and in startup 100 ns, with at most 20 ns from trains of breakpoints where the circuit moves and where the figures are read; 50 ns elsewhere). The corners of
  the PWL sources are breakpoints, and these resolve the edges (design review R11).
- Each deck saves only the vectors that it reads.
- Stale values: a failed `meas` keeps its old value. No figure here rests on a `meas` that can
  fail. Crossings are found by vector arithmetic, or by a `meas` that runs only once a crossing
  has been shown to exist. The other `meas` read at fixed times inside the run. Burst's values
  start at a sentinel (1e9), which counts as a failed check. signoff also voids a run when a
  measure fails or ngspice reports an error.
- Averages are integrals over the window divided by its length. ngspice-45's `meas ... avg` puts
  its window one sample late: on a ramp it reads 0.2905 where the answer is 0.3000. `integ` is
  exact.
- Guards: a deck that must see a running amplifier prints its guard quantities every time. It
  prints its figures only when the guards hold. A missing figure fails its row.

## Benches

| bench | set-up | figures | guards |
|---|---|---|---|
| `ac` | Open loop. INP at 0.5 V carries AC 1. An integrator servo holds OUT at VDD/2: it integrates v(OUT) - VDD/2 and drives INN through 1 kOhm. Its unity gain is at 10 nHz, and a leak gives it a DC gain of 1e6. Sweep 1 Hz to 1 GHz, 40 points a decade. | `gain_db` = 20 log of v(OUT)/(v(INP) - v(INN)) at the pins, read at 1 Hz. The servo's residue cancels in this ratio. `ugf_mhz` is the first 0 dB crossing of that gain, read only if the gain starts above 0 dB and ends below it. `out_dc_v` is OUT's operating point. | .op: `op_vbp_margin_v` = VDD - v(xdut.vbp) >= 0.3 V, and the ratio `op_ratio` = `op_idd_ua` / `op_ibias_ua` (the supply current over the bias reference current, read across the bias resistor) within 2x of its design value at tt, 16.3 (8.15-32.6) (R5). A ratio because the reference itself spans 0.45x to 1.5x of tt over the corners (design notes, entry 8). `servo_loop_1hz` = the servo's loop gain at 1 Hz, at most 0.1, which puts its crossover a decade below the lowest frequency read (R8). |
| `loop` | Unity-gain buffer. The loop is broken at INN: a 1 MH inductor carries OUT's DC level to the break node, and AC 1 enters that node through 1 F. | `pm_deg` = 180 + phase of T = -v(OUT)/v(brk) at the first \|T\| = 1, with the phase continuous from 1 Hz (`cph`). `fc_mhz` is that crossing. `out_dc_v`. | The .op guard of `ac`, with loop's own design ratio 14.6 (7.3-29.2). |
| `swing` | Inverting gain of -1: Rin = Rf = 100 kOhm. The input source (1 kOhm) drives x, the outer node of Rin. The ramp runs outward from the centre to each side in turn: hold at 0.5 V; down to ideal -0.15 V in 135 us; back; 30 us of recovery; up to ideal VDD + 0.15 V in 270 us. Record written with `wrdata` to `swing.txt`. Runs at 1.62 V (the rows' `at`). | `benches/swing_post.py`: ideal = v(INP) - (Rf/Rin)(v(x) - v(INP)). On the excursion to each extreme, from 0.4 V (0.6 V) outward, it finds the first point where \|OUT - ideal\| >= 1% of \|ideal - 0.5\|, interpolated between samples. `low_mv` = OUT there, in mV above VSS. `high_mv` = VDD - OUT there. Also `low_ideal_v` and `high_ideal_v`. | None in the deck. The post script prints no figure and exits 1 when the record is missing or garbled, when the ramp doesn't pass 0.4 V or 0.6 V, or when the error never reaches 1%. A dead amplifier fails at the search's first point. |
| `wake` | Buffer. PD is low for 0-10 us, high for 10-110 us, and falls at 110 us. The run ends at 116 us. Parameter `pdcase`: 0 the rated load; 1 and 2 the rated load with OUT driven to VDD or VSS through 100 ohm from 15 to 105 us; 3 OUT on 5 pF alone. | `wake_us`: from PD's fall (the edge's midpoint, 110.0005 us) until OUT stays within 0.5 mV of 0.5 V. This is the last exit from the band, searched to the end and interpolated. If OUT ends outside the band, `wake_us` is the run's remaining length (6 us) and `settled` = 0. `hold_err_mv` is the larger magnitude of the changes of v(cp) - v(co) and v(cn) - v(co) (co: the caps' bottom plates, on OUT while running, on VSS in power-down), from 9.99 us to 109.99 us; `hold_cp_mv` and `hold_cn_mv` are the signed changes. `plate_over_mv`: how far cp or cn goes beyond a rail in power-down (0 while inside); `plate_max_v`, `plate_min_v`. `iout_ua`: the magnitude of OUT's pin current averaged over 95-105 us. `inrush_ratio`: the peak of Vsup's current in the 2 us after PD's fall over the same run's settled supply current (its last 1 us); `inrush_peak_ua`, `inrush_settled_ua`. | The inrush figures only for a run that woke (OUT ends within its own band, that output within 15 mV of 0.5 V, settled current positive); otherwise none. |
| `iq` | Buffer at 0.5 V, unloaded, PD low. Transient to 15 us. | `idd_ua` = average of Vsup's current over 10-15 us. `iq_drift_pct` = the change between the window's halves. `iq_out_v`. | `iq_vbp_margin_v` = the least VDD - vbp over the window, at least 0.3 V. |
| `ipd` | Buffer, rated load. PD is low for 0-5 us (so power-down is entered from the running state), then high until 105 us. | `idd_ua` = average of Vsup's current over 95-105 us, the last 10 us of 100 us in power-down. `ipd_out_v` = OUT at the end. | None. |
| `offset` | Buffer at 0.5 V, rated load, PD low. Transient to 10 us. | `vos_mv` = the average of v(OUT) - v(INP pin) over 8-10 us, in mV. It includes the systematic offset and the finite gain's error. | `os_vbp_margin_v` >= 0.3 V over the window. |
| `burst` | Buffer, rated load. PD starts high (0-10 us) and falls at 10 us. INP steps 0.5 to 0.25 V at 14 us and back at 18 us. PD rises at 22 us and falls at 32 us. The run ends at 35 us. | Each failure counts one. (A) OUT at 12 us within 0.5 mV of 0.5 V. (B) at 16 us within 0.5 mV of 0.25 V. (C) at 20 us within 0.5 mV of 0.5 V. (D) at 24 us: OUT within 1 mV of VDD/2, and each probed net within 20 mV of its rail, one failure a net. (E) at 34 us within 0.5 mV of 0.5 V. Prints `fails`, `a_err_mv`, `b_err_mv`, `c_err_mv`, `d_out_err_mv`, `d_worst_mv`, `d_nets_failed`, `e_err_mv`, and a line for each failing net. | A probed net that doesn't exist stops the run with an ngspice error. |

### model (a command bench)

`python3 model/bench.py`, run by signoff at each corner with the five leaves and the extraction
in `$SIGNOFF_NETLIST`. It runs its block decks (`model/decks/`) and the whole amplifier's wake-up
itself, and prints the model's figures (`model_*`), the noise estimate (`noise_*`), `thd_1khz_db`
(gates nothing), `wake_tr_us`, `wake_model_us` and `wake_err_pct`, the row model_wake. Its wake-up
run (`amp_wake`) is the bench wake's set-up with a 5 ns step in place of the wake deck's (at most
20 ns in its wake-up window), so `wake_tr_us` reads a few ns off `wake.wake_us`. Any failed run, missing or garbled record, or a netlist
without the extraction's capacitance ends it with exit 1. Set-up of each deck and the equations:
`doc/model.md`. It also writes `wake_compare.csv` (OUT of the transistors and the model from PD's
fall), which the datasheet's plot reads.

### plot_bode (outside CI)

`benches/plot_bode.sp` in `benches/plots.toml` (`make datasheet`): the ac bench's set-up and
guards, which also writes the frequency response (`bode.txt`) for `doc/plots/bode.png`. It feeds no
row.

### Burst's probe list

The probe list is one block in `benches/burst.sp`, between `* ==== PROBE LIST` and
`* ==== END PROBE LIST`. It holds `set probes_vdd = ( ... )`, `set probes_vss = ( ... )` and
`set isolated = ( ... )`. A list can grow by a later `set probes_vdd = ( $probes_vdd ... )` or by
`+` continuation lines. Nets are named as ngspice flattens them (`xdut.NET`, `xdut.xINST.NET`).

The inter-block nets are listed now:

- To VDD: pde, pdl, vbp, vbnc, gp.
- To VSS: pdeb, pdlb, vbn, vbpc, tail, dp, dn, gn.

The isolated plates `xdut.xout.cp` and `xdut.xout.cn` are excluded. The early phase is named
`pde`/`pdeb` in the top, because SPICE names are case-blind and a net `pd` would be the pin PD. The
leaves' internal nets are added by the circuit's designer.


## Deck notes

The explanations that open each deck, moved here; each deck keeps its title line and one short line.

### ac

```
Hand-written. Prints gain_db, ugf_mhz, out_dc_v and the guard quantities op_vbp_margin_v,
op_idd_ua, servo_loop_1hz. gain_db and ugf_mhz are printed only if the guards hold:
 - the bias has started: VDD - v(xdut.vbp) >= 0.3 V (vbp sits near VDD - 0.6 V when running,
   at VDD when the bias is dead or powered down) (design review R5);
 - the supply current of the amplifier's own VDD source is within 2x of its design ratio to the bias
   cell's reference current (R5): op_ratio = op_idd_ua / op_ibias_ua in 10.25..41.0, the design being
   20.5 (219.9 uA over 10.74 uA at tt with OUT at VDD/2, inputs at 0 V; signoff sim, extracted, after
   the bias cell gained its inner core in the third round). The reference current is read across the bias
   resistor (xbias.nr - xbias.nrb over its 7.88 kOhm nominal (res_high_po_1p41, L=33, at tt and 27 C: a plain ngspice DC sweep of the kit's device); the res corners' +-15% sit inside the
   2x band). A ratio, not an absolute current: the beta multiplier's current itself spans 0.45x
   (ss_cold) to 1.5x (ff_hot) of tt by design, which an absolute 2x band would not admit;
 - the servo's loop gain is at most 0.1 at 1 Hz, the lowest frequency read (R8).
 - INN within 50 mV of INP at the operating point (op_inn_mv): a true operating point leaves only
   the offset and (OUT - VDD/2)/A0 there. With the servo's DC gain of 1e6, Newton can land on a railed
   state (INN at kilovolts), in which OUT still sits within a few mV of VDD/2 and the gain reads low
   (69 dB at tt, mismatch sample 21 of 30, extracted, third round); this guard withholds the figures
   there, and nodesets on vbp and vbn (with those on the servo and OUT) start Newton near the running
   state, which removed that case.
Gain is v(OUT)/(v(INP) - v(INN)) at the pins, so the servo's residue on INN cancels.
gain_db is read at 1 Hz, the sweep's first point (DC for a dominant pole above 10 Hz).
ugf_mhz is the first 0 dB crossing of that gain, if the gain starts above 0 dB and ends below.
```

### loop

```
Hand-written. Prints pm_deg and fc_mhz (the loop gain's unity crossing), and the guard quantities
op_vbp_margin_v, op_idd_ua, out_dc_v. pm_deg and fc_mhz are printed only if the guards hold:
 - the bias has started: VDD - v(xdut.vbp) >= 0.3 V (design review R5);
 - the supply current of the amplifier's own VDD source is within 2x of its design ratio to the bias
   cell's reference current (R5): op_ratio = op_idd_ua / op_ibias_ua in 9.75..39.0, the design being
   19.5 (the middle of 18.98..20.12 over two mismatch samples at tt, buffer at 0.5 V; signoff sim,
   extracted, after the bias cell gained its inner core in the third round). The reference current is read across the bias
   resistor (xbias.nr - xbias.nrb over its 7.88 kOhm nominal (res_high_po_1p41, L=33, at tt and 27 C: a plain ngspice DC sweep of the kit's device); the res corners' +-15% sit inside the
   2x band). A ratio, not an absolute current: the beta multiplier's current itself spans 0.45x
   (ss_cold) to 1.5x (ff_hot) of tt by design, which an absolute 2x band would not admit;
Load: the parameter capload sets it: 0 (default) the rated load, 10 kOhm to a separate VDD/2 source
and 5 pF to ground; 1 the 5 pF alone, no resistor (a switched-capacitor or gm-C input; the project
row phase_margin_cap, design review D1).
Loop break: Lbrk (1 MH) carries OUT's DC level to INN, so the .op is the buffer's own; the AC
source drives the break node through Cbrk (1 F). Their resonance is at 0.16 mHz, far below
the 1 Hz start; at 1 Hz Lbrk is 6 MOhm against the 10 kOhm load, so OUT's loading is unchanged.
Loop gain T = -v(OUT)/v(brk): the returned signal over the injected one, sign-corrected so that
T = +A0 at low frequency. pm_deg = 180 + phase(T) at the first |T| = 1 crossing, with the phase
continuous from 1 Hz (cph), so a phase beyond -180 degrees reads as a negative margin.
```

### swing

```
Hand-written. Run by the configuration at VDD = 1.62 V (the rows' `at`). This deck writes the
record swing.txt (time, v(x), v(inp), v(out), v(vdd)) into its run folder; the post script
benches/swing_post.py searches it and prints low_mv and high_mv (see that script).
Set-up: INP at 0.5 V through 1 kOhm; the ramp source drives node x through its 1 kOhm source
impedance; Rin = 100 kOhm from x to INN, Rf = 100 kOhm from OUT to INN; rated load.
The ideal output is taken from x, past the source impedance (design review R7):
  ideal = v(INP) - (Rf/Rin) * (v(x) - v(INP)) = 2*v(INP) - v(x) for Rf = Rin.
The ramp starts at the centre (x = 0.5 V, ideal 0.5 V) and runs outward to each side in turn, so
each side is met coming from inside, never while recovering from a clipped state:
  0-20 us hold at the centre; 20-155 us down to ideal = -0.15 V (x = 1.15 V), 4.8 mV/us;
  155-165 us back to the centre; 165-195 us hold (recovery); 195-465 us up to
  ideal = VDD + 0.15 V (x = 0.85 V - VDD), 4.7 mV/us at 1.62 V.
At 4.8 mV/us the closed loop's lag (noise gain 2 over a 12 MHz GB: 27 ns) is 0.13 mV, against the
1 mV error allowed where the search starts (100 mV from 0.5 V). tmax 50 ns: at least 9300 points.
```

### wake

```
Hand-written. Unity-gain buffer (OUT to INN through 1 kOhm), INP at 0.5 V through 1 kOhm, rated
load, PD through 1 kOhm with 1 ns edges: low 0-10 us (running), high 10-110 us, falls at 110 us;
the run ends at 116 us, 6 us after the fall.
Prints:
 wake_us: from PD's fall (the source edge's midpoint, 110.0005 us; the 1 kOhm into the PD pin
   adds picoseconds) until OUT stays within 0.5 mV (0.1%) of 0.5 V: the last exit from the band,
   searched to the record's end and interpolated between the two samples around it. If OUT is
   outside the band at the end, wake_us is the run's remaining length (6 us), which fails the row.
 hold_err_mv: the change of the voltage across each Miller cap, v(cp) - v(co) and v(cn) - v(co)
   (cp, cn: the isolated plates xdut.xout.cp and xdut.xout.cn; co: their bottom plates
   xdut.xout.co, joined to OUT while running and tied to VSS in power-down), from 10 ns before PD
   rises to 10 ns before PD falls; the larger magnitude, mV. hold_cp_mv and hold_cn_mv are the two
   signed. The step as PD rises counts: charge left by the opening switches, and cp and cn following
   co's fall to VSS through their parasitics (design notes, entry 39).
 plate_over_mv: how far either isolated plate goes beyond a rail while PD is high (10.1-109.99 us),
   0 while both stay inside; plate_max_v and plate_min_v are the extremes there.
 iout_ua: the magnitude of OUT's pin current (Vam, between the pin and the outside world),
   averaged over 95-105 us (the last 10 us of the drive in cases 1 and 2), in uA.
 pdcase (design review M5, D2): 0, the rated load alone (the specification's row wake); 1 and 2,
   the rated load and another circuit driving OUT to VDD (1) or VSS (2) through 100 ohm from 15 to
   105 us (a bench switch outside the IP, 100 ns edges); 3, 5 pF alone with nothing else on OUT,
   running and asleep. The project rows hold_plate, hold_drift, hold_wake and hold_iout read it.
 settled: 1 if OUT ends inside the band, 0 if not.
 inrush_ratio (design review D4): the peak of the amplifier's own supply current, Vsup's (the
   load's mid-supply source is separate), from PD's fall to 2 us after it, over the same run's
   settled supply current, the average of Vsup's current over the run's last 1 us (115-116 us, OUT
   settled); inrush_peak_ua and inrush_settled_ua are the two currents in uA. The peak is the
   largest sample of the record in the window (vector arithmetic, no meas). Printed only for a run
   that woke: OUT ends within 0.5 mV of its own reference, that reference lies within 15 mV of
   0.5 V, and the settled current is positive; otherwise the deck prints none of the three and the
   rows inrush (at most 2x, every corner, pdcase 0) and inrush_goal (stretch, 1.5x) fail, never a
   zero. The step is the deck's own (below). Against scratch runs of the same deck with at most
   2 ns steps over 110-112.5 us (extracted, 63d9956, five corners) the peak is within 0.4% (ff_cold
   405.4 against 406.9 uA, tt 240.8 against 240.7). With the Miller switches' driver edge slowed
   (design notes, entry 44) no peak is a few-ns edge: at tt, ss_cold and ff_hot the largest sample
   lies on the broad return to the settled current, and at ff_cold on OUT's return from its
   undershoot (about 10 ns above 90% of the peak), so no denser breakpoint train was needed and
   the run time is the deck's (inrush adds only the saved vector and vector arithmetic).
 wake_self_us: the same settling, against the sample's own output before power-down, v(OUT) at
   9.99 us, in place of 0.5 V (design review M4: over mismatch a sample's offset alone can exceed
   the 0.5 mV band about 0.5 V). That reference, self_ref_mv = v(OUT at 9.99 us) - 0.5 V, must lie
   within 15 mV of 0.5 V, or wake_self_us is the run's remaining length, so that a sample that never
   wakes (OUT left at the load's VDD/2) or settles at a wrong level fails. The project row wake_mc
   reads it over 30 samples at every corner; the specification's row wake reads wake_us.
No meas here can fail: the settling search is vector arithmetic, and the meas read at fixed times
inside the run. Step: tmax 250 ns, and at most 20 ns from trains of breakpoints (bench PULSE sources
with nothing on them) over PD's rise (1.2 us), the drive's two switchings and the wake-up's first 3 us; the
PWL corners are breakpoints that resolve the edges (R11). Against 20 ns throughout (scratch runs on the
extraction of 6700ee2, tt with the rated load and ff_hot with OUT driven to VDD): held voltages and
plates within 0.1 mV, wake_self_us within 4 ns, wake_us 6 ns at tt and 31 ns at ff_hot (OUT settles
0.09 mV from the band's edge there), in 42% of the time (design notes, entry 41). Against tmax 100 ns
with a 6 us train (scratch runs on the extraction of ab52723 at tt, ss_cold and ff_hot, OUT idle and
driven to VDD): held voltages the same, wake_us and wake_self_us within 1 ns, in 66% of the time
(entry 45). A transient that stops before its end prints no figure (the deck quits), so every row
reading the bench fails.
```

### iqout

```
Hand-written: the command bench benches/iqout.py fills and runs the deck template benches/iqout.sp.
Prints iq_out_ua (the project row iq_out: every corner, each at 1.62 V and 1.98 V) and the guard and
context quantities iqo_vbp_margin_v, iqo_out_v, iqo_drift_pct.
MP has no sense element in the drawn cell, so this bench does not run the extraction as one cell:
it runs the five leaves as in the top, as their schematics (signoff's $SIGNOFF_NETLIST holds them),
with every capacitor of the drawn cell's flat extraction added on the leaves' nets (as the model's
block decks do), and MP's drain current read on the device itself (@m.xout.xmp...[id]): the output
leaf also holds the P stack's diode MD1, so its supply current is not MP's alone. Unity-gain buffer, INP at 0.5 V through 1 kOhm, OUT to INN through 1 kOhm,
5 pF on OUT and no resistive load, so OUT carries no DC current and MP's current equals MN's: the
output pair's quiescent current. PD low through 1 kOhm. Average over 8-10 us after the .op (bias
start-up included), as the integral over the window divided by its length. Printed only if the bias
has started (VDD - vbp >= 0.3 V over the window) and OUT sits within 20 mV of 0.5 V; a missing
figure, a failed run, or a netlist without the extraction's capacitance makes the command exit
non-zero. Its tests (tests/test_bench_iqout.py) run it on behavioural stand-ins of the leaves
(tests/cases/iqout_leaves.spice), whose output leaf holds a level-1 PMOS stand-in XMP with a known
drain current. The row iq_out carries 30 mismatch samples at every corner and supply end (design
review D3).
```

### iq

```
Hand-written. Prints idd_ua (the row iq: tt, 30 mismatch samples, one a run; signoff sets the
seed) and the guard and context quantities iq_vbp_margin_v, iq_drift_pct, iq_out_v.
The supply current is that of the amplifier's own VDD source (Vsup) alone, taken from a transient
(a failed operating point would pass as a transient one): 10 us to settle from the .op, bias
start-up included, then the average over 10-15 us (design review R11), computed as the integral
over the window divided by its length (ngspice's meas avg misplaces its window by a sample).
idd_ua is printed only if the bias has started: VDD - v(xdut.vbp) >= 0.3 V over the whole window
(vbp sits near VDD - 0.6 V when running, at VDD when the bias is dead) (R5).
iq_drift_pct: the change between the window's two halves, as a share of the average (settling).
The window's meas cannot fail: fixed times inside the run. tmax 50 ns.
```

### ipd

```
Hand-written. Prints idd_ua (the row ipd, at ff_hot) and ipd_out_v (OUT at the end, which a
high-impedance output leaves at the load's VDD/2).
Unity-gain buffer (OUT to INN through 1 kOhm), INP at 0.5 V through 1 kOhm, rated load. PD through
1 kOhm with 1 ns edges: low for 5 us (running, so power-down is entered from the running state),
high from 5 us to the end at 105 us: 100 us in power-down. idd_ua is the average current of the
amplifier's own VDD source over the last 10 us (95-105 us), the integral over the window divided
by its length (ngspice's meas avg misplaces its window by a sample). The meas cannot fail: fixed
times inside the run. tmax 50 ns.
```

At the cold crossings idd_ua reads a few nA of either sign (-0.018 uA at x_ss_cold_rclo, extracted,
`make crossings` at 0bc1494). At x_ff_cold_lv_rchi (extracted, 0bc1494) the VDD source read -4.4 nA
while the other sources (mid-supply, INP, PD) together carried under 0.02 nA over the same window:
the rest is displacement current of nodes that are still drifting 90 us after the edge, which is
larger than the leakage at -40 C. The row reads ff_hot, where leakage is 0.28 uA and the drift is
negligible beside it.

### offset

```
Hand-written. Prints vos_mv (the row offset_stretch: tt, 30 mismatch samples, sigma; signoff sets
the seed, one sample a run) and the guard quantity os_vbp_margin_v.
Unity-gain buffer (OUT to INN through 1 kOhm), INP at 0.5 V through 1 kOhm, rated load, PD low.
vos = v(OUT) - v(INP pin), averaged over 8-10 us after 8 us of settling from the .op (bias
start-up included), as the integral over the window divided by its length (ngspice's meas avg
misplaces its window by a sample); mV. It holds the mismatch offset, the systematic offset and
the finite gain's error (OUT - INP = -(OUT - ref)/A0 for a reference ref).
vos_mv is printed only if the bias has started: VDD - v(xdut.vbp) >= 0.3 V over the window (R5).
The meas cannot fail: fixed times inside the run. tmax 50 ns.
```

### burst

```
Hand-written. Unity-gain buffer (OUT to INN through 1 kOhm), INP through 1 kOhm, rated load, PD
through 1 kOhm, 1 ns edges on PD and on the input steps. Timeline (us):
  0-10 PD high (starts in power-down) | 10 PD falls (first wake) | 14 INP 0.5 -> 0.25 V
  18 INP -> 0.5 V | 22 PD rises | 32 PD falls (second wake) | 35 end
Checks, each failure counting one:
  A at 12 us: |OUT - 0.5 V| <= 0.5 mV             B at 16 us: |OUT - 0.25 V| <= 0.5 mV
  C at 20 us: |OUT - 0.5 V| <= 0.5 mV             E at 34 us: |OUT - 0.5 V| <= 0.5 mV
  D at 24 us: |OUT - VDD/2| <= 1 mV (high impedance; the load holds VDD/2), one failure; and each
    net of the probe list within 20 mV of its rail, one failure a net.
Prints fails, a_err_mv, b_err_mv, c_err_mv, d_out_err_mv, d_worst_mv (the probe furthest from its
rail), d_nets_failed, e_err_mv; and a line "burst: D fails NET ..." for each failing net.
Every value is read by meas at a fixed time inside the run, which cannot fail; each is set to a
sentinel first, so a meas that failed anyway would count as a failed check, never pass on a stale
value. A probed net that does not exist is an ngspice error ("no such vector"), which voids the run
under signoff (no figure); in a plain ngspice run it counts as a failed net. tmax 20 ns.
```

### startup

Three copies of the whole amplifier, each with its loop open: INP and INN both on the 0.5 V
source, each through 1 kOhm, OUT loaded by 10 kOhm to VDD/2 (20 kOhm to VDD and 20 kOhm to VSS)
and 5 pF, PD through 1 kOhm with 1 ns edges, so that the bias cell sees its real loads (the whole
amplifier's gates). OUT rests wherever the offset sends it, near a rail; the row reads the bias
core alone. Until this change the copies were unity-gain buffers: with the start-up kick left on
(the planted fault), the over-biased buffer rang through the whole 104 us run on a nanosecond step,
about 23 minutes on one thread at ff_cold (design review M6). With the loop open the faulted copy
ends in 34 s at ff_cold, as the clean one does (extracted, signoff sim at ff_cold, commit of this
change on the drawing of ce32892: settle_us 0.259 us clean; 4 us, core current 45 uA, faulted).

- A: PD low at 0, rises at 1 us (sleep edge), falls at 100 us (wake after 99 us in power-down);
- B: PD low; VDD ramps from 0 to `{vdd}` over 0..100 us;
- C: PD low; started in its operating state by `.ic` (the reference for the final current, R5).

Figures (time from the event at 100 us: PD's fall for A, the end of the ramp for B):

- `settle_us`: the larger of A's and B's time until the bias core current reaches and stays within
  5% of its final value (last sample outside the band, then the next sample; samples at most 20 ns
  apart after the event, from a train of breakpoints, with tmax 100 ns elsewhere). The core
  current is read from node voltages: across the bias resistor R1 (`xbias.nr` - `xbias.nrb`) over
  its 7.88 kOhm nominal. Printed as the run's remaining length (4 us) instead unless
  `kick_drive_mv` < 100, `final_match_pct` < 1 and C's current lies within 5..20 uA (2x of the
  10.4 uA design: the reference really runs at its design current; the five corners read 8.25 to
  13.7 uA, extracted, third round). The band was 3.3..30 uA (3x) until the bias cell gained its
  inner core: a kick left on then ran the core at 28.5 uA at ss_cold, inside 3x.
- `settle_wake_us`, `settle_ramp_us`: the two times.
- `kick_drive_mv`: the start-up branch's state at the end, the worse of A and B: the larger of the
  kick's gate drive (`xbias.kg`, MK's VGS) and the set's (`xbias.det`, MSS's VGS), in mV.
- `final_match_pct`: |I_core(A or B) - I_core(C)| / I_core(C) at the end, in %; the worse of A, B.
- `icore_ua`: C's core current at the end.
- `kick_release_pct`: A: VDD - vbq (the bias core's PMOS gate, which the kick pulls and the latch
  senses) when the kick gate kg falls through VDD/2, in % of its final value (R10: the kick holds
  until the core is near its final value).
- `gap_wake_ns`: A: last tie release (pde fall, pdeb rise) to first Miller-switch close (pdl fall,
  pdlb rise); `gap_sleep_ns`: last Miller-switch open to first tie engaged (pdsw break-before-make,
  R6); -1 if a crossing is missing.

What the node reading proves, and what it doesn't. Device probes (`@m...[id]`) don't survive
extraction, and the start-up branch has no resistor in series, so the bench reads the branch's
state, not its current. A kick gate drive under 100 mV holds MK (W=0.42 L=1) in deep
subthreshold, picoamperes at every corner, far under 1% of the 10 uA core; det under 100 mV does the
same for the set MSS, so the sense MSP carries only leakage. The reading does not measure the
detector MXP's standing current (a W=0.42 L=20 device, nanoamperes on the schematic's device
probes before this change), and it does not show that MK's gate is wired to kg: LVS shows that
against the schematic. A kick left on by a wiring slip (the planted fault startup_left_on, in the
schematic and the layout script alike) shows instead as the core current: 40 uA at tt against
the design's 11 uA, outside the band then used (3.3..30 uA), and the row failed there (schematic,
signoff sim at tt, commit a7c6095). With the inner core (third round, extracted) the faulted core
runs at 33 to 51 uA at four corners and 28.5 uA at ss_cold, each outside the 5..20 uA band.
The MXP figure above is the first cut's; MXP is now W=0.55 L=20.

## Tests

Run them from the project's root:
`python3 -m pytest -q tests/test_bench*.py tests/test_probe_list.py`.

- `tests/test_bench_measure.py` tests `benches/benchdata.py` (the `wrdata` reader) and
  `benches/swing_post.py` on synthetic records with known answers:
  - hard clips, with unequal low and high sides in both orders;
  - a smooth quadratic error, where the interpolated crossing is known in closed form;
  - a gain error under 1% (not a clip) and one over 1% (it fails at the first point);
  - an error of either sign;
  - the search on the outward leg, never on the recovery leg;
  - the sides in reverse order;
  - the ideal output taken from the measured INP.

  Missing, empty, header-less, short-row, non-numeric, NaN, backwards and too-short records
  fail. So do a ramp that is too short, a side that never clips, and a missing `SIGNOFF_DIR`: the
  script exits non-zero and prints no figure.
- `tests/test_bench_standin.py` runs each real deck under plain `ngspice -b`. The include is
  swapped for the behavioural stand-in `tests/cases/ideal_sciburst.spice`, which has a known A0,
  two poles, clip levels, offset, supply currents, a wake delay and leaks on the held plates.
  Each printed figure is checked against the answer that follows from the stand-in's
  parameters:
  - ac and loop: two and three cases, with gain to 0.05 dB, UGF and crossover to 0.5%, and phase
    margin to 0.3 degree; `out_dc_v` at VDD/2 for ac at 1.8 V and 1.62 V;
  - the R5 guards withhold the figures when the bias is off or the current is under half or over
    twice the design figure;
  - swing: the clip levels in both orders, to 0.3 mV;
  - wake: from above, from below, and late, to 2%; a ringing two-pole case, where the figure is
    the last exit from the band (0.96 us) and not the first entry (0.48 us), against a
    closed-form reference, to 2%; never settling; the hold error in both orders and at twice the
    capacitance, to 1%;
  - iq, ipd and offset (two signs), each with its guard;
  - burst: zero failures on the stand-in; one net left untied (1); an output still driven in
    power-down (1); acting 3 us late (16);
  - a missing netlist gives no figure.
- `tests/test_probe_list.py` flattens `netlist/sciburst.spice` with `build/netlist/CELL.spice`. It
  fails if a leaf netlist is missing or older than its schematic (`make -q`). It then requires
  every internal net to be in exactly one of burst's lists, and every listed net to exist
  (design review R4). Its flattener and list parser are tested on small netlists with known
  answers, and on bad input.

The stand-in exists only for these tests. It uses ideal sources, switches and a delay line, and it
sets `method=gear`. Its OUT is an ideal source behind 1 mOhm, loaded with picofarads, and
trapezoidal integration rings undamped on that femtosecond mode. The option holds only where the
stand-in is included, never in a sign-off run. ngspice's `.ac` takes an S switch as off whatever
its operating point, so the stand-in's signal path uses B-source conductances instead of S
switches.

## Figures run

### On the stand-in

Plain `ngspice -b` (ngspice-45), default stand-in parameters, uncommitted working tree:

| bench | vdd | figures |
|---|---|---|
| ac | 1.8 | gain_db 80.00, ugf_mhz 9.104 (analytic 9.102), out_dc_v 0.900 |
| loop | 1.8 | pm_deg 65.53 (analytic 65.54), fc_mhz 9.104 |
| swing | 1.62 | low_mv 40.0, high_mv 70.0 (the clip levels) |
| wake | 1.8 | wake_us 0.434 (second-order stand-in); hold_err_mv 2.991 (analytic 2.991) |
| iq | 1.8 | idd_ua 150.0 |
| ipd | 1.8 | idd_ua 0.2001 |
| offset | 1.8 | vos_mv 0.0400 (analytic 0.0400) |
| burst | 1.8 | fails 0 |

The same decks also ran under `signoff sim ... --corner tt` in a scratch copy of the project with
the stand-in as `netlist/sciburst.spice`, and printed the same figures.

A known limit, seen on the stand-in: with tmax 20 ns, ngspice's step control leaves about 1% error
on the settling of a single 100 ns pole. A wake variant reads 0.963 us against the analytic
0.973 us; with tmax 2 ns it reads 0.973 us. On the default stand-in, whose ringing is near 10 MHz,
the error is 5%: 0.434 us at tmax 20 ns, 0.4133 us at tmax 0.5 ns, against a closed-form 0.4132 us.
The stand-in is integrated with Gear; the real circuit uses the trapezoidal default. The error on
the real circuit is given under "On the schematic" below.

### On the schematic

The runs below were on the first whole circuit, whose bias cell still used the first-cut PMOS unit
(design notes, entry 5): they show the benches reading a faulty circuit, not the circuit as it is now.
The figures of the current circuit, from `.ci/run` on a clean clone, are in the README.

Each deck ran once at tt with `signoff sim signoff/sciburst.toml BENCH --corner tt` on a copy of
the working tree. The copy was HEAD 6092a72 plus the files not yet committed: the bias and pdsw
schematics and these benches. Call it the uncommitted working tree. The schematic netlists are
those of `make netlist` at that time. iq and offset ran with `--samples 0`, and swing with
`--at vdd=1.62`.

| bench | printed | row |
|---|---|---|
| ac | op_vbp_margin_v 0.783, op_idd_ua 495.4, out_dc_v 0.900, servo_loop_1hz 4.0e-5; no gain_db, no ugf_mhz | not measured: the supply current is over twice the 150 uA design figure (guard R5) |
| loop | op_vbp_margin_v 0.783, op_idd_ua 456.5, out_dc_v 0.499; no pm_deg | not measured: the same guard |
| swing (1.62 V) | low_mv 398.1, high_mv 1021.9 (the search fails at its first point, 0.4 V and 0.6 V) | missed |
| wake | settled 0, wake_us 5.9995 (the run's remaining length), hold_err_mv 27.0 (hold_cp_mv -20.1, hold_cn_mv -27.0) | missed |
| iq | idd_ua 488.9, iq_vbp_margin_v 0.783, iq_out_v 0.4990 | over the 260 uA limit |
| ipd | idd_ua 0.0030, ipd_out_v 0.900 | met at tt (the row is judged at ff_hot) |
| offset | vos_mv -0.963, os_vbp_margin_v 0.783 | (the row is a sigma over 30 samples) |
| burst | fails 4: a_err_mv 0.963, b_err_mv 0.838, c_err_mv 0.963, e_err_mv 0.963; D passed (d_out_err_mv 0.0014, d_worst_mv 0.023 over the inter-block nets) | missed |

These figures come from the circuit, not from the benches:

- **Systematic offset.** OUT settles at 0.49904 V, which is -0.96 mV. That fails wake (never
  within 0.5 mV of 0.5 V) and burst's A, C and E. In the inverting swing set-up the noise gain is
  2, so the same offset puts the output error at -1.8 mV at the centre. That is over the 1 mV
  (1% of 100 mV) allowed where the search starts, so both swing figures are read at the first
  point. In the record OUT reaches about 10 mV from VSS and 35 mV from VDD.
- **Supply current.** The supply current is 3.3x the 150 uA design figure. The ac and loop guards
  withhold their figures.

For context only, in scratch copies of the decks:

- With the current guard widened to 1 mA: ac read gain_db 72.2 and ugf_mhz 41.1; loop read
  pm_deg 58.3.
- With the wake band centred on 0.49904 V: wake_us 0.129.

These are not figures of the rows.

The probe-list test fails on this tree, as it should until the leaves' nets are listed. It
reports 27 internal nets that are neither probed nor isolated:

- xbias: det, dx1, dx2, kg, kp, nc1, nr, nrb, pc1, sn;
- xout: rn, rp;
- xpdsw: a, a1, ad, m1, my, n1, nx;
- xsum: ma, mb, pa, pb, sn1, sp1, vsn, vsp.

The settling error of tmax 20 ns on the real circuit was measured on the tree above, with the
band re-centred on 0.49904 V in a scratch copy of the wake deck:

| tmax | wake_us | run time |
|---|---|---|
| 20 ns | 0.1289 | 5.5 s |
| 10 ns | 0.1281 | 6.7 s |
| 5 ns | 0.1277 | 12.0 s |
| 2 ns | 0.1277 | 26.6 s |

So 20 ns reads about 1% long. The deck keeps at most 20 ns over the wake-up window (R11).
