* startup: Sciburst bias start-up from PD's fall and from a 100 us supply ramp (R5, R10)
* Hand-written; three copies A (wake), B (ramp), C (.ic reference), each with its loop open: INP and
* INN both on the 0.5 V source, each through 1 kOhm, so OUT rests near a rail while the bias cell
* still drives every gate of the amplifier (design review M6: a faulted buffer rang through the
* whole run); doc/benches.md, startup.
.include netlist/sciburst.spice

* Time step: at most 100 ns, and at most 20 ns from trains of breakpoints (bench sources with nothing
* on them; each pulse's four corners 20 ns apart) where the figures are read: copy A's sleep at 1 us
* (0.99-1.35 us) and the whole window after the event (99.99-104 us). Against 20 ns throughout (ss_cold,
* extracted, scratch run): settle_us 0.3206 against 0.3226 us (the band exit is read at the next
* sample, so within one 20 ns step), kick_release_pct, the phase gaps and the final currents the same
* to 0.01, in 57% of the time.
Vbs bs 0 PULSE(0 1 0.99u 20n 20n 20n 60n 6)
Vbw bw 0 PULSE(0 1 99.99u 20n 20n 20n 60n 68)

* copy A: wake from power-down
VDDA vdda 0 {vdd}
VPDA pda_s 0 PWL(0 0 1u 0 1.001u {vdd} 100u {vdd} 100.001u 0)
RPDA pda_s pda 1k
VINA ina_s 0 0.5
RINA ina_s ina 1k
RINAN ina_s inna 1k
XA vdda 0 ina inna outa pda sciburst
RLAH vdda outa 20k
RLAL outa 0 20k
CLA outa 0 5p

* copy B: supply ramp with PD low
VDDB vddb 0 PWL(0 0 100u {vdd})
VPDB pdb_s 0 0
RPDB pdb_s pdbin 1k
VINB inb_s 0 0.5
RINB inb_s inb 1k
RINBN inb_s innb 1k
XB vddb 0 inb innb outb pdbin sciburst
RLBH vddb outb 20k
RLBL outb 0 20k
CLB outb 0 5p

* copy C: reference, started in its operating state
VDDC vddc 0 {vdd}
VPDC pdc_s 0 0
RPDC pdc_s pdc 1k
VINC inc_s 0 0.5
RINC inc_s inc 1k
RINCN inc_s innc 1k
XC vddc 0 inc innc outc pdc sciburst
RLCH vddc outc 20k
RLCL outc 0 20k
CLC outc 0 5p
.ic v(xc.vbp)={vdd-0.8} v(xc.vbn)=0.77 v(xc.xbias.kg)=0 v(xc.xbias.sn)={vdd} v(xc.xbias.det)=0

.control
set num_threads=1
save v(vdda) v(xa.xbias.vbq) v(xa.pde) v(xa.pdeb) v(xa.pdl) v(xa.pdlb) v(xa.xbias.kg)
save v(xa.xbias.nr) v(xa.xbias.nrb) v(xb.xbias.nr) v(xb.xbias.nrb) v(xc.xbias.nr) v(xc.xbias.nrb)
save v(xa.xbias.det) v(xb.xbias.kg) v(xb.xbias.det)
tran 10n 104u 0 100n
let tev = 100e-6
let tend = 104e-6
* the supply, read from copy A's source (control lines take no parameters)
let vd = v(vdda)[length(v(vdda)) - 1]
let dk = v(xa.xbias.kg) - vd/2
let dpd = v(xa.pde) - vd/2
let dpdb = v(xa.pdeb) - vd/2
let dpdl = v(xa.pdl) - vd/2
let dpdlb = v(xa.pdlb) - vd/2
* core current: across R1 (xbias.nr - xbias.nrb) over its 7.88 kOhm nominal (node voltages only)
let ia = (v(xa.xbias.nr) - v(xa.xbias.nrb))/7.88e3
let ib = (v(xb.xbias.nr) - v(xb.xbias.nrb))/7.88e3
let ic = (v(xc.xbias.nr) - v(xc.xbias.nrb))/7.88e3
* start-up branch state: the kick's gate drive (kg, MK's VGS) and the set's (det, MSS's VGS)
let sua = max(v(xa.xbias.kg), v(xa.xbias.det))
let sub = max(v(xb.xbias.kg), v(xb.xbias.det))
* final values: averages over the last 0.5 us; a failed measure leaves the sentinel -1
let ifa = -1
let ifb = -1
let ifc = -1
let sfa = -1
let sfb = -1
meas tran ifa avg ia from=103.5u to=104u
meas tran ifb avg ib from=103.5u to=104u
meas tran ifc avg ic from=103.5u to=104u
meas tran sfa avg sua from=103.5u to=104u
meas tran sfb avg sub from=103.5u to=104u
let okread = (ifa gt 0) and (ifb gt 0) and (ifc gt 0) and (sfa gt -1) and (sfb gt -1)
if okread
  * last sample after the event outside the 5% band, then the first sample after it
  let outa = (time ge tev) and (abs(ia - ifa) gt 0.05*ifa)
  let outb = (time ge tev) and (abs(ib - ifb) gt 0.05*ifb)
  let lasta = vecmax(time * outa)
  let lastb = vecmax(time * outb)
  let nexta = vecmin(time * (time gt lasta) + tend * (time le lasta))
  let nextb = vecmin(time * (time gt lastb) + tend * (time le lastb))
  let sa = abs((nexta - tev) * (lasta ge tev))
  let sb = abs((nextb - tev) * (lastb ge tev))
  let drive = 1e3 * max(sfa, sfb)
  let matcha = 100 * abs(ifa - ifc) / ifc
  let matchb = 100 * abs(ifb - ifc) / ifc
  let match = max(matcha, matchb)
  let sane = (ifc gt 5e-6) and (ifc lt 20e-6)
  let good = (drive lt 100) and (match lt 1) and sane
  let settle = 1e6 * (max(sa, sb) * good + (tend - tev) * (1 - good))
  let swake = 1e6 * sa
  let sramp = 1e6 * sb
  let icua = 1e6 * ifc
else
  echo "startup: a final value could not be measured"
  let settle = 1e6 * (tend - tev)
  let swake = -1
  let sramp = -1
  let drive = -1
  let match = -1
  let icua = -1
end
echo "settle_us = $&settle"
echo "settle_wake_us = $&swake"
echo "settle_ramp_us = $&sramp"
echo "kick_drive_mv = $&drive"
echo "final_match_pct = $&match"
echo "icore_ua = $&icua"
* Crossings: a meas runs only once vector arithmetic has shown that its crossing exists, so no
* measure can fail and leave a stale value; a missing crossing prints -1.
let after = time ge tev
let nlast = length(time) - 1
* kick release (A): the kick gate falls through VDD/2 after the wake; VDD - vbq (the core node the
* kick pulls and the latch senses) then, in % of its final value
let relpct = -1
let krel = (vecmax(dk * after) gt 0) and (dk[nlast] lt 0)
if krel
  meas tran trel when dk=0 fall=last
  meas tran vbprel find v(xa.xbias.vbq) at=trel
  meas tran vbpfin avg v(xa.xbias.vbq) from=103.5u to=104u
  let relpct = 100 * (vd - vbprel) / (vd - vbpfin)
end
echo "kick_release_pct = $&relpct"
* pdsw phases (A): wake at 100 us (pde falls, pdeb rises, then pdl falls, pdlb rises),
* sleep at 1 us (pdl rises, pdlb falls, then pde rises, pdeb falls)
let wmask = (time ge 99.5u) and (time le 100u)
let smask = (time ge 0.5u) and (time le 1u)
let emask = (time ge 1.5u) and (time le 2u)
let ew = (vecmax(dpd * wmask) gt 0) and (vecmin(dpdb * wmask) lt 0) and (vecmax(dpdl * wmask) gt 0) and (vecmin(dpdlb * wmask) lt 0)
let ew = ew and (dpd[nlast] lt 0) and (dpdb[nlast] gt 0) and (dpdl[nlast] lt 0) and (dpdlb[nlast] gt 0)
let es = (vecmin(dpd * smask) lt 0) and (vecmax(dpdb * smask) gt 0) and (vecmin(dpdl * smask) lt 0) and (vecmax(dpdlb * smask) gt 0)
let es = es and (vecmax(dpd * emask) gt 0) and (vecmin(dpdb * emask) lt 0) and (vecmax(dpdl * emask) gt 0) and (vecmin(dpdlb * emask) lt 0)
let gapw = -1
let gaps = -1
if ew
  meas tran t1 when dpd=0 fall=1 from=100u
  meas tran t2 when dpdb=0 rise=1 from=100u
  meas tran t3 when dpdl=0 fall=1 from=100u
  meas tran t4 when dpdlb=0 rise=1 from=100u
  let gapw = 1e9 * (min(t3, t4) - max(t1, t2))
end
if es
  meas tran s1 when dpd=0 rise=1 from=1u to=2u
  meas tran s2 when dpdb=0 fall=1 from=1u to=2u
  meas tran s3 when dpdl=0 rise=1 from=1u to=2u
  meas tran s4 when dpdlb=0 fall=1 from=1u to=2u
  let gaps = 1e9 * (min(s1, s2) - max(s3, s4))
end
echo "gap_wake_ns = $&gapw"
echo "gap_sleep_ns = $&gaps"
.endc
.end
