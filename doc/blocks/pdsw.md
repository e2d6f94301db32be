# pdsw: power-down buffer, break-before-make phases and ties

Hand-written. Schematic `xschem/pdsw.sch` (netlisted to `build/netlist/pdsw.spice` by `make netlist`).
Ports, in order: `VDD VSS PD pde pdeb pdl pdlb vbp vbn vbpc vbnc tail`.

The early phase is named `pde`/`pdeb`, not `pd`/`pdb`: ngspice folds the case of names, so a port
`pd` beside the port `PD` would be the same node and would short the pin to the buffer's output.
The top already names the nets `pde`/`pdeb` for the same reason; the ports keep the positions that the
plan gives them (Sciburst architecture, section Blocks and ports).

## Topology

- Input inverter MI0 (PD -> `a` = not PD).
- Delay: two starved inverters MD1, MD2 (`a` -> `a1` -> `ad`, `ad` = `a` delayed by about 9 ns at tt).
- Early phase, high in power-down: `n1` = NOR(`a`, `ad`) = PD and PD-delayed; drivers MB1 (`pdeb`)
  and MB2 (`pde`, from `pdeb`). It drives the ties here and the PD switches of bias and summing.
- Late phase, high in power-down: `m1` = NAND(`a`, `ad`) = PD or PD-delayed; drivers MC1 (`pdlb`)
  and MC2 (`pdl`). It drives the Miller series switches in the output stage.
- Wake (PD falls): `a` rises, so `n1` falls at once (ties released) while `m1` falls only when `ad`
  has risen (Miller switches close one delay later). Sleep (PD rises): `a` falls, so `m1` rises at
  once (Miller switches open) while `n1` rises only when `ad` has fallen (ties engage one delay
  later). This is the break-before-make of review R6 in both directions.
- The gap is set by MD1n/MD2n (L=6) and MD1p/MD2p (L=2): wake uses MD1n then MD2p, sleep MD1p then
  MD2n. To change it, scale the L of all four together; the delay roughly follows L. Keep W=0.42
  only with L up to 8 (the nfet model bin above is broken at ss).
- Ties, one kit transistor each, W=1 L=0.35: `vbp` -> VDD (PMOS, gate `pdeb`), `vbn` -> VSS (NMOS,
  gate `pde`), `vbpc` -> VSS, `vbnc` -> VDD, `tail` -> VSS. The ties of `gp` and `gn` (MTGP, MTGN, the
  same sizes and phases) sat here until they moved into the summing block beside the output, so that
  the two gate nets no longer cross the cell to reach this block (about 18 fF less on each on the
  extraction, +0.7 to +0.9 deg of phase margin at ff_hot and ff_cold, nominal; design notes).
- No input protection: PD is a core-level pin driven through 1 kOhm; the input gate is about 8 fF
  (the pin's whole load, with its wiring, is under the datasheet's pins table).

## Sizes and why

| device | size | why |
|---|---|---|
| logic (MI0, NOR, NAND, drivers) | L=0.35 | leakage at ff_hot (a W=2 L=0.15 PMOS switch in bias leaked 95 nA there) |
| MI0 | n 0.84 / p 1.68 | small input gate for the 1 kOhm source; mid-rail threshold |
| MD1n, MD2n | nfet W=0.42 L=6 | starved pull-downs: set the gap with the pull-ups |
| MD1p, MD2p | pfet W=0.42 L=2 | starved pull-ups, about as strong as the pull-downs (PMOS ~3x weaker a square) |
| NOR (MN1*) | p 1.68 series, n 0.84 | series PMOS doubled |
| NAND (MA1*) | n 1.68 series, p 0.84 | series NMOS doubled |
| MA1t | nfet W=0.42 | ties the NAND's inner node `my` to VSS in PD (both stack devices are off there); gate `n1` |
| MB1, MB2 | n 2 / p 4 | `pdeb`, `pde` drive about 0.3 pF each; `pde` fell in under 1 ns at tt (scratch waveform) |
| MC1, MC2 | MC1n 1, MC1p 0.84; MC2n 0.42, MC2p 2 | `pdlb`, `pdl` drive the Miller switches (about 0.1 pF each); the wake edges (MC1p, MC2n) are the weak ones, so they add no spike to the wake's supply current (inrush, design notes entry 44) |
| ties | W=1 L=0.35 | about 2 kOhm (NMOS) to 8 kOhm (PMOS) at tt, from a scratch device scan: nets at their rails within tens of ns; little leakage when off |

## Power-down states

| net | PD high | net | PD high |
|---|---|---|---|
| a | VSS | n1 | VDD |
| a1 | VDD | m1 | VDD |
| ad | VSS | my | VSS (MA1t) |
| nx | VDD | pde, pdl | VDD |
| pdeb, pdlb | VSS | vbp, vbnc | VDD (ties) |
| vbn, vbpc, tail | VSS (ties) | | |

For the burst bench's probe list (not edited here): to VDD `xdut.xpdsw.a1 xdut.xpdsw.nx
xdut.xpdsw.n1 xdut.xpdsw.m1`; to VSS `xdut.xpdsw.a xdut.xpdsw.ad xdut.xpdsw.my`. In active mode the
NOR's inner node `nx` sits between two off PMOS, as in any CMOS gate.

## Figures

These are the first cut's figures, with the bias cell and the signal path as they stood at HEAD 9f13a94;
this cell's devices have not changed since. The phase gaps of the current circuit are printed by the
startup bench in every CI run.

**Phase gaps**, bench `startup` (`benches/startup.sp`, copy A: sleep edge at 1 us, wake at 100 us;
crossings at VDD/2), schematic, uncommitted working tree on HEAD 9f13a94:

| corner | gap_wake_ns (last tie release to first Miller-switch close) | gap_sleep_ns (last Miller-switch open to first tie engaged) |
|---|---|---|
| tt | 8.6 | 9.0 |
| ss_cold | 11.0 | 12.8 |
| ss_hot | 14.1 | 14.4 |
| ff_hot | 7.4 | 6.9 |
| ff_cold | 5.2 | 5.5 |

**Currents**: scratch decks outside the repository (this cell and bias, stand-in gate loads; the
netlist of this schematic), uncommitted working tree on HEAD 9f13a94, transient averages: PD high 0.027 nA (tt),
0.021 nA (ss_cold), 0.069 nA (ss_hot), 0.13 nA (ff_hot), 0.029 nA (ff_cold); PD low 0.02-0.06 nA.
2 us after PD rises the seven tied nets and the cell's inner nets are within 1 mV of their rails at
tt, ss_cold and ff_hot (same decks).

**Ties in the whole amplifier**: the burst bench's check D (every probed net within 20 mV of its
rail 2 us after PD rises), run in a scratch copy of the working tree whose probe list had this
cell's and the bias cell's inner nets added as listed above: worst net 0.19 mV at tt, 0.016 mV at
ss_cold, no net failed (the probe-list test passed in that copy too).

## Open points

- Power-down current of the whole amplifier: `ipd` read 1.026 uA at ff_hot (row: at most 1)
  on the working tree. An operating point in power-down (scratch) puts about 440 nA through the
  `gp` tie, summing's MB1 and the `gn` tie, and about 445 nA through summing's MT1/MT2/MB3: with
  `gp` at VDD and `gn` at VSS the class-AB devices between them see the full supply. This cell and
  bias draw about 9 nA of it. The fix belongs to the summing stage (for instance a series switch in
  those branches, or longer or standard-threshold devices there).
- The gap was checked at the five corners, not under mismatch or at the crossings.
- No dedicated pdsw bench: the gaps are printed by `startup`.
