# Sciburst design notes: failures met, their causes and fixes

Each entry names the run that showed it. Runs:
- "scratch bias": the signal path in plain ngspice with a bench-local stand-in for the bias cell
  (ideal 5 uA references into unit diodes), before the bias cell existed; the benches' decks with
  the top's include pointed at the scratch netlists. Entries 1-4; the design between commits e51f0d3
  and d9bfe28. Not sign-off figures.
- "signoff sim": `signoff sim signoff/sciburst.toml BENCH --corner C` on the schematic, on the
  working tree just before the commit that carries the entry's fix: entries 5-8 before c50f6be,
  entry 9 on c50f6be, entries 10-13 before 2a9aa1f (entry 13's last figures before f4eb72a).

1. **The power-down pin and the early phase were one net.** The plan names the pin `PD` and the early
   phase `pd`; ngspice folds case, so in the top netlist they are the same node and the PD buffer's
   input was shorted to its output. Seen in the first operating point of the top (scratch bias, tt).
   Fix: the early phase is `pde`/`pdeb` in the top netlist; the leaves keep their own port names.
2. **First cut gave 60 dB of loop gain** (buffer at 0.5 V, tt, scratch bias). Cause: the PMOS source
   unit W=4 L=2 at 5 uA sat at VDS(sat) 0.28 V, and the summing stage's cascodes and sinks were in
   triode (margins -0.03 to -0.06 V). Fix: vbp unit W=8 L=1 (near weak inversion), cascodes at L=1
   then L=2, the cascode biases placed for 0.25-0.3 V across the source and sink.
3. **The P stack did not fit 1.62 V at ss_cold, and gp left no room at ff_hot** (op at the five
   corners, scratch bias). With both stack diodes at the loop's unit density, 2 VSG was 1.53 V at
   ss_cold, pushing the stack's NMOS sink into triode; with MP at low density its VSG fell to 0.30 V at
   ff_hot, leaving 0.3 V for the PMOS source and cascode above gp, both then in triode (loop gain
   50 dB). Fix: the translinear loop is density-matched by pairs: MD1 at MP's density, MD2 at MB1's.
   The stack voltage then equals VSG(MP) + VSG(MB1); MB1 in weak inversion keeps it near 1.45 V at
   ss_cold, while MP at a higher density keeps 0.5 V above gp at ff_hot.
4. **Open-loop gain 62-66 dB at ff_hot** (ac bench, OUT at VDD/2, scratch bias). Cause: low ro at 85 C
   and 30-100 mV saturation margins in the folded cascode; the second stage gave only 16-17 dB at
   45 uA a device. Fix: cascodes at L=2 (same density), sinks widened to W/L 12, the class-AB rest
   current raised to 80 uA (MD1/MD3 at 1/16 of MP/MN). Result (same bench, scratch bias): 75.4 dB at
   ff_hot, 77.9-82.0 dB elsewhere.
5. **Supply current 490 uA at tt and a -0.96 mV offset** (signoff sim, tt, schematic, the first whole
   circuit). Cause: the bias cell was drawn to the first-cut vbp unit (W=4 L=2) while the signal path
   had moved to W=8 L=1, so every PMOS source ran at about 2.3x its design current. Fix: the bias
   cell's PMOS diodes, mirror and sense devices use the W=8 L=1 unit. After it: 207 uA (iq) and
   -0.06 mV (offset) at tt.
6. **Cascode biases placed for the wrong devices** (op at ff_hot, signoff sim ac, schematic: gain 69 dB,
   NMOS cascode MNC2 at -34 mV saturation margin, the sink below it with 0.3 V to spare). Cause: the
   vbnc and vbpc diodes were sized for L=0.5 cascode units, while the summing stage's cascodes are at
   L=2 (same W/L, different threshold) and its sinks are wider. Fix: MDN at L=1 (W/L 0.42), MDP at
   W=0.55. ac then read 76.1 dB at ff_hot, 80.9 at tt and 76.5 at ss_cold.
7. **Power-down current 1.03 uA at ff_hot** (ipd, schematic; limit 1 uA). Cause: in power-down gp is
   tied to VDD and gn to VSS, and the class-AB PMOS MB1 (lvt, W/L 64, L=0.5) sits between them at
   VSG = 0 with 1.98 V across it: 0.44 uA of subthreshold leakage; the mirror branch's copy MB3 (ma at
   VDD, mb at VSS) leaked as much. No tie can remove that path: the output pair needs gp and gn on
   opposite rails. Fix: MB1, MB3 and their stack partner MD2 at L=1.5 with MB1's rest current halved
   to 5 uA (W/L 32, same density), MB2 taking 15 uA. ipd then read 0.15 uA at ff_hot.
8. **The ac and loop guards refused a correct operating point at ss_cold.** The guard held the supply
   current to 2x of its tt value, but the beta multiplier's current spans 0.45x (ss_cold) to 1.5x
   (ff_hot) of tt by design. Fix: the guard holds the ratio of the supply current to the bias
   reference current (read across the bias resistor) to 2x of its design value; a zero-current
   operating point still fails it.
9. **The held Miller charge moves by 30-47 mV** (wake, tt and ff_hot, schematic). A longer N-side
   switch made it worse (76 mV), so it is the switch's channel charge injected at turn-off, not leakage.
   Wake-up is 0.19 us at tt regardless; the figure is printed by wake and left open (doc/blocks and
   the second-review cases).

Tool facts met here (not design failures): nfet_01v8 at W=0.42 with L of 8 or more is a broken model
bin at ss (it conducted 25 uA at L=20), and a long-L PMOS (pfet_01v8, L=20, W=0.42) stops a plain
ngspice run at ss with "Pclm is not positive" outside signoff's own start-up settings; ngspice-45's
`meas avg` puts its window one sample late (0.2905 read on a ramp whose average is 0.3000), so the
benches average with `integ`.
10. **Offset sigma 3.9 mV** (offset_stretch, 30 seeds at tt, schematic; the stretch limit is 3 mV).
    Cause: the folded cascode's PMOS sources (W=32 L=1, gm 1.4x the pair's) and NMOS sinks (W=24 L=2,
    gm 2x the pair's) referred their threshold mismatch to the input at more than the pair's own.
    Fix: the vbp unit at W=16 L=2 (4x the area at the same density), sources at 5 units, sinks at
    W=64 L=4. Offset sigma then read 2.88 mV.
11. **Review finding R9 not met by the first cut**: each sink carried 30 uA at rest, but in a full
    slew the sink that the mirror copies carries only the top source's current, which was 20 uA =
    I_tail, so the output-side cascode reached cut-off at the extreme. Found by reading, while sizing
    the sources for offset. Fix: top sources at 25 uA (1.25 I_tail), sinks 35 uA at rest.
12. **Gain 70.8 dB at ff_hot after the R9 fix** (ac, ff_hot, schematic). Cause: the class-AB pair
    split its branch 5/15 uA (MB1/MB2), so gn moved only 0.3x as far as gp (the ratio of their gm) and
    the output NMOS, the larger transconductance, added little. Fix: MB1 at half the branch (W/L 64,
    L=1) and MB2 at the other half; the output rest current back at 80 uA (iq's worst mismatch sample
    213 uA). ac then read 75.8 dB at ff_hot.
13. **Phase margin 55 deg at ff_hot and ff_cold after that** (loop, schematic). A larger Rz moved the
    crossover up and gained no margin; a smaller MB1 gained 1 deg. The Miller caps at 0.8 pF a side
    (from 0.72) gave 64 deg at both, with the UGF at ss_cold at 9.3 MHz (limit 8).
14. **The P-side Miller switch was 2-3.5 kOhm** (its operating point in the loop bench at tt, ff_hot,
    ff_cold; signoff sim, schematic, before f4eb72a), against the plan's 10% of Rz. Cause: gp sits
    near 1.1 V at tt, where neither half of the transmission gate is well on (NMOS lvt at VGS 0.7 V,
    standard PMOS at VSG 1.1 V against a threshold near 1.0 V). Fix: both halves at W=80 (444 ohm at
    tt, 248 at ff_hot), then the two nulling resistors set again on the loop bench at ff, where the
    margin is least: the P side at 4.2 kOhm, the N side at 8.5 kOhm (2.9 kOhm on the N side gave
    59 deg, 8.5 kOhm 65 deg). The wider switch injects more channel charge when it opens: hold_err_mv
    rose to 76 mV at ss_cold (wake 0.23 us there).
15. **Phase margin 54.8 deg at the crossing ss, 1.62 V, -40 C, res and cap low** (loop, schematic,
    `signoff sim benches/crossings.toml loop --corner x_ss_cold_rclo --schematic` at 7d0aa42, after MP
    and MN went to nf=16 for the drawn loop, L4). Cause: low res raises the beta multiplier's current
    about 40% over ss_cold, the weak-inversion pair's gm1 follows it while the output stage gains only
    its square root, and low cap takes 11% off Cc: the crossover moves to 14.8 MHz, near the output
    pole. Fix: the nulling resistors at RZP L=11 (about 5 kOhm) and RZN L=27 (about 12.6 kOhm): 58.0 deg
    there, every locked corner and crossing at 58.0 deg or more, ugf at ss_cold 9.27 MHz (from 8.65).
    The sweep is in doc/attempts/crossing-pm.md; the crossing is a corner of signoff/sciburst_core.toml.
16. **Probed inner nets lost their top-cell names on the extraction** (Magic extraction of a trial
    top with a stand-in summing block, before 0d044e0): the top script labelled xbias_nr and the other
    probed nets in the top cell, but the extraction named them xbias/nr. Cause: a label in the top cell
    names a net only where it sits on top-cell paint; over a subcell's shape alone it names nothing.
    Fix: the top script paints the block label's own rectangle (same layer, same net) in the top cell
    under each top label; the extraction then reads xbias_nr, which is what a bench's probe becomes.
17. **Latch-up distance in the summing block** (Magic DRC, LU.2 and LU.3, 60 places, first cut of
    layout/summing.tcl): with one tap ring round each region, diffusions in the middle of the 64 um
    wide rows lay up to 18 um from a tap (the rule asks under 15 um). Fix: one tap strip across each
    region, under N2 (p-tap, VSS) and under P2 (n-tap, VDD), tied to its ring.
18. **The output block's nulling resistors no longer fitted one row** after RZP went to L=11 and RZN
    to L=27 for the crossing (entry 15): LVS of the block read L=9 and L=18 in the layout. Fix: one
    row a resistor (RZN the full width, RZP above it), the rows above moved up 2.35 um; the block is
    59.7 x 50.75 um.
19. **offset_stretch missed on the extraction: 3.12 mV against 3 mV** (`signoff run
    signoff/sciburst.toml`, extracted, tt, 30 samples, at 26937fd; 2.88 mV on the schematic before).
    Cause: the top sources MS1/MS2 (pfet_01v8_lvt W=80 L=2, 27 uA) have a gm of 270 uS against the
    pair's 166 uS, so their threshold mismatch reaches the input at 1.6 times its size; on 30 fixed
    seeds of the schematic they made up 1.64 of 2.43 mV (in quadrature). Fix: MS1/MS2 at W=120 L=3
    (same W/L, 2.25 times the area): 2.05 mV on the same seeds; the cost is gate area on vbp, which
    the bias must charge on a wake: wake at ss_cold 0.24 to 0.34 us (schematic). W=160 L=4 gave
    1.91 mV but 0.42 us. The summing block draws MS in two rows (ABABA / BABAB), its n-tap strip
    moved under them. On the extraction (signoff run, 0bc1494): 2.37 mV, and the wake's worst 0.404 us
    at tt (0.314 us at ss_hot before). The runs are in doc/attempts/offset-stretch.md.
20. **The first forms of the wake-up model missed ss_hot** (`signoff sim signoff/sciburst.toml model`,
    the model bench in the working tree before 3110da4, amplifier run on the extraction, all five
    corners). Form 1:
    the first stage as x(t) T(vin) (its DC transfer scaled by the bias block's current) and the
    output stage gated by min(x, 1): within 5% at four corners, -44% at ss_hot (0.177 against 0.315
    us). Cause: at the slow corners the transistors' OUT falls only once the bias is fully up, then
    undershoots to about 0.3 V, and its recovery waits for the first stage's negative current, which
    arrives 50-100 ns after the positive (the fold's cascodes come up late); the model fell early,
    did not undershoot and recovered at once. Form 2 (a common "kick" current plus a span) went to
    +160% to +235% everywhere: the full-input block runs ended 1 us after the wake, so the kick's
    last, ringing sample was held to the end (the held gates' currents ring under trapezoidal
    integration). Form 3: each direction's own capability c_pos(t), c_neg(t) from block runs at full
    input each way (8 us, gear integration), output still gated by min(x, 1): ss_hot -20%. Fix (form
    4, frozen): the output stage enabled by the class-AB control's own bias (its floating pair's
    gates vsp and vsn, how far each has come to its final value), read in the same block run: every
    corner within 5% (tt -0.03%, ss_hot -2.9%, ss_cold +4.6%, ff_hot -4.5%, ff_cold +2.5%). The form
    was checked at tt and ss_cold, and at the three other corners, before it was frozen. With the
    output conductance and the clipping added to the output stage (8d7a50c), the CI run reads
    0.04%, 2.31%, 4.70%, 4.46% and 2.51%.
21. **The class-AB quiescent current followed VDD at ss_cold** (M3; a plain ngspice deck of the
    schematic leaves with the output block on its own supply, unity-gain buffer at 0.5 V, nominal
    devices, at 7859a7d): MP carried 25.5 uA at ss_cold, 1.62 V (0.32x of its 80.1 uA at tt) and
    57.9 uA at 1.98 V; the P stack's sink MSP sat at VDS 39 mV (VDsat 132 mV). Cause: around the
    loop VDD - vsp = VSG(MD1) + VSG(MD2) = VSG(MP) + VSG(MB1), and MD2 and MB1 sat in the VDD well
    with their sources about 0.75 V below it, so their body effect took the headroom. Fix: MB1, MB3
    and MD2 each in an n-well tied to its source (gp, ma, sp1), the partners still matched: vsp
    107 mV, MP 39.7 uA (0.49x) at 1.62 V. What is left is the bias's: at ss_cold the stack's vbn unit
    gives 4.09 uA at 1.98 V (0.75x of tt, 0.73x at MP) and 3.12 uA at 1.62 V (MSP still 25 mV short
    of VDsat; the vbp units give 3.57 uA there). A local sink (a vbp unit into an NMOS diode W/L 4,
    MSP at W/L 4) gave 0.52x, not taken for three devices and a tie.
22. **The source-tied wells cost phase margin** (loop gain deck in build/, schematic, nominal, at
    60eba2a before CSP): tt 75.6 to 71.8 deg, ff_hot 62.4 to 59.5, ff_cold 64.4 to 59.0. Cause: vsp
    (the gates of MB1 and MB3, about 10 kOhm from the stack) and ma lost the body-effect conductance
    and the junction capacitance to VDD of MD2, MB1 and MB3; holding each body at its DC level with
    no signal gave back 1.4 (MD2), 2.2 (MB3) and 3.9 deg (MB1) at ff_cold. Fix: CSP 0.3 pF from vsp
    and CMA 0.5 pF from ma to VDD (MIM; both nets sit at VDD in PD): 75.3, 63.0 and 63.4 deg on the
    schematic. On the extraction, 30 samples: ff_hot 56.27 to 61.84 deg and ff_cold 55.02 to 63.21
    (d2dbf59), against 54.11 to 61.07 and 54.44 to 63.29 before the wells (7859a7d) and 54.26 to
    60.39 and 53.18 to 61.59 with CSP alone (e5df36f). Wake on the schematic within 0.04 us.
23. **The first vsp cap broke DRC and LVS** (Magic DRC and `signoff extract`, working tree before
    e5df36f): CSP drawn 12 x 12 um at x = 57.6 put its top plate 0.67 um from pb's riser (capm.11
    asks 1.34 um from unrelated metal3); and its metal4 lead met the vsp riser through a via3 drawn
    at the 0.2 um cut, which Magic's via3 (0.32 um, cut and enclosure) does not connect, so the
    extraction left the top plate apart from vsp. Fix: 11 x 13 um at x = 58 (1.57 um), via3 0.32 um.
24. **dp and dn unlike to VSS** (extraction at 7859a7d: 15.9 against 31.9 fF). Cause: in N6..N2 the
    dn bus ran beside the VSS bus in every row and dp beside dn (13.8 of the 16 fF in the summing
    block alone). With the VSS bus between them dn was still 4 fF over: its bus spans further from
    its riser than dp's in these rows. Fix: VSS bus between dn and dp in N6..N2, and the risers mb,
    dn, dp, VSS left to right, so that dp's riser runs beside VSS's: 29.8 against 29.9 fF (d2dbf59;
    both totals 85 fF).
25. **model_wake missed at ss_cold after the vsp and ma caps: 17.1% against 15%** (`signoff sim
    signoff/sciburst.toml model --corner ss_cold`, transistors on the extraction, d2dbf59): the
    transistors woke in 0.338 us, the model said 0.396 us. Without CSP and CMA (same wells, working
    tree) 0.376 against 0.389 us (3.5%); with CSP alone (e5df36f) 0.352 against 0.398 us (13.1%).
    Cause: the caps make the transistors wake faster at ss_cold, while the model, whose output stage
    is enabled by how far vsp and vsn have come to their final values, sees vsp settle later (at
    ss_cold it falls 1.5 V on the stack's 3.1 uA through the cap). The other corners stay in bounds
    (tt 0.11%, ss_hot 4.86%, ff_hot 4.59%, ff_cold 2.50%, 89caf1e). Fix: open; it belongs to the
    model's enable (model/), not to the circuit, whose caps hold the phase margin (entry 22).

26. **Growing the bias mirror in place moved the amplifier** (third round, M1; `signoff sim ... loop
    --corner ff_hot --samples 30 --schematic`, scratch netlists of 7859a7d). The mismatch split showed the
    lvt PMOS mirror M3/M4 carrying 3.8 of the 4.4% sigma of the core current (doc/blocks/bias.md). With
    M3/M4 at W=48 L=6 (same W/L) the phase margin at ff_hot fell from 59.2..64.6 to 56.6..60.8 deg;
    series-parallel arrays of 16/2 units instead cost 2.6 deg of the mean. Cause: M4's gate was vbp, so
    every vbp copy in the other cells (W=16 L=2, MS1/MS2 at W=120 L=3, ...) saw the VSG of another
    geometry and carried another current (supply over core current +5% at ff_hot). Fix: the core on inner
    nets (vbq, vnq); vbp and vbn are the gates of unit diodes fed by copies of the core.
27. **A standard-PMOS core mirror broke the operating point** (pfet_01v8 W=12 L=6, for its 2.4x lower
    Vth mismatch coefficient; ac, ss_cold, 30 samples, schematic, scratch): 5 of 31 runs fell back to
    the transient operating point and 8 of 30 landed on a wrong state (gain -50 dB). Cause not traced;
    the same topology with the lvt mirror converges directly in every run. Fix: lvt W=40 L=5.
28. **Regenerating only vbp cost 5 dB of gain at ff_hot** (ac, ff_hot, 30 samples, schematic, scratch):
    vbn stayed the gate of the enlarged core diode (W=L=4.5), so the summing block's P-stack sink MSP, a
    W=2 L=2 vbn copy, carried another current; gain 76.3..79.7 dB became about 70.5..74.5 dB (and one
    sample railed). Fix: vbn from unit diodes too (MNa/b), fed by copies of the core mirror (MQNa/b), so
    no cell outside the bias follows the core's geometry.
29. **The long NMOS core steepened the current's corner spread** (ac, nominal, schematic): at W=L=4.5
    with R1 shortened to keep 10.4 uA at tt, ugf fell 3% at ss_cold and rose 2.6% at ff_hot against the
    old core, the wrong way for both thin rows (ugf at ss_cold, phase margin at ff_hot). Cause: at the
    same W/L a longer channel runs in stronger inversion with a steeper mobility-driven temperature
    dependence. Fix: W=5 L=4 (W/L 1.25, 200 um2 in the core), R1 L=33: 9.93 / 24.56 MHz at ss_cold /
    ff_hot against 10.01 / 24.45 before.
30. **The start-up detector's bin fails BSIM4's check at ss, -40 C** (plain ngspice .op of the bias cell
    with signoff's continuous models, no ng_nomodcheck): "Fatal: Pclm = -0.00102272 is not positive" for
    MXP, pfet_01v8 W=0.42 L=20 (pshort_model.41). Fix: W=0.55 L=20, as for MSD and MSS; every device of
    the cell then passes (two warnings of negative Eta0 on W=0.42 L=1 NMOS remain, warnings only).
31. **vbpc can't give both cascode rows 100 mV** (third round, M2; plain .op of the amplifier with the
    ac bench's servo, schematic). Lowering vbpc by about 100 mV (MDP 0.42/0.7) brought MS1/MS2 to 114 mV
    above VDsat at ss_cold (42 before; ss_cold gain 68.86..75.39 became 77.50..82.53 dB, extracted, 30
    samples), but MC1 is at -15 mV at ff_hot (88 before). Cause: at ff_hot VSD(MS) + VSD(MC) = VDD - ma
    is set by the class-AB P stack (VSG(MD1) + VSG(MD2) - VSG(MB3)) and leaves about 130 mV for both
    margins together. Not fixed here: it needs the P stack's headroom (architecture M3); the ff_hot gain
    stays met (74.3..78.2 dB, extracted, 30 samples).
32. **The ac bench landed on its railed state at tt, sample 11** (extracted, 30 samples, 2332bd6): OUT 9
    mV, INN at -891 kV, gain -52 dB; the bias there is running normally. Cause: the servo's DC gain of 1e6
    times the amplifier's admits that solution, and which sample Newton takes there depends on the path
    (the same happened to one sample at ff_hot in a scratch form of this round). Fix: not in the bias
    cell. The same deck with `.nodeset` also on v(xdut.vbp) = vdd - 0.63 and v(xdut.vbn) = 0.77 (a copy
    run by hand in build/) lands on the right state: gain 86.0 dB, ugf 16.5 MHz. The ac bench now has
    those nodesets and a guard that withholds its figures when INN is more than 50 mV from INP (it met
    the same railed state at tt, sample 21, INN at -3 kV, gain read as 69 dB, after the merge of this
    round; with the nodesets it reads 86.8 dB there).
33. **A multi-finger device simulates differently on the schematic and on the extraction** (ac, ss_cold,
    nominal, third round before the bias change). The schematic read ugf 10.2 MHz and 9.28 uA in the
    bias core, the extraction 8.40 MHz and 8.44 uA. The schematic's M2 is one instance W=16 nf=4; the
    extraction has four W=4 devices, and the kit's models depend on the finger's width. The same
    schematic netlist with M2 split into four W=4 instances reads 8.42 uA; with the extraction's
    capacitance added on the schematic it still read 9.65 MHz. Consequence, not a fix: figures for the
    rows are taken on the extraction only, and a change is judged there.
34. **The gate nets gp and gn crossed the cell to their power-down ties** (extraction, third round):
    their ties MTGP, MTGN sat in pdsw at the left of the row, so the tracks of gp and gn ran from pdsw
    to the output block: 123 and 98 fF. Removing all the extracted capacitance of gp and gn in a copy
    gave +3.4 deg of phase margin at ff_hot and +2.5% of ugf at ss_cold (nominal). Fix: the two ties
    moved into the summing block (same devices and phases), beside the output: 104 and 79 fF, phase
    margin +0.75 deg at ff_hot and +0.9 deg at ff_cold, nominal (loop, extracted, 018f760).
35. **The start-up kick ran the bias core 2.4x over** (wake, ss_hot, extracted, after the bias cell's
    inner core): wake 0.76 us against 0.40 us before. The latch's sense MSP sat on vbp, which the core
    reaches only through its copies MNVa/b slewing the amplifier's gate load on vbp; the kick on vbq
    stayed on until then, the core's current reached 2.4x its final value and decayed over 0.4 us.
    Sensing vbq with MSP at W=32 released the kick too early (0.81 us, the core then crept up from
    below). Fix: MSP at W=16 L=2 on vbq (release at 107-115% of vbq's final VSG), and a second kick
    device MK2 on vbp, gated by kg like MK: wake 0.48 us at worst (ff_cold), startup 0.34 us (ss_cold),
    extracted, commits 6fa5334 and the next. The startup bench's reference band went from 3x to 2x of
    the design current: with the kick left on (the planted fault) the core ran at 28.5 uA at ss_cold,
    inside 3x; every corner now fails the faulted copy.
36. **model_wake missed at three corners after the bias cell's inner core** (model bench, extracted, five
    corners): -17.3% at ff_hot, -16.2% at ss_hot, -15.4% at ss_cold. Cause: the model took the bias
    excess from the core's current across R1, while the amplifier's units copy vbp, which the core now
    reaches through its copies; the vbp diodes' current lagged the core's by up to 0.15 us. Fix: the
    model's bias excess and its error per unit of excess are read on the vbp diodes' current (device
    probes in the block decks, which run the leaves' schematics): 2.3% at tt, 4.0% ss_hot, 1.7% ss_cold,
    0.24% ff_cold; ff_hot still -16.4%: there the transistors, recovering from their undershoot near
    VSS, overshot by 42 mV and rang, which the model's recovery does not. With RZP at L=9 (one commit
    later; more phase margin at the fast corners) the transistors ring less and the model reads 5.5%
    at tt, 6.8% ss_hot, 4.0% ss_cold, 7.1% ff_hot and 3.2% ff_cold (model bench, extracted).
    run by hand in build/) lands on the right state: gain 86.0 dB, ugf 16.5 MHz. Reported to the benches'
    owner.
37. **iq_out missed at ss_cold, 1.62 V: 38.36 uA against 40** (M3; `signoff sim ... iqout`, schematic
    leaves with the extraction's capacitance, 6fa5334). Cause: the P stack's sink MSP, a vbn copy W=2
    L=2 (W/L 1, 3.1 uA there), sat at VDS = vsp of 107 mV under its VDsat, and the output pair follows
    it around the loop. Fix: MSP a 1:1 copy of a local diode MSK (nfet_01v8 W=16 L=2 each, W/L 8, one
    array, drains vsk vsp vsp vsk) fed by a vbp unit MSF, with MT7 tying vsk to VSS in power-down;
    vbn no longer feeds this cell; its port was later taken out of the cell, the top and the block decks. iqout at 8ee7813 (uA, ratio to
    80): tt 74.0 / 89.7, ss_hot 71.9 / 85.8, ss_cold 41.7 (0.52x) / 57.6, ff_hot 114.1 / 132.1 (1.65x),
    ff_cold 73.4 / 91.3 at 1.62 / 1.98 V. What is left: at 1.62 V MSP sits at 94 mV and carries 12%
    under MSK (VDS 0.66 V; a knee near 0.1 V and the slope beyond it, not VDsat, which reads 47 mV),
    and the stack's own VSGs leave no more room; W/L 16 or 32 gave the same, L=4 0.54x (no room in
    row N1). Costs (extracted, 30 samples, 8ee7813): wake 0.57 to 0.69 us at ss_cold (vsk's gate
    charge on 3.9 uA; nominal; model_wake 4.68% there); phase margin 55.72..60.18 deg at ff_hot and 55.99..61.96 (sigma 1.58) at
    ff_cold, ugf 8.94..11.54 MHz at ss_cold, iq 205..242 uA at tt, against 56.8 (ff_cold, sigma
    1.04) and 9.48 MHz worst before (the samples are not comparable across a layout edit).
38. **Held plate pushed past VDD with OUT driven in power-down** (M5; wake bench, extracted, ce32892
    before the fix). With OUT forced to VDD through 100 ohm at ff_hot, cp rose 0.66 V over VDD through
    CCP, forward-biased SWP2's drain junction and came back 0.51 V off its held value. Cause: the caps'
    bottom plates sat on OUT, so whatever drove OUT moved the isolated plates with it. Fix: the bottom
    plates of both caps are one net co, joined to OUT by a transmission gate SWO1/SWO2 (nfet_01v8_lvt and
    pfet_01v8_lvt, W=40 L=1, late phase, opened with the gate-side switches) and tied to VSS by MTCO
    (nfet_01v8 W=1 L=0.35, early phase) in power-down. The gate adds about 130 ohm in series with both
    caps at OUT = 0.5 V (1.8 kOhm at most, near 1 V at ss_cold); loop phase margin moved by less than
    1 deg (schematic, ff_hot 64.4 -> 63.9). Rz with the gate: at the quiescent point the gate is
    73-222 ohm over the five corners (schematic .op), 2-5% of RZP's 4.2 kOhm, so RZP (L=9) and RZN
    (L=27) stay; with SWP2 at W=40 (entry 39) the CI run of 3779dd6 reads phase margin 60.8 deg worst
    of 150 samples, ugf 9.58 MHz, and 59.99 deg at the crossing ss, 1.62 V, -40 C, res and cap low.
39. **Held voltage moved 115 mV at ff_hot on entering power-down** (row hold_drift, wake bench,
    extracted, 7103ee2 with SWP2 W=80). Not leakage: the plate stayed within 1 mV over the 100 us. Three
    steps as PD rises (node by node, scratch run at 0.05 ns): +38 mV as the late phase opens SWP1/SWP2
    (at ff_hot cp sits at 1.37 V, so SWP2's PMOS channel is the larger and leaves its holes on cp); +70
    mV as MTCO pulls co from 0.63 V to VSS, since cp's parasitics to fixed nets (about 100 fF: switch
    junctions and overlaps, wiring) make it follow co by 11% of that step (co had floated up from OUT's
    0.5 V while both sides were open); +9 mV as rp rises to VDD. The co step reverses on wake when co
    returns to OUT, but the row reads the cap's voltage as it stands. Fix: SWP2 at W=40 (four 10 um
    fingers): less channel charge and less parasitic on cp; the gate stays 200-660 ohm over the five
    corners (NMOS half carries it except at ff_hot). Held voltage now moves 12 to 42 mV (ff_hot worst),
    phase margin improved at the fast corners (worst sample 60.8 deg over all five, was 59.1).
40. **Loop gain read as 200 dB at 1 GHz in some samples at ss, -40 C** (phase_margin_drawn at
    x_ss_cold_rclo, extracted, 3 of 30 samples on the circuit of 7103ee2, then 7 of 30 with SWO2 as four
    10 um fingers: no pm_deg). Cause: a
    numerical artefact of the loop bench, not the circuit. Sparse 1.3 keeps the pivot order it chose at
    the sweep's first point (1 Hz) for every later frequency, and with the 1 MH loop break the matrix
    spans about 1e15 at 1 GHz; in those samples the reused order gave garbage (OUT rising as f^2). The
    same sample swept from 1 MHz, or with KLU from 1 Hz, gives a normal curve crossing at 17-19 MHz.
    Removing or resizing SWO2 moved which samples broke (it changes the matrix), which first looked like
    a model-bin fault of the 5 um lvt PMOS fingers. Fix: the loop bench runs KLU (.options klu); all 30
    samples gave 60.1-63.9 deg there (signoff sim, extracted, the tree of f84b5e2 before SWP2 went to W=40),
    and 59.99-62.93 deg in the CI run of f879859. SWO2 stays at four 10 um fingers (as tall as the
    switch row).
41. **CI over its 20 minutes: 1476 s** (clean clone of 6700ee2, empty HOME; the configuration
    sciburst's spec checks alone 1184 s). Cause: the bench wake's 175 runs (150 of them wake_mc's
    samples, 20 the held-plate cases) at a 20 ns step over 116 us, about 16 s each alone and 30-40 s
    each with eight at once on this machine (eight runs together took 40 s, four 23 s, one 16 s).
    Fix: the wake deck steps at most 100 ns where the circuit sits still and at most 20 ns, from
    trains of breakpoints, over PD's rise, the drive's switchings and the whole wake-up window: 8.3 s
    alone against 19.8 s, with the same figures within the simulator's tolerance (doc/benches.md,
    wake).
    The clean-clone CI of 7043844 (the same circuit and benches as 3779dd6) took 1209 s, 9 s over;
    the machine's load varies (eight runs at once each took 2.5x their time alone). The bench startup
    (three copies of the cell over 104 us, about 85 s a run with two at once) got the same step
    control: at most 100 ns, and 20 ns breakpoint trains over copy A's sleep and the whole window
    after the event: 48 s against 85 s at ss_cold (scratch runs on the extraction of 7043844), settle_us within one 20 ns sample (0.3206 against
    0.3226 us), kick_release_pct and the phase gaps the same.
    Clean-clone CI of f879859 with both step changes: 961 s, SIGNOFF PASS on both configurations
    (spec checks 754 s, faults 117 s), the same figures as the run of 3779dd6 but for startup
    (0.321 us worst, at ss_cold, against 0.323 us at ff_cold).
    The clean-clone CI of d8fa2d5 (after the review's comment and deck tidying): 959 s, SIGNOFF PASS
    on both configurations, every row's values the same as f879859's.
42. **Phase margin short on a capacitive load alone** (design review D1; loop bench with capload 1,
    5 pF and no resistor, extracted, nominal, tree of 2da8525): 55.2 deg at ff_hot and 55.6 at ff_cold,
    against 62.5 and 63.4 with the rated load. Cause: with no 10 kOhm to mid-supply MN carries no extra
    40 uA, so the output stage's gm and with it the non-dominant pole fall, while the crossing stays
    near 23 MHz. Scratch sweeps on that extraction (cap sizes and resistor lengths edited in the run
    folder's netlist): each Miller cap's side 20, 20.5, 21, 21.5, 22 um gave 55.6, 58.0, 60.3, 62.6,
    64.8 deg at ff_cold (5 pF alone) and ugf at ss_cold (one mismatch sample) 10.63, 10.31, 9.99,
    9.69, 9.38 MHz; RZP L=7 gave +1.0 deg and L=12 -3.0 deg, RZN L=20 +1.5 deg and L=34 -3.5 deg
    (ff_hot), each with a lower crossing. Fix: both caps 20 x 22 um (the area of 21 x 21 um, grown in
    one direction so that the output block's drawing only moves up by 2 um): 59.7 deg at ff_hot and
    60.2 at ff_cold on that extraction. With the class-AB bias change of note 43 drawn (4fdacd3) the
    same bench gives 57.8 deg at ff_hot (30 samples 56.6-58.9) and 59.4 at ff_cold, and ugf at
    ss_cold 9.23-11.09 MHz over 30 samples; why the bias change costs about 2 deg at ff_hot was not
    analysed.
43. **iq_out spread over mismatch: 35.9-49.6 uA at ss_cold, 1.62 V** (design review D3; iqout, leaves'
    schematics with the extraction's capacitance, 30 samples, sigma 2.91 uA or 7.0%, nominal 41.7 uA;
    at ff_hot, 1.98 V 122-146 uA). Cause: the translinear loops' small devices. Scratch variants, each
    30 samples at ss_cold, 1.62 V (sigma as % of the nominal): MD1 and MD3 at four times the area
    (W=5 L=2) 5.5%; the stacks' feeds MSF and MSN at four times the area (W=32 L=4) 5.7%, and their
    long channel lifted ss_cold, 1.62 V to 49.3 uA and cut ff_hot, 1.98 V to 115.9 uA (against 41.7 and
    132.1): the L=4 copy of vbp drifts against the loop over corners; MSK/MSP at four times 6.7%; MD2/MD4
    at L=2 6.5%; MB2, MB4 and MD4 at four times no change. MD1 and MD3 at two of MP's fingers with the
    stacks' current kept at 5 uA halve their density and MP's current (25.7 uA at ss_cold); keeping
    the loop's ratio by the other diode instead (MD2 W=16, MD4 W=2) gave 6.0% with a sample at 40.18 uA.
    Fix: MD1 and MD3 at two of MP's and MN's fingers (W=5 L=1, one at each end of the output arrays),
    the stacks at 10 uA so that the loop's densities hold (MD2 W=64, MD4 W=8, MSP W=32), the feeds MSF
    and MSN at L=4. The P stack's reference branch then runs at a quarter (MSF W=16 L=4 at 2.5 uA into
    MSK W=8, which MSP copies 4:1), which saves 7.5 uA of supply current at no cost in spread: iq_out
    43.4-126.4 uA over 300 samples (every corner and supply end), 43.4-54.8 uA at ss_cold, 1.62 V
    (sigma 2.43 uA, 5.0%), schematic leaves at 8dd203c. The stacks cost 7.5 uA more than before at
    tt; with the 10 uA reference branch the row iq held at 233.4-255.9 uA over 30 samples (extracted,
    4fdacd3).
    Two side effects met on the way. Moving MD1/MD3 out of summing left the model's first-stage deck
    (which runs summing without the output leaf) with the stacks ending on nothing: the deck now takes
    MD1/MD3's lines from the output leaf's netlist (model/netlist.py). And model_wake read 28.8% at
    ff_hot on this circuit before the inrush work was merged (model bench, extracted, 25df4e3: the
    transistors 0.301 us, the model 0.214 us), the same slow tail that entry 44's i_rest term
    carries; with it merged, 0.67% there (CI run of 5c4ef63).
44. **Wake inrush 1.93x at tt and 3.15x at ff_cold** (design review D4; wake bench with the rated
    load, pdcase 0, extracted, 2da8525, scratch runs of the deck with at most 2 ns steps over
    110-112.5 us): the peak of Vsup's current in the 2 us after PD's fall over the run's settled
    supply current was 424.7/219.7 uA at tt, 247.9/197.7 (1.25x) at ss_hot, 364.2/134.2 (2.71x) at
    ss_cold, 465.1/334.9 (1.39x) at ff_hot and 760.2/241.3 (3.15x) at ff_cold. Three causes, read
    node by node: (1) the vbp kick MK2 (W=0.42 L=1, gate kg at VDD) sank far more than the vbp
    diodes' 10.4 uA and held vbp 110 mV (tt) to 180 mV (ff_cold) past its final VSG until the latch
    released, so every vbp source of the amplifier ran at up to twice its current while the kick's
    own current came from VDD through the diodes: the peak at tt (110.064 us, kick still on) and the
    first of two at ff_cold; (2) the late phase's wake edge: MC1p (W=2) charging the Miller
    switches' NMOS gates on pdlb, then MC2n (W=1) pulling pdl, drew 270-430 uA for about 3 ns from
    VDD (the peak at ss_cold, and at tt and ff_cold once MK2 was weakened; 2% higher at 0.25 ns
    steps than at 2 ns); (3) at ff_cold the start-up latch releases the core kick MK late (vbq at 125%
    of its final VSG: the hold MSD, an NMOS at VGS = VDD, is 3-4x stronger there than at ss_hot),
    the core overshoots to 1.7x and OUT undershoots to 0.29 V, and MP's return of OUT to 0.5 V into
    the 5 pF is the second peak. Fix: MK2 at L=3 and the wake edge of the late phase slowed (MC1p
    W=0.84, MC2n W=0.42; the sleep edge, MC1n and MC2p, unchanged, so the Miller switches still
    open first and the held voltages see the same edges). Wake bench on the extraction of 63d9956
    (inrush_peak_ua / inrush_settled_ua = inrush_ratio; wake_us): tt 240.8/219.7 = 1.10x, 0.412 us;
    ss_hot 197.7/197.7 = 1.00x (the peak is the settled current), 0.480 us; ss_cold 141.8/134.2 =
    1.06x, 0.530 us; ff_hot 346.1/334.9 = 1.03x, 0.323 us; ff_cold 405.4/241.3 = 1.68x, 0.428 us
    (was 0.443, 0.465, 0.479, 0.277, 0.429 us). The crossings (scratch configuration, extracted,
    63d9956; before: the same extraction with the three devices set back by hand): ss, 1.62 V,
    -40 C, passives low 224.5/195.0 = 1.15x, wake 0.385 us (1.89x, 0.328 us before); ff, 1.98 V,
    85 C, passives high 283.1/219.5 = 1.29x, 0.622 us (2.14x, 0.622 us before). Startup (63d9956):
    settle_us 0.321 us at ss_cold and 0.230 us at ss_hot (0.321 and 0.212 before), kick_release_pct
    113.5 and 107.0, gap_wake_ns 29.5 and 32.6 (24.4 and 28.8 before), gap_sleep_ns unchanged.
    The goal of 1.5x is not met at ff_cold: its peak is cause (3), OUT's return after the core's
    overshoot (about 10 ns wide at 90%). Tried on the extraction (scratch, five corners): MK2 removed
    (1.66x at ff_cold, wake 0.673 us at ss_cold); MK2 at L=2 (1.96x at ff_cold); MK2 with 10-40 kOhm
    in its source (1.72-1.81x); MK longer or with 10-50 kOhm in its source (vbp then leads the core:
    2.1-2.7x at ff_cold); MSP at W=20 or 24 (earlier release: 1.36-1.44x at ff_cold, but the core
    then creeps up from below, wake 0.60-0.73 us at ss_hot and ss_cold); vbp switched onto vbq during
    the kick in place of MK2 (1.83-2.22x); the cascode-bias branches at twice their current (wake
    0.29 us at ff_hot, 0.53 us at ss_hot). What is left for the goal: a release threshold that does
    not follow MSD's NMOS spread (3-4x between ss_hot and ff_cold).
    model_wake at ff_hot then read 29.3% against 15% (model bench, 63d9956: the transistors 0.323
    us, the model 0.229 us; the other corners 0.8-5.8%; 8.2% at ff_hot at 2da8525). With MK2 at L=3,
    vbp comes up after the core at ff_hot (vbp's gate load on MNVa/b alone once the kick ends), so
    vbpc, which the fold's slewing pulls about and the weak diode MDP (5 uA) brings back, is still
    150 mV low at 0.26 us and OUT follows it in a 7 mV tail (with vbpc held at its final value from
    the wake on by a scratch source, the same extraction wakes in 0.250 us at ff_hot). The model had
    no term for it: its bias excess is the vbp diodes' current alone. The first stage's own output
    current at zero input in the model's block run (gates held) shows it: -0.71 uA at 0.264 us at
    ff_hot, 3.7 mV at its gm1 of 192 uS, the transistors' tail. Fix in the model (doc/model.md):
    that current less its final value, i_rest(t), is added to the stage's current from the moment
    the bias first reaches its final value (from PD's fall it read 18.6% late at ss_hot and ss_cold).
    Model bench on 63d9956 with it: 9.17% (tt), 5.60% (ss_hot), 9.24% (ss_cold), 4.42% (ff_hot),
    4.05% (ff_cold).
    Other rows on 63d9956 (signoff sim, extracted): wake_mc 0.300-0.555 us over 150 samples (worst
    ss_cold, sample 13); hold_drift 43.8 mV worst (ff_hot), hold_plate 0, hold_wake 0.530 us,
    hold_iout 0.105 uA in the four pdcases; startup 0.075-0.321 us at the five corners; function 0
    fails at the five corners; the planted fault startup_left_on (applied to a copy) fails startup
    at all five (settle_us 4 us, core 28.5-50.9 uA). Not a row: with OUT on 5 pF alone (pdcase 3)
    the same figure reads 1.21-2.41x (ff_cold worst), since OUT then starts from where it floated.
45. **CI over its 20 minutes again: 1268 s** (clean clone of ab52723, empty HOME, nothing else running;
    sciburst's spec checks 1024 s against 754 s at d8fa2d5). Cause: the fourth round's rows add 150
    loop runs (phase_margin_cap) and 290 iqout runs (iq_out's samples), about 860 core-seconds, and
    the wake bench's 175 runs took 20 s each with eight at once (3550 core-seconds, 44% of the spec
    checks' work). Fix: the wake deck's step cap goes from 100 ns to 250 ns where the circuit sits
    still, its 20 ns breakpoint train covers the wake-up's first 3 us instead of 6 (the latest wake
    seen is 0.6 us; the simulator's own step control holds the rest), and the train after PD's rise
    runs 1.2 us instead of 0.3. On the extraction of ab52723 (tt, ss_cold, ff_hot; OUT idle and driven
    to VDD; six runs at once) the held voltages stay the same, wake_us and wake_self_us move by at most
    1 ns, and a run takes 10.5-11.1 s against 15.2-20.3 s. A 1 us cap gave the same figures to 1e-8 in
    a little less time, but the tests' stand-in (an ideal delay line and ideal switches) then stopped
    with too small a time step at 10.3 us, and the deck printed wake_us = 0 from the truncated run:
    the deck now quits without figures when its transient ends before 116 us (a test holds it).
46. **Gain thin at the fast, hot, low-supply crossings** (`make crossings VIEW=extracted` at c4f3082,
    30 samples each): dc_gain 70.17 dB at ff, 1.62 V, 85 C, res and cap high and 70.34 dB with res and
    cap low, against 72.98 and 73.90 dB at 4a7a52b. Cause: the stacks' L=4 feeds of note 43 lower MP's
    quiescent current at fast corners (iq_out 101-116 uA mean at ff_hot against 114-132 before), so
    gp sits higher and the cascodes MC1/MC2, already short of the plan's headroom there, go further
    into triode (schematic .op at ff_hot, 1.98 V: -29 and -7 mV over VDsat, against -2 and +18 mV).
    Not fixed: every row holds at every corner and crossing; the cascode headroom stays in
    `signoff/pending`. The same crossings give the thinnest phase margin on 5 pF alone, 56.4 deg at
    ss, 1.62 V, -40 C, res and cap low (the caps at their low corner).
