* Sciburst bench ac: open-loop gain and unity-gain frequency, rated load, OUT servoed to VDD/2
* Hand-written; set-up, figures and guards: doc/benches.md, ac.

.include netlist/sciburst.spice

* supply: the amplifier's own current is this source's alone
Vsup vdd 0 {vdd}
* rated load: 10 kOhm to a separate VDD/2 source, 5 pF to ground
Vmid mid 0 {vdd/2}
RL out mid 10k
CL out 0 5p
* INP at 0.5 V through 1 kOhm; AC stimulus here
* the inputs' level: 0.5 V for every row of the specification; the project's rows dc_gain_cm0 and
* ugf_cm0 set vcm = 0 (the bottom of the input range; second review, case 1)
.param vcm=0.5
Vinp inps 0 DC {vcm} AC 1
Rinp inps inp 1k
* PD low through 1 kOhm
Vpd pds 0 0
Rpd pds pd 1k

* Integrator servo on INN, referenced to VDD/2 (bench element, behavioural):
* Csv dv/dt = 1 uS * (v(OUT) - VDD/2); integrator unity gain at 1u/(2 pi 16) = 10 nHz, so the servo
* loop crosses over at A0*10 nHz (0.1 mHz for 80 dB) with a dominant pole above it, or at
* sqrt(GB*10 nHz) (0.35 Hz for GB = 12 MHz) if not: below 0.1 Hz for any gain up to 100 dB.
* Rsv leaks it to a DC gain of 1e6, so the .op has a DC path and holds OUT within ~1 uV of VDD/2.
Gsv 0 sv out mid 1u
Csv sv 0 16
Rsv sv 0 1e12
Esv innb 0 sv 0 1
Rinn innb inn 1k

xdut vdd 0 inp inn out pd sciburst
* The servo's DC gain (1e6) times the amplifier's makes the .op able to land on a railed state with
* INN at hundreds of kV (seen at ss_hot with the inputs at 0.5 V): start Newton at the servo's target.
.nodeset v(sv)=0.5 v(out)={vdd/2}
* and the bias near its running state: without it, Newton found the servo's railed state at tt in
* one mismatch sample of 30 (INN at -3 kV, OUT 3 mV off VDD/2, gain read as 69 dB; third round)
.nodeset v(xdut.vbp)={vdd-0.65} v(xdut.vbn)=0.77

.control
set num_threads=1
save v(vdd) v(out) v(inp) v(inn) v(xdut.vbp) vsup#branch v(xdut.xbias.nr) v(xdut.xbias.nrb)
op
let op_vbp_margin_v = v(vdd) - v(xdut.vbp)
let op_idd_ua = -i(vsup)*1e6
let out_dc_v = v(out)
print op_vbp_margin_v op_idd_ua out_dc_v
let op_ibias_ua = (v(xdut.xbias.nr) - v(xdut.xbias.nrb))/7.88e3*1e6
let op_ratio = op_idd_ua/op_ibias_ua
print op_ibias_ua op_ratio
* the servo's residue: INN sits within 50 mV of INP in a true operating point (offset plus
* (OUT - VDD/2)/A0); kilovolts in the railed state
let op_inn_mv = (v(inn) - v(inp))*1000
print op_inn_mv
let op_ok = (op_vbp_margin_v ge 0.3) and (op_ibias_ua gt 0.5) and (op_ratio ge 10.25) and (op_ratio le 41.0) and (abs(op_inn_mv) le 50)
* carry the .op verdict into the ac plot as a variable (vectors stay in their own plot)
set op_ok = $&op_ok

ac dec 40 1 1g
let a = v(out)/(v(inp) - v(inn))
let adb = db(a)
* servo loop gain at 1 Hz: |v(INN)| / |v(INP) - v(INN)| (the loop: INN -> amplifier -> OUT -> servo -> INN)
let sl = mag(v(inn))/mag(v(inp) - v(inn))
let servo_loop_1hz = sl[0]
print servo_loop_1hz
let guard_ok = $op_ok and (servo_loop_1hz le 0.1)
let npts = length(adb)
let g0 = adb[0]
let gend = adb[npts - 1]
if guard_ok
  let gain_db = g0
  print gain_db
  if (g0 gt 0) and (gend lt 0)
    * a crossing exists, so this meas cannot fail
    meas ac m_ugf when adb=0 cross=1
    let ugf_mhz = m_ugf/1e6
    print ugf_mhz
  else
    echo "ac: the gain does not cross 0 dB between 1 Hz and 1 GHz: no ugf_mhz"
  end
else
  echo "ac: guard failed (bias not started, supply current off by 2x, or servo too fast): no figures"
end
.endc

.end
