* Sciburst bench loop: phase margin of the unity-gain buffer, rated load, loop broken at INN
* Hand-written. Prints pm_deg and fc_mhz (the loop gain's unity crossing), and the guard quantities
* op_vbp_margin_v, op_idd_ua, out_dc_v. pm_deg and fc_mhz are printed only if the guards hold:
*  - the bias has started: VDD - v(xdut.vbp) >= 0.3 V (design review R5);
*  - the supply current of the amplifier's own VDD source is within 2x of its design ratio to the bias
*    cell's reference current (R5): op_ratio = op_idd_ua / op_ibias_ua in 7.3..29.2, the design being
*    14.6 (168.8 uA over 11.58 uA at tt, buffer at 0.5 V; signoff sim, schematic). The reference current is read across the bias
*    resistor (xbias.nr - xbias.nrb over its 8.9 kOhm nominal; the res corners' +-15% sit inside the
*    2x band). A ratio, not an absolute current: the beta multiplier's current itself spans 0.45x
*    (ss_cold) to 1.5x (ff_hot) of tt by design, which an absolute 2x band would not admit;
* Loop break: Lbrk (1 MH) carries OUT's DC level to INN, so the .op is the buffer's own; the AC
* source drives the break node through Cbrk (1 F). Their resonance is at 0.16 mHz, far below
* the 1 Hz start; at 1 Hz Lbrk is 6 MOhm against the 10 kOhm load, so OUT's loading is unchanged.
* Loop gain T = -v(OUT)/v(brk): the returned signal over the injected one, sign-corrected so that
* T = +A0 at low frequency. pm_deg = 180 + phase(T) at the first |T| = 1 crossing, with the phase
* continuous from 1 Hz (cph), so a phase beyond -180 degrees reads as a negative margin.

.include netlist/sciburst.spice

* supply: the amplifier's own current is this source's alone
Vsup vdd 0 {vdd}
* rated load: 10 kOhm to a separate VDD/2 source, 5 pF to ground
Vmid mid 0 {vdd/2}
RL out mid 10k
CL out 0 5p
* INP at 0.5 V through 1 kOhm
Vinp inps 0 0.5
Rinp inps inp 1k
* PD low through 1 kOhm
Vpd pds 0 0
Rpd pds pd 1k
* feedback OUT -> INN through the loop break, then the 1 kOhm input resistance
Lbrk out brk 1e6
Cbrk acs brk 1
Vac acs 0 DC 0 AC 1
Rinn brk inn 1k

xdut vdd 0 inp inn out pd sciburst

.control
set num_threads=1
save v(vdd) v(out) v(brk) v(xdut.vbp) vsup#branch v(xdut.xbias.nr) v(xdut.xbias.nrb)
op
let op_vbp_margin_v = v(vdd) - v(xdut.vbp)
let op_idd_ua = -i(vsup)*1e6
let out_dc_v = v(out)
print op_vbp_margin_v op_idd_ua out_dc_v
let op_ibias_ua = (v(xdut.xbias.nr) - v(xdut.xbias.nrb))/8.9e3*1e6
let op_ratio = op_idd_ua/op_ibias_ua
print op_ibias_ua op_ratio
let op_ok = (op_vbp_margin_v ge 0.3) and (op_ibias_ua gt 0.5) and (op_ratio ge 7.3) and (op_ratio le 29.2)
set op_ok = $&op_ok

ac dec 40 1 1g
let t = -v(out)/v(brk)
let tdb = db(t)
let tph = cph(t)*180/pi
let npts = length(tdb)
let t0 = tdb[0]
let tend = tdb[npts - 1]
if $op_ok
  if (t0 gt 0) and (tend lt 0)
    * a crossing exists, so these meas cannot fail
    meas ac m_fc when tdb=0 cross=1
    meas ac m_phc find tph when tdb=0 cross=1
    let fc_mhz = m_fc/1e6
    let pm_deg = 180 + m_phc
    print fc_mhz pm_deg
  else
    echo "loop: the loop gain does not cross unity between 1 Hz and 1 GHz: no pm_deg"
  end
else
  echo "loop: guard failed (bias not started or supply current off by 2x): no figures"
end
.endc

.end
