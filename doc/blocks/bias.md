# bias: constant-gm reference, start-up and cascode bias

Hand-written. Schematic `xschem/bias.sch` (netlisted to `build/netlist/bias.spice` by `make netlist`).
Ports, in order: `VDD VSS pd pdb vbp vbn vbpc vbnc`. `pd` is high in power-down and `pdb` is its
complement; both come from `pdsw` (in the top they are the nets `pde`/`pdeb`).

## Third round (M1, M2, detector): what changed

The core no longer drives the amplifier's gates. Its PMOS gate `vbq` and NMOS gate `vnq` are inner nets;
`vbp` and `vbn` are the gates of two unit diodes each (MPa/b, the PMOS unit; MNa/b, the NMOS unit), fed by
copies of the core (MNVa/b of M1, MQNa/b of M4). The core devices could then grow for the mismatch
without moving the voltage that a unit copy elsewhere sees at 5 uA. The measurements and the
attempts that led here are below (mismatch split) and in `doc/design-notes.md`, entries 26-29.

| device | before | now | why |
|---|---|---|---|
| M4a/b, M3a/b | lvt W=16 L=2 nf=2, gates on `vbp` | lvt W=40 L=5 nf=2 on `vbq` | the mirror's Vth mismatch was 3.8 of the 4.4% sigma of the core current |
| M1a/b, M2 | W=2 L=2; W=16 L=2 nf=4, on `vbn` | W=5 L=4; W=40 L=4 nf=4, on `vnq` | 200 um2 of NMOS; W/L 1.25 keeps the old ss_cold/ff_hot ratio of the current |
| R1 | L=38.5 | L=33 (7.88 kOhm nominal, the value the benches use) | 10.4 uA a branch at tt with the new core |
| MPa/b, MNVa/b | - | lvt W=16 L=2 nf=2; nfet W=5 L=4 | `vbp` output: unit diodes, fed by copies of M1 |
| MNa/b, MQNa/b | - | nfet W=2 L=2; lvt W=40 L=5 nf=2 | `vbn` output: unit diodes, fed by copies of M4 |
| MTQ, MTQN | - | pfet / nfet W=0.42 L=0.35 | power-down ties: `vbq` to VDD, `vnq` to VSS |
| MK | drain `vbp` | drain `vbq` | the kick starts the core; its copies then pull `vbp` down and `vbn` up |
| MDP | lvt W=0.55 L=0.6 | lvt W=0.42 L=0.7 | `vbpc` about 100 mV lower (M2) |
| MXP | pfet W=0.42 L=20 | pfet W=0.55 L=20 | the 0.42 x 20 bin fails BSIM4's check at ss, -40 C |

The two output branches add 20.8 uA at tt (iq 210-229 uA over 30 samples at tt, extracted, against
180-211 before; the row's limit is 260 uA). Every bench that reads the branch current (the ac and
loop guards, startup) divides the voltage across R1 by its nominal 7.88 kOhm, at every resistor
corner, so `op_ibias_ua` is the nominal reading and the guards' bands sit about the design ratio.

### Mismatch split (M1)

`signoff sim signoff/sciburst.toml ac --corner ss_cold --samples 30 --schematic -j 3` on a scratch
copy of the netlist of 7859a7d (build/netlist/sciburst.spice edited, W and L of the named devices
scaled together, so W/L and K stay), `op_ibias_ua`:

| variant | min..max (uA) | sigma (uA) | sigma / nominal |
|---|---|---|---|
| as drawn (M1/M2 2/2 um units, M3/M4 lvt 16/2) | 7.844..9.285 | 0.379 | 4.45% (nominal 8.524) |
| NMOS core x3 in W and L (9x area) | 6.900..8.052 | 0.288 | 3.86% (nominal 7.457) |
| PMOS mirror x2 in W and L (4x area) | 8.086..9.090 | 0.252 | 2.96% (nominal 8.511) |
| both | 7.137..7.697 | 0.148 | about 2.0% (mid-range) |

In quadrature the NMOS pair gives about 2.35% and the PMOS lvt mirror about 3.8%, with nothing else
left over: the kit's lvt PMOS has four times the NMOS's Vth mismatch coefficient (vth0_slope 13.9 against
3.36 mV um). So the mirror had to grow as well, and since its diode was `vbp`, the voltage all vbp
copies follow, growing it in place moved the amplifier (design notes, entry 26). Hence the inner core.

Final cell (commit 2332bd6), `op_ibias_ua` over 30 samples at ss_cold: schematic 7.086..7.590, sigma
0.128 (1.7% of the mid-range, 39% of the 4.45% before); extracted 7.150..7.577, sigma 0.112 (1.5%,
against 7.960..9.053, sigma 0.283, 3.3%, on the extraction of 7859a7d: 46%).

### vbpc (M2)

Margins VSD - VDsat (mV) from a plain ngspice `.op` of the whole amplifier (the ac bench's servo and
load, signoff's corner model files, nominal, no mismatch) on the schematic netlist; devices
`@m.xdut.xsum.xms1.msky130_fd_pr__pfet_01v8_lvt[vds]` and `[vdsat]` and the same for xms2, xmc1, xmc2.
Deck in build/ only (scratch).

| corner | vbpc before / now (V) | MS1 / MS2 before | MS1 / MS2 now | MC1 / MC2 before | MC1 / MC2 now |
|---|---|---|---|---|---|
| ss_cold | 0.632 / 0.550 | 42 / 42 | 114 / 115 | 419 / 539 | 352 / 464 |
| tt | 0.902 / 0.813 | 55 / 55 | 132 / 132 | 300 / 347 | 211 / 261 |
| ff_hot | 1.132 / 1.032 | 67 / 68 | 146 / 151 | 88 / 137 | -15 / 40 |

MS meets its 100 mV at ss_cold; MC1/MC2 miss theirs at ff_hot, and can't meet it by `vbpc` alone: at
ff_hot VSD(MS) + VSD(MC) = VDD - ma is set by the P stack (VDD - ma = VSG(MD1) + VSG(MD2) - VSG(MB3)),
and the two margins add to only about 130 mV on MC1's side (155 mV before, when MC1 already had 88).
MC1 was at 88 mV at ff_hot before this change. The ff_hot gain stays met (74.3..78.2 dB, extracted, 30
samples); the ss_cold gain went from 68.86..75.39 to 77.50..82.53 dB (extracted, 30 samples). A `vbpc`
that moves with the corner the other way (lower at ss_cold, higher at ff_hot) needs the P stack's fix
(architecture M3) first.

### Start-up detector

MXP at W=0.42 L=20 stops a plain ngspice `.op` of this cell at ss, -40 C with "Fatal: Pclm =
-0.00102272 is not positive" (bin pshort_model.41) in signoff's continuous models
(`$PDK_ROOT/sky130A/libs.tech/combined`); the binned `sky130.lib.spice ss` passes it. MXP is now W=0.55
L=20 (W/L 1/36 against 1/48: MXN, W/L 0.42, still wins by far). The `.op` of the cell alone (VDD 1.62 V,
pd low, no ng_nomodcheck) passes with both model sets at ss, -40 C for every device of the cell; the
continuous set warns of a negative Eta0 (a warning, not a fatal) for the W=0.42 L=1 NMOS MK, MXN and MDN.
The cell lands running: kg 19 nV, det 0.5 uV, sn at VDD.

## Changed after the first cut

The first cut (described by the figures at the end of this page) used the plan's first PMOS unit,
W=4 L=2, and cascode-bias diodes sized for L=0.5 cascodes. The signal path then moved to a PMOS unit of
W=16 L=2 (lower VDS(sat), more area for the offset) and to L=2 cascodes, so the PMOS unit devices here
(M4a/b, M3a/b, MPN, and MSP at two units) follow it, and the diodes were re-sized on the ac bench
(MDN L=2 to 1, MDP W=0.42 to 0.55): see the design notes, entries 5 and 6. The sizes below are the
current ones; the figures at the end are the first cut's unless they say otherwise.

## Topology

- **Core (beta multiplier).** M1 (two NMOS W=5 L=4, diode, gate `vnq`) against M2 (K = 4, W=40 L=4
  nf=4) with R1 (res_high_po, W=1.41 um, L=33 um) in the source of M2. PMOS lvt mirror (W=40 L=5 nf=2):
  M4 (two devices, diode, gate `vbq`) on the M2 side, M3 (two) into M1. Each branch carries 10.4 uA at
  tt. `vbq` and `vnq` are inner nets: no amplifier gate sits on them.
- **Outputs.** `vbp` is the gate of the diodes MPa/MPb, the amplifier's PMOS unit (pfet_01v8_lvt W=16
  L=2 nf=2), fed by MNVa/MNVb (copies of M1, gate `vnq`); `vbn` is the gate of the diodes MNa/MNb, the
  NMOS unit (nfet_01v8 W=2 L=2), fed by MQNa/MQNb (copies of M4, gate `vbq`). Every unit in the other
  cells carries half an output branch, 5 uA at tt, and sees the diode voltage of its own geometry.
- **vbnc.** One vbp unit (MPN) into the diode MDN (W=0.42 L=1). MDN's W/L is about 1/10 of the NMOS
  cascode unit's (W/L 4), so `vbnc` sits above the cascode's VGS by the sink's VDS.
- **vbpc.** One vbn unit (MNP) out of the diode MDP (pfet_01v8_lvt W=0.42 L=0.7), about 1/13 of the PMOS
  cascode unit's W/L (8).
- **Start-up.** A latch holds a kick on until the core is up:
  - kick MK (W=0.42 L=1) sinks current from the core's `vbq`, and MK2 (W=0.42 L=3) from the
    amplifier's `vbp`, while their gate `kg` is high (MK2: `vbp` need not wait for the core copies
    MNVa/b to slew its gate load, design notes entry 35; L=3 so that it sinks about the vbp diodes'
    own current and `vbp` does not overshoot, which peaked the wake's supply current, entry 44);
  - `kg` = NOR(`sn`, `pd`) (MIP1, MIP2, MIN1, MIN2), so the kick is off in power-down;
  - `sn` is pulled up by the sense MSP (W=16 L=2, gate on the core's `vbq`) and pulled down by MSD (gate `kg`, the latch's
    hold, about 3 uA at every corner) and MSS (gate `det`, the set);
  - the detector MXP (standard PMOS, W=0.55 L=20, gate `vbnc`) / MXN (gate `vbn`) holds `det` high
    whenever the bias is off, so the kick is re-armed by DC, not only by a PD edge; MTD ties `det` to
    VDD in power-down, so every wake starts with the kick on. With the core at zero current, `vbn` (fed
    only by MQN) and `vbnc` (fed by MPN from `vbp`, fed by MNV) are low too, so the detector still sees it.
  - The latch flips when MSP's current beats MSD's, with `vbq` at 107-115% of its final VSG (startup
    bench's kick_release_pct, extracted, five corners); after that the start-up
    branch carries only MXP's and MK's leakage (nA).

## Sizes and why

| device | size | why |
|---|---|---|
| M4a, M4b, M3a, M3b, MQNa, MQNb | pfet_01v8_lvt W=40 L=5 nf=2 | core mirror and its copies into the vbn diodes; 6.25 units of area for the mismatch; lvt so the branches stack at 1.62 V (review R1) |
| MPa, MPb, MPN | pfet_01v8_lvt W=16 L=2 nf=2 | the amplifier's PMOS unit: the vbp diodes and the vbnc source |
| MNa, MNb, MNP | nfet_01v8 W=2 L=2 | the amplifier's NMOS unit: the vbn diodes and the vbpc sink |
| M1a, M1b, MNVa, MNVb | nfet_01v8 W=5 L=4 | core diode and its copies into the vbp diodes; 200 um2 of NMOS in the core |
| M2 | nfet_01v8 W=40 L=4 nf=4 | K = 4: in square law gm1 = 1/R and a loop gain of 2/3 at the operating point |
| R1 | res_high_po_1p41 L=33 | about 7.6 kOhm; L tuned for 10.4 uA a branch (5 uA a unit) at tt |
| MTQ / MTQN | pfet / nfet W=0.42 L=0.35 | power-down ties of the core's `vbq` (VDD) and `vnq` (VSS) |
| MDN | nfet_01v8 W=0.42 L=1 | sink VDS 0.29 V at tt, at least 74 mV above vdsat at five corners |
| MDP | pfet_01v8_lvt W=0.42 L=0.7 | `vbpc` about 100 mV lower than with 0.55/0.6: the top sources MS1/MS2 keep 114 mV above vdsat at ss_cold (M2, above) |
| MSWR | nfet_01v8 W=4 L=0.15 | series switch at the R branch's VSS end; about 150 Ohm by hand estimate, under 2% of R1; no VDS when open, so L=0.15 leaks nothing |
| MSWN / MSWP | nfet W=1 / pfet W=4, L=0.35 | series switches of the cascode branches; L=0.35 because L=0.15 leaked (design notes below) |
| MTR, MTN, MTP, MTD | W=0.42 L=0.35 | power-down ties of inner nets; minimum size, L for leakage |
| MK | nfet_01v8 W=0.42 L=1 | kick on the core's `vbq`: 45-65 uA peak (4-6x a branch) |
| MSP | pfet_01v8_lvt W=16 L=2 nf=2 | senses the core's `vbq`: the latch flips as the core reaches its current (on `vbp` it held the kick on into a 2.4x overshoot; at W=32 on `vbq` it let go too early) |
| MK2 | nfet_01v8 W=0.42 L=3 | second kick, on `vbp`, gate `kg`: `vbp` comes up with the core; L=3 keeps it from overshooting its final VSG, which ran every vbp source over its current at wake (inrush, design review D4) |
| MSD, MSS | nfet_01v8 W=0.55 L=20 | weak hold and set (about 3 uA); W=0.55 because W=0.42 with L of 8 or more is a broken model bin at ss |
| MXP | pfet_01v8 W=0.55 L=20 | weak detector pull-up; one device (a stack of long devices misbehaved, below); W=0.55 because the W=0.42 L=20 bin fails BSIM4's check at ss, -40 C |
| MXN | nfet_01v8 W=0.42 L=1 | pulls `det` down within ~100 ns once `vbn` is up |
| MIP1, MIP2 / MIN1, MIN2 | 0.84 / 0.42, L=0.5 | NOR; MIP1 (gate `sn`) sits above MIP2 so `kp` is tied to VDD in power-down |

**The PMOS source unit's VSD.** The plan's first cut asked for 0.25 V at tt with saturation margin at the corners.
In the first cut the models put that unit's (W=4 L=2 at 5 uA) vdsat at 0.285 V at tt, 0.194 V at ss_cold and 0.389 V at
ff_hot: 0.25 V is in triode at tt, with the current 12% down and the output resistance 10x lower than
at 0.5 V (scratch sweep at tt). MDP therefore puts the source at 0.36 V at tt, which keeps at least
57 mV above vdsat at every corner. The NMOS sink needs less: 0.29 V at tt against 0.185 V.

## Power-down

pdsw ties `vbp` to VDD, `vbn` to VSS, `vbpc` to VSS and `vbnc` to VDD. In this cell every branch is
cut at its rail end (MSWR, MSWN, MSWP, and the NOR's MIP2 for the kick) and every inner net has its
rail:

| net | PD rail | through |
|---|---|---|
| vbq | VDD | MTQ (gate pdb); M3, M4, MQN off |
| vnq | VSS | MTQN (gate pd); M1, M2, MNV off |
| nr | VSS | MTR (gate pd); R1 carries no current |
| nrb | VSS | R1 from nr (MSWR open) |
| nc1 | VDD | MTN (gate pdb); MSWN open |
| pc1 | VSS | MTP (gate pd); MSWP open |
| det | VDD | MTD (gate pdb); MXP off (gate vbnc = VDD), MXN off (gate vbn = VSS) |
| sn | VSS | MSS (gate det = VDD); MSP off (gate vbq = VDD) |
| kg | VSS | MIN2 (gate pd); MIP2 open |
| kp | VDD | MIP1 (gate sn = VSS) |

No tie opens a VDD-VSS path: each sits below or above an open switch or an off device. For the
burst bench's probe list (not edited here): to VDD `xdut.xbias.nc1 xdut.xbias.det xdut.xbias.kp`; to
VSS `xdut.xbias.nr xdut.xbias.nrb xdut.xbias.pc1 xdut.xbias.sn xdut.xbias.kg`. The inner nets `vbq` and
`vnq` (third round) are not in that list yet, and not labelled in the top cell.

## Figures, third round

`signoff sim signoff/sciburst.toml BENCH --corner C [--samples 30] -j 3` on the extraction of the
drawn cell (Magic, C only), commit 2332bd6 against 7859a7d (before this round, same commands):

| bench, corner, samples | figure | 7859a7d (before) | 2332bd6 (now) |
|---|---|---|---|
| ac, ss_cold, 30 | op_ibias_ua | 7.960..9.053, sigma 0.283 | 7.150..7.577, sigma 0.112 (reads 14% low, R1 above) |
| ac, ss_cold, 30 | gain_db | 68.856..75.387, sigma 1.75 (3 under 70) | 77.496..82.534, sigma 1.19 |
| ac, ss_cold, 30 | ugf_mhz | 7.636..9.427, sigma 0.446 (8 under 8) | 7.835..9.063, sigma 0.309 (3 under 8) |
| loop, ff_hot, 30 | pm_deg | 54.114..61.067, sigma 1.48 | 54.115..58.329, sigma 0.935 (1 under 55) |
| loop, ff_hot, 30 | op_ibias_ua | 13.527..14.831, sigma 0.332 | 11.941..12.413, sigma 0.129 |
| loop, ff_cold, 30 | pm_deg | 54.443..63.287, sigma 1.90 | 55.015..60.453, sigma 1.35 |
| ac, ff_hot, 30 | gain_db / ugf_mhz | - | 74.293..78.182 (sigma 0.971) / 21.724..24.104 (sigma 0.613) |
| ac, ss_hot, 30 | gain_db / ugf_mhz | - | 82.994..85.016 / 11.452..13.224 |
| ac, ff_cold, 30 | gain_db / ugf_mhz | - | 86.167..88.978 / 21.883..25.473 |
| ac, tt, 30 | gain_db | - | up to 87.554; sample 11 -52.39 (its .op landed on the servo's railed state, INN at -891 kV, OUT 9 mV; the bias there is running; with nodesets on vbp and vbn as well, by hand, 86.0 dB) |
| startup, ss_cold | settle_us (row at most 1) | 0.271 | 0.463 |
| wake, ss_cold | wake_us (row at most 2, stretch 1) | 0.367 | 0.590 |
| iq, tt, 30 | iq (row at most 260 uA) | 180-211 (README, 8d7a50c) | 210.1..229.3 |
| ipd, ff_hot | idd_ua (row at most 1) | 0.280 (README, 8d7a50c) | 0.275 |

eef26aa (labels `vbq`, `vnq` added in the layout, nothing else) gave the same figures for ac ss_cold,
loop ff_hot, ac tt, startup and wake at ss_cold. Wake at the other corners (extracted, 2332bd6): tt
0.647, ss_hot 0.774, ff_hot 0.686, ff_cold 0.546 us; startup: tt 0.496, ss_hot 0.574, ff_hot 0.490,
ff_cold 0.394 us; model_wake 1.38% at tt and 2.58% at ss_hot (`signoff sim ... model`).

`signoff run signoff/sciburst_core.toml -j 3` at 2332bd6 (and again at eef26aa): SIGNOFF PASS (Magic and KLayout DRC no
violation, LVS 105 devices and 6 ports match, phase margin on the extraction 56.65 deg at ff_hot, the
lowest of its four corners); area 63975 um2 (52272 before); the bias block is 238.5 x 34.1 um.

On the schematic (same commit, `--schematic`): ac ss_cold 30 samples op_ibias_ua 7.086..7.590 sigma
0.128, gain_db 78.372..83.656, ugf_mhz 7.935..9.822 sigma 0.435; loop ff_hot 30 samples pm_deg
59.198..63.688 sigma 1.06; nominal ugf_mhz at vcm 0 18.78 (tt), 9.93 (ss_cold), 24.56 (ff_hot) against
18.62, 10.01, 24.45 before. The planted fault startup_left_on, applied to 2332bd6: settle_us 4 at tt
(core 34 uA) on the extraction and on the schematic (caught); at ss_cold on the schematic the faulted
core settles at 24.9 uA, inside the bench's sanity band, and that corner passes.

What these leave: the ugf row at ss_cold and the phase-margin row at ff_hot still miss over mismatch
(3 and 1 of 30 samples); the bias current's share of their spread is now small (its sigma 1.5%), and
their nominal values moved little (ugf at ss_cold 9.22 MHz at vcm 0, extracted, against 9.23; the
core's phase margin at ff_hot 56.65 deg against 57.6).

After this block merged with the summing block's changes (source-tied wells, the P stack's local sink,
the gate nets' ties beside the output), the start-up re-tuned (MSP on `vbq`, MK2) and RZP at L=9, the
whole cell reads over 30 samples at every corner (extracted, `signoff sim signoff/sciburst.toml ac
loop`, seed 1): ugf at ss_cold 9.43..11.08 MHz (sigma 0.44), phase margin at ff_cold 59.15..63.73 deg
(sigma 1.22) and at ff_hot 59.30..62.46 deg (sigma 0.86); with seeds 2 and 3 the lowest samples are
9.08 MHz and 58.55 deg. Startup 0.34 us and wake 0.48 us at their worst corners (nominal).

## Figures (first cut)

**Start-up**, bench `startup` (`benches/startup.sp`), schematic, uncommitted working tree on HEAD
9f13a94 (with the signal-path cells as they stood in that tree), `signoff sim signoff/sciburst.toml
startup --corner C`:

| corner | settle_us (row: at most 1) | wake | ramp | startup_frac_pct | final_match_pct | icore_ua | kick_release_pct |
|---|---|---|---|---|---|---|---|
| tt | 0.096 | 0.096 | 0 | 0.0019 | 0 | 10.36 | 117 |
| ss_cold | 0.101 | 0.101 | 0 | 0.00006 | 0 | 7.42 | 114 |
| ss_hot | 0.049 | 0.049 | 0 | 0.0011 | 0.00001 | 9.68 | 105 |
| ff_hot | 0.080 | 0.080 | 0 | 0.043 | 0.00007 | 14.59 | 114 |
| ff_cold | 0.102 | 0.102 | 0 | 0.026 | 0.00009 | 10.95 | 129 |

The start-up budget of review R10 (0.6 us at ss_cold) holds with 0.10 us. At the end of the 100 us
ramp the core is already within 5% of its final current (ramp time 0). The kick is released with
`vbp` at 105-129% of its final VSG: it holds past the 90% point, and the core current then settles
with the loop's slow mode (a time constant of roughly 150 ns at tt, read off a scratch waveform).

**Operating point and leakage**: scratch decks outside the repository (this cell and pdsw with
stand-in gate loads of kit devices: 8 cascoded PMOS and NMOS unit stacks, 3 + 6 plain units), the
netlist of this schematic, uncommitted working tree on HEAD 9f13a94; transient averages for the currents:

| corner | branch (uA) | PMOS unit (uA) | NMOS unit (uA) | source VSD / vdsat (V) | sink VDS / vdsat (V) | cell current (uA) | detector MXP (nA) | PD current, 2 us-100 us after PD (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 10.36 | 4.91 | 5.02 | 0.364 / 0.285 | 0.293 / 0.185 | 31.3 | 0.19 | 0.06 |
| ss_cold | 7.42 | 3.45 | 3.48 | 0.285 / 0.194 | 0.217 / 0.130 | 22.1 | 0.00 | 0.02 |
| ss_hot | 9.68 | 4.65 | 4.71 | 0.406 / 0.299 | 0.357 / 0.211 | 28.9 | 0.01 | 0.22 |
| ff_hot | 14.59 | 7.00 | 7.20 | 0.448 / 0.389 | 0.375 / 0.247 | 44.4 | 5.1 | 9.1 |
| ff_cold | 10.95 | 5.12 | 5.25 | 0.317 / 0.260 | 0.226 / 0.152 | 33.3 | 2.0 | 0.02 |

(The units are the stand-in's cascoded units, with their cascodes on `vbpc`/`vbnc`; vdsat is the
model's.) 2 us after PD rises every inner net above is within 1 mV of its rail at tt, ss_cold and
ff_hot (same scratch decks). The PD current at ff_hot is lvt leakage of M3 and MSP (VSG = 0, full
VDD across).

Zero-state checks (scratch deck, schematic netlist, five corners): an operating point started from
a zero-current nodeset (`vbp` = VDD, `vbn` = 0, latch released) lands in the running state, and a
transient from all nodes at 0 with VDD present and PD low starts the core and releases the kick.

## Design notes (failures met, cause, fix)

- A W=0.42 L=20 nfet (first MSD) passed 25 uA at ss_cold at VGS 1.6 V: the kit's model bin for
  W 0.42-0.55 and L 8-20 (nshort_model.41) has a negative pclm at ss, and the operating point
  settled with the kick stuck on. Fix: W=0.55 for every long NMOS (MSD, MSS); W=0.42 only up to L=8.
- The first latch set device (MSS W=0.42 L=1) held the kick until `vbn` rose: `vbp` was pulled to
  150% of its final VSG. Fix: MSS as weak as MSD, and two units in the sense MSP.
- With MXN at L=4, `det` fell slowly and MSP/MSS carried about 4 uA for 0.5 us after start-up. Fix:
  MXN L=1.
- MSWP at W=2 L=0.15 (standard PMOS) leaked 95 nA at ff_hot in power-down. Fix: L=0.35 on every
  switch and tie that holds full VDD when off.
- The first detector pull-up was three L=20 PMOS in series (gate `vbn`). Its inner nodes, with only
  junction capacitance, ran to tens of volts in the models' transient when the gate stepped (the
  long channel's charge has nowhere else to go in the model): the planted start-up fault aborted
  with "timestep too small", and a bench of the stack alone showed -75 V. Its `det` node was also
  70 mV short of VDD 2 us after PD at ss_cold. Fix: one L=20 device, gated by `vbnc` (off at the
  operating point: nA instead of 33 nA at ff_hot), and the tie MTD.

## Open points

- The start-up bench reads currents by device probes of this schematic (`xbias.xm2`, `xmk`,
  `xmxp`, `xmsp`). signoff renumbers devices in layouts, so once the bias is drawn the bench needs
  node-based currents (for instance the voltage across R1 for the core, with the start-up branch
  brought out on labelled nets).
- The operating-point, margin and leakage figures above come from scratch decks, not from a
  committed bench; a bias operating-point bench would make them reproducible.
- Mismatch: run in the third round (above) for the core current, ugf, gain and phase margin; the
  vbpc/vbnc diodes are still minimum width and their spread moves the source/sink VDS margins (not
  measured over mismatch).
- The crossings (ss at 1.98 V, ff at 1.62 V, passives opposite) were not run in the third round.
- MC1/MC2 at ff_hot lack the plan's 100 mV of headroom (listed in signoff/pending as cascode
  headroom). `xbias.vbq` and `xbias.vnq` are in the burst bench's power-down probes (to VDD, to
  VSS), labelled in this cell's layout (xbias_vbq, xbias_vnq in the extraction).
