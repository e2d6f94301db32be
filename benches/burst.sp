* Sciburst bench burst: the whole amplifier through a burst cycle; prints the count of failed checks
* Hand-written; set-up, figures and guards: doc/benches.md, burst.

.include netlist/sciburst.spice

* supply: the amplifier's own current is this source's alone
Vsup vdd 0 {vdd}
* rated load: 10 kOhm to a separate VDD/2 source, 5 pF to ground
Vmid mid 0 {vdd/2}
RL out mid 10k
CL out 0 5p
* INP through 1 kOhm: 0.5 V, a step to 0.25 V at 14 us and back at 18 us (1 ns edges)
Vinp inps 0 PWL(0 0.5 14u 0.5 14.001u 0.25 18u 0.25 18.001u 0.5)
Rinp inps inp 1k
* unity-gain feedback through 1 kOhm
Rinn out inn 1k
* PD through 1 kOhm, 1 ns edges: high, falls at 10 us, rises at 22 us, falls at 32 us
Vpd pds 0 PWL(0 {vdd} 10u {vdd} 10.001u 0 22u 0 22.001u {vdd} 32u {vdd} 32.001u 0)
Rpd pds pd 1k

xdut vdd 0 inp inn out pd sciburst

.control
set num_threads=1

* ==== PROBE LIST (check D): the nets tied to each rail while PD is high ====
* One block, parsed by tests/test_probe_list.py: "set probes_vdd = ( ... )" and
* "set probes_vss = ( ... )", each may be extended by a later line "set probes_vdd = ( $probes_vdd
* more nets )" or continued on "+" lines. Nets are named as ngspice flattens them: xdut.NET for the
* top's nets, xdut.xINST.NET inside a leaf. "isolated" lists the Miller caps' isolated plates,
* which keep their charge in power-down and are not probed. Every internal net of the flattened
* netlist must be in exactly one of the three lists (design review R4).
* Inter-block nets (the early power-down phase is pde/pdeb in the top: SPICE names are case-blind,
* so a net pd would be the pin PD):
set probes_vdd = ( xdut.pde xdut.pdl xdut.vbp xdut.vbnc xdut.gp xdut.sp1 )
set probes_vss = ( xdut.pdeb xdut.pdlb xdut.vbn xdut.vbpc xdut.tail xdut.dp xdut.dn xdut.gn xdut.sn1 )
* Nets inside the leaves (bias, inpair, summing, output, pdsw): added here by the circuit's designer.
* summing: pa, pb through the cascodes (vbpc at VSS) to ma and gp; ma, vsp by ties; mb, vsn by
* ties (sp1 and sn1, the stacks' inner nodes, are inter-block nets above, tied in summing by MT4
* and MT6). output: rp, rn follow gp, gn through the nulling resistors. inpair has no inner net.
set probes_vdd = ( $probes_vdd xdut.xsum.pa xdut.xsum.pb xdut.xsum.ma xdut.xsum.vsp xdut.xout.rp )
set probes_vss = ( $probes_vss xdut.xsum.mb xdut.xsum.vsn xdut.xsum.vsk xdut.xout.rn xdut.xout.co )
* bias and pdsw: the rails their schematics' notes give (doc/blocks/bias.md, doc/blocks/pdsw.md).
set probes_vdd = ( $probes_vdd xdut.xbias.vbq xdut.xbias.nc1 xdut.xbias.det xdut.xbias.kp xdut.xpdsw.a1 xdut.xpdsw.nx xdut.xpdsw.n1 xdut.xpdsw.m1 )
set probes_vss = ( $probes_vss xdut.xbias.vnq xdut.xbias.nr xdut.xbias.nrb xdut.xbias.pc1 xdut.xbias.sn xdut.xbias.kg xdut.xpdsw.a xdut.xpdsw.ad xdut.xpdsw.my )
set isolated = ( xdut.xout.cp xdut.xout.cn )
* ==== END PROBE LIST ====

* save only what the checks read
save v(out) v(vdd)
foreach n $probes_vdd $probes_vss
  save v($n)
end
tran 1n 35u 0 20n

let fails = 0
let big = 1e9

* ---- A, B, C, E: OUT against its target, 2 us after each event
let m_a = big
meas tran m_a find v(out) at=12u
let a_err_mv = abs(m_a - 0.5)*1000
let m_b = big
meas tran m_b find v(out) at=16u
let b_err_mv = abs(m_b - 0.25)*1000
let m_c = big
meas tran m_c find v(out) at=20u
let c_err_mv = abs(m_c - 0.5)*1000
let m_e = big
meas tran m_e find v(out) at=34u
let e_err_mv = abs(m_e - 0.5)*1000
if a_err_mv gt 0.5
  let fails = fails + 1
end
if b_err_mv gt 0.5
  let fails = fails + 1
end
if c_err_mv gt 0.5
  let fails = fails + 1
end
if e_err_mv gt 0.5
  let fails = fails + 1
end

* ---- D: 2 us after PD rises, OUT at VDD/2 (high impedance) and every probe at its rail
let m_vdd = big
meas tran m_vdd find v(vdd) at=24u
let m_d = big
meas tran m_d find v(out) at=24u
let d_out_err_mv = abs(m_d - m_vdd/2)*1000
if d_out_err_mv gt 1
  let fails = fails + 1
end
let d_worst_mv = 0
let d_nets_failed = 0
foreach n $probes_vdd
  let m_p = big
  meas tran m_p find v($n) at=24u
  let dev_mv = abs(m_p - m_vdd)*1000
  if dev_mv gt d_worst_mv
    let d_worst_mv = dev_mv
  end
  if dev_mv gt 20
    let d_nets_failed = d_nets_failed + 1
    echo "burst: D fails $n, $&dev_mv mV from VDD"
  end
end
foreach n $probes_vss
  let m_p = big
  meas tran m_p find v($n) at=24u
  let dev_mv = abs(m_p)*1000
  if dev_mv gt d_worst_mv
    let d_worst_mv = dev_mv
  end
  if dev_mv gt 20
    let d_nets_failed = d_nets_failed + 1
    echo "burst: D fails $n, $&dev_mv mV from VSS"
  end
end
let fails = fails + d_nets_failed

print a_err_mv b_err_mv c_err_mv d_out_err_mv d_worst_mv d_nets_failed e_err_mv
print fails
.endc

.end
