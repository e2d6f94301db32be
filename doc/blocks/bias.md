# bias: constant-gm reference, start-up and cascode bias

Hand-written. Schematic `xschem/bias.sch` (netlisted to `build/netlist/bias.spice` by `make netlist`).
Ports, in order: `VDD VSS pd pdb vbp vbn vbpc vbnc`. `pd` is high in power-down and `pdb` is its
complement; both come from `pdsw` (in the top they are the nets `pde`/`pdeb`).

## Changed after the first cut

The first cut (described by the figures at the end of this page) used the plan's first PMOS unit,
W=4 L=2, and cascode-bias diodes sized for L=0.5 cascodes. The signal path then moved to a PMOS unit of
W=16 L=2 (lower VDS(sat), more area for the offset) and to L=2 cascodes, so the PMOS unit devices here
(M4a/b, M3a/b, MPN, and MSP at two units) follow it, and the diodes were re-sized on the ac bench
(MDN L=2 to 1, MDP W=0.42 to 0.55): see the design notes, entries 5 and 6. The sizes below are the
current ones; the figures at the end are the first cut's unless they say otherwise.

## Topology

- **Core (beta multiplier).** M1 (two NMOS units, diode, gate `vbn`) against M2 (K = 4, W=16 L=2)
  with R1 (res_high_po, W=1.41 um, L=38.5 um) in the source of M2. PMOS lvt mirror: M4 (two units,
  diode, gate `vbp`) on the M2 side, M3 (two units) into M1. Each branch carries 10.4 uA at tt.
- **Outputs.** `vbp` and `vbn` are the gates of the diodes themselves: M4a/M4b are the amplifier's
  PMOS unit (pfet_01v8_lvt W=16 L=2 nf=2) and M1a/M1b its NMOS unit (nfet_01v8 W=2 L=2 nf=1), so every
  unit in the other cells carries half a branch, 5 uA at tt.
- **vbnc.** One vbp unit (MPN) into the diode MDN (W=0.42 L=1). MDN's W/L is about 1/10 of the NMOS
  cascode unit's (W/L 4), so `vbnc` sits above the cascode's VGS by the sink's VDS.
- **vbpc.** One vbn unit (MNP) out of the diode MDP (pfet_01v8_lvt W=0.55 L=0.6), about 1/9 of the PMOS
  cascode unit's W/L (8).
- **Start-up.** A latch holds a kick on until the core is up:
  - kick MK (W=0.42 L=1) sinks current from `vbp` while its gate `kg` is high;
  - `kg` = NOR(`sn`, `pd`) (MIP1, MIP2, MIN1, MIN2), so the kick is off in power-down;
  - `sn` is pulled up by the sense MSP (two vbp units) and pulled down by MSD (gate `kg`, the latch's
    hold, about 3 uA at every corner) and MSS (gate `det`, the set);
  - the detector MXP (standard PMOS, W=0.42 L=20, gate `vbnc`) / MXN (gate `vbn`) holds `det` high
    whenever the bias is off, so the kick is re-armed by DC, not only by a PD edge; MTD ties `det` to
    VDD in power-down, so every wake starts with the kick on.
  - The latch flips when MSP's current beats MSD's, near the final `vbp`; after that the start-up
    branch carries only MXP's and MK's leakage (nA).

## Sizes and why

| device | size | why |
|---|---|---|
| M4a, M4b, M3a, M3b, MPN | pfet_01v8_lvt W=16 L=2 nf=2 | the amplifier's PMOS unit; lvt so the branches stack at 1.62 V (review R1) |
| M1a, M1b, MNP | nfet_01v8 W=2 L=2 | the amplifier's NMOS unit |
| M2 | nfet_01v8 W=16 L=2 nf=4 | K = 4: in square law gm1 = 1/R and a loop gain of 2/3 at the operating point |
| R1 | res_high_po_1p41 L=38.5 | about 9.1 kOhm; L tuned for 10.4 uA a branch (5 uA a unit) at tt |
| MDN | nfet_01v8 W=0.42 L=1 | sink VDS 0.29 V at tt, at least 74 mV above vdsat at five corners |
| MDP | pfet_01v8_lvt W=0.55 L=0.6 | source VSD 0.36 V at tt, at least 57 mV above vdsat at five corners |
| MSWR | nfet_01v8 W=4 L=0.15 | series switch at the R branch's VSS end; about 150 Ohm by hand estimate, under 2% of R1; no VDS when open, so L=0.15 leaks nothing |
| MSWN / MSWP | nfet W=1 / pfet W=4, L=0.35 | series switches of the cascode branches; L=0.35 because L=0.15 leaked (design notes below) |
| MTR, MTN, MTP, MTD | W=0.42 L=0.35 | power-down ties of inner nets; minimum size, L for leakage |
| MK | nfet_01v8 W=0.42 L=1 | kick: 45-65 uA peak (4-6x a branch) slews `vbp` in tens of ns |
| MSP | pfet_01v8_lvt W=32 L=2 nf=4 | two vbp units: the latch flips near the final `vbp` |
| MSD, MSS | nfet_01v8 W=0.55 L=20 | weak hold and set (about 3 uA); W=0.55 because W=0.42 with L of 8 or more is a broken model bin at ss |
| MXP | pfet_01v8 W=0.42 L=20 | weak detector pull-up; one device (a stack of long devices misbehaved, below) |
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
| nr | VSS | MTR (gate pd); R1 carries no current |
| nrb | VSS | R1 from nr (MSWR open) |
| nc1 | VDD | MTN (gate pdb); MSWN open |
| pc1 | VSS | MTP (gate pd); MSWP open |
| det | VDD | MTD (gate pdb); MXP off (gate vbnc = VDD), MXN off (gate vbn = VSS) |
| sn | VSS | MSS (gate det = VDD); MSP off (gate vbp = VDD) |
| kg | VSS | MIN2 (gate pd); MIP2 open |
| kp | VDD | MIP1 (gate sn = VSS) |

No tie opens a VDD-VSS path: each sits below or above an open switch or an off device. For the
burst bench's probe list (not edited here): to VDD `xdut.xbias.nc1 xdut.xbias.det xdut.xbias.kp`; to
VSS `xdut.xbias.nr xdut.xbias.nrb xdut.xbias.pc1 xdut.xbias.sn xdut.xbias.kg`.

## Figures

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
- Mismatch: not run. The units are single nf=1 devices as in the other cells; the vbpc/vbnc
  diodes are minimum width and their spread moves the source/sink VDS margins.
- The crossings (ss at 1.98 V, ff at 1.62 V, passives opposite) were not run.
