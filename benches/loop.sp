* Sciburst bench loop: phase margin of the unity-gain buffer, rated load, loop broken at INN
* Hand-written; set-up, figures and guards: doc/benches.md, loop.

.include netlist/sciburst.spice

* supply: the amplifier's own current is this source's alone
Vsup vdd 0 {vdd}
* load: 0 the rated load, 10 kOhm to a separate VDD/2 source and 5 pF to ground; 1 the 5 pF alone
* (a switched-capacitor or gm-C input: design review D1), no resistor
.param capload=0
Vmid mid 0 {vdd/2}
RL out mid {capload == 1 ? 1e15 : 10k}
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

* KLU, not Sparse 1.3: Sparse keeps the pivot order it chose at 1 Hz over the whole sweep, and with
* the 1 MH break that order gave a loop gain rising to 200 dB at 1 GHz in some mismatch samples at
* ss, -40 C (doc/design-notes.md); KLU agrees with a Sparse sweep started at 1 MHz
.options klu

.control
set num_threads=1
save v(vdd) v(out) v(brk) v(xdut.vbp) vsup#branch v(xdut.xbias.nr) v(xdut.xbias.nrb)
op
let op_vbp_margin_v = v(vdd) - v(xdut.vbp)
let op_idd_ua = -i(vsup)*1e6
let out_dc_v = v(out)
print op_vbp_margin_v op_idd_ua out_dc_v
let op_ibias_ua = (v(xdut.xbias.nr) - v(xdut.xbias.nrb))/7.88e3*1e6
let op_ratio = op_idd_ua/op_ibias_ua
print op_ibias_ua op_ratio
let op_ok = (op_vbp_margin_v ge 0.3) and (op_ibias_ua gt 0.5) and (op_ratio ge 9.75) and (op_ratio le 39.0)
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
