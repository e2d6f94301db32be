* Sciburst bench wake: wake-up after 100 us in power-down, and the Miller caps' hold error
* Hand-written; set-up, figures and guards: doc/benches.md, wake.

.include netlist/sciburst.spice

* supply: the amplifier's own current is this source's alone
Vsup vdd 0 {vdd}
* What OUT sees in power-down (design review M5, D2): pdcase 0, the rated load alone (the
* specification's wake row); 1 and 2, the rated load and another circuit driving OUT to VDD (1) or to
* VSS (2) through 100 ohm from 15 us to 105 us of the 100 us off; 3, 5 pF alone, nothing else on OUT.
.param pdcase=0
* OUT's pin current is read by Vam: the IP's pin is out, the world outside is ox
Vam out ox 0
* rated load: 10 kOhm to a separate VDD/2 source (none in case 3), 5 pF to ground
Vmid mid 0 {vdd/2}
RL ox mid {pdcase == 3 ? 1e15 : 10k}
CL ox 0 5p
* the other circuit: 100 ohm switched onto its own rail, 100 ns edges on the switch's control
Vdh dh 0 {vdd}
.param drvh = {pdcase == 1 ? 1 : 0}
.param drvl = {pdcase == 2 ? 1 : 0}
Vctlh ctlh 0 PWL(0 0 15u 0 15.1u {drvh} 105u {drvh} 105.1u 0)
Vctll ctll 0 PWL(0 0 15u 0 15.1u {drvl} 105u {drvl} 105.1u 0)
Sdh ox dh ctlh 0 drv
Sdl ox 0 ctll 0 drv
.model drv sw vt=0.5 vh=0 ron=100 roff=1e12
* INP at 0.5 V through 1 kOhm; unity-gain feedback through 1 kOhm
Vinp inps 0 0.5
Rinp inps inp 1k
Rinn ox inn 1k
* PD through 1 kOhm, 1 ns edges: rises at 10 us, falls at 110 us
Vpd pds 0 PWL(0 0 10u 0 10.001u {vdd} 110u {vdd} 110.001u 0)
Rpd pds pd 1k

xdut vdd 0 inp inn out pd sciburst

* Time step: at most 250 ns where the circuit sits still (running before 10 us, asleep), and at most
* 20 ns where it moves, from trains of breakpoints (bench sources with nothing on them; each pulse's
* four corners 20 ns apart): PD's rise and what follows it (9.99-11.19 us), the drive switching on and
* off (15.04 and 105.04 us, 0.3 us each) and the wake-up's first 3 us (110-113 us), beyond any wake
* seen (at most 0.6 us); the simulator's own step control holds the rest. Against 20 ns throughout (tt
* with the rated load, ff_hot with OUT driven to VDD; extracted, scratch runs at 6700ee2): held
* voltages and plates within 0.1 mV, wake_self_us within 4 ns, wake_us 6 ns (tt) and 31 ns (ff_hot,
* where OUT settles 0.09 mV from the band's edge, so its last exit moves with the simulator's
* tolerance). Against 100 ns with a 6 us train (tt, ss_cold, ff_hot, OUT idle and driven to VDD,
* extracted, ab52723): held voltages the same, wake_us and wake_self_us within 1 ns, in 66% of the
* time (doc/design-notes.md, entry 45). A step cap of 500 ns or more made the tests' stand-in (its
* ideal delay line and switches) stop with too small a time step.
Vbe be 0 PULSE(0 1 9.99u 20n 20n 20n 60n 20)
Vb1 b1 0 PULSE(0 1 15.04u 20n 20n 20n 60n 5)
Vb2 b2 0 PULSE(0 1 105.04u 20n 20n 20n 60n 5)
Vbw bw 0 PULSE(0 1 110u 20n 20n 20n 60n 50)

.control
set num_threads=1
save v(out) v(vdd) v(xdut.xout.cp) v(xdut.xout.cn) v(xdut.xout.co) vam#branch vsup#branch
tran 1n 116u 0 250n

* a transient that stopped before its end (the solver gave up) gives no figure at all, so every row
* that reads this bench fails: its vectors would otherwise read as an amplifier that never slept
let t_end = time[length(time) - 1]
if t_end lt 115.999e-6
  echo "wake: the transient stopped at $&t_end s, before the run's end at 116 us: no figures"
  quit 1
end

* ---- wake-up: last exit from the 0.5 mV band after PD's fall, against two references in turn:
* 0.5 V itself (wake_us, the specification's row at the nominal corners), and the sample's own settled
* output before power-down, v(OUT) at 9.99 us (wake_self_us, the project row over mismatch samples:
* a sample's offset alone can exceed the band about 0.5 V; design review M4). A reference further
* than 15 mV from 0.5 V (an amplifier that never woke, or settled at a wrong level) prints the run's
* remaining length.
let tfall = 110.0005e-6
let band = 0.5e-3
let tt = time
let npts = length(tt)
let idx = vector(npts)
meas tran vref_self find v(out) at=9.99u
let self_ref_mv = (vref_self - 0.5)*1000
let refs = vector(2)
let refs[0] = 0.5
let refs[1] = vref_self
let waits = vector(2)
let fin = vector(2)
let r = 0
while r < 2
  let dev = v(out) - refs[r]
  let outside = (abs(dev) gt band) * (tt ge tfall)
  * k: index of the last sample outside the band after the fall (-1 if none)
  let k = vecmax(outside*idx - (1 - outside))
  let fin[r] = 1 - outside[npts - 1]
  if fin[r]
    if k lt 0
      * inside the band from the fall on
      let waits[r] = 0
    else
      * OUT crosses the band edge between samples k and k+1; interpolate the crossing
      let edge = band
      if dev[k] lt 0
        let edge = -band
      end
      let tx = tt[k] + (edge - dev[k])*(tt[k + 1] - tt[k])/(dev[k + 1] - dev[k])
      let waits[r] = (tx - tfall)*1e6
    end
  else
    let waits[r] = (tt[npts - 1] - tfall)*1e6
  end
  let r = r + 1
end
let settled = fin[0]
let wake_us = waits[0]
if settled = 0
  echo "wake: OUT is outside 0.5 V +- 0.5 mV at the end of the run: wake_us is the run's remaining length"
end
let wake_self_us = waits[1]
if abs(self_ref_mv) gt 15
  echo "wake: the settled output before power-down is more than 15 mV from 0.5 V: wake_self_us is the run's remaining length"
  let wake_self_us = (tt[npts - 1] - tfall)*1e6
end
if fin[1] = 0
  echo "wake: OUT is outside its own reference +- 0.5 mV at the end of the run: wake_self_us is the run's remaining length"
end
print settled wake_us self_ref_mv wake_self_us

* ---- inrush at wake (design review D4): the peak of the amplifier's own supply current (Vsup's)
* in the 2 us after PD's fall, over the same run's settled supply current, averaged over the run's
* last 1 us (115-116 us, OUT settled). inrush_peak_ua is the peak itself, inrush_settled_ua the
* settled current. Printed only for a run that woke: OUT ends within its own 0.5 mV band, its
* settled output lies within 15 mV of 0.5 V, and the settled current is positive; otherwise nothing
* is printed (the row then fails), never a zero.
let isup_ua = -vsup#branch*1e6
let inwin = (tt ge tfall) * (tt le (tfall + 2e-6))
let inrush_peak_ua = vecmax(isup_ua*inwin)
meas tran m_isup_end integ isup_ua from=115u to=116u
let inrush_settled_ua = m_isup_end/1e-6
let woke = fin[1] * (abs(self_ref_mv) le 15) * (inrush_settled_ua gt 0)
if woke
  let inrush_ratio = inrush_peak_ua/inrush_settled_ua
  print inrush_peak_ua inrush_settled_ua inrush_ratio
else
  echo "wake: no settled running state at the end of the run: no inrush figure"
end

* ---- the Miller caps over the power-down (design review M5, D2). Each cap's voltage is its top plate
* (cp, cn: the isolated plates) over its bottom plate co, which is OUT while the amplifier runs and
* is tied to VSS in power-down. hold_err_mv: the larger change of the two from 10 ns before PD rises
* to 10 ns before PD falls (hold_cp_mv, hold_cn_mv signed).
let vcp = v(xdut.xout.cp) - v(xdut.xout.co)
let vcn = v(xdut.xout.cn) - v(xdut.xout.co)
meas tran m_cp_on find vcp at=9.99u
meas tran m_cp_off find vcp at=109.99u
meas tran m_cn_on find vcn at=9.99u
meas tran m_cn_off find vcn at=109.99u
let hold_cp_mv = (m_cp_off - m_cp_on)*1000
let hold_cn_mv = (m_cn_off - m_cn_on)*1000
let hold_err_mv = abs(hold_cp_mv)
if abs(hold_cn_mv) gt hold_err_mv
  let hold_err_mv = abs(hold_cn_mv)
end
print hold_cp_mv hold_cn_mv hold_err_mv
* plate_over_mv: how far either isolated plate goes beyond a rail while PD is high (10.1-109.99 us),
* zero while both stay inside; plate_max_v, plate_min_v: the highest and lowest plate voltage there.
meas tran m_cp_max max v(xdut.xout.cp) from=10.1u to=109.99u
meas tran m_cp_min min v(xdut.xout.cp) from=10.1u to=109.99u
meas tran m_cn_max max v(xdut.xout.cn) from=10.1u to=109.99u
meas tran m_cn_min min v(xdut.xout.cn) from=10.1u to=109.99u
meas tran m_vdd find v(vdd) at=50u
let plate_max_v = max(m_cp_max, m_cn_max)
let plate_min_v = min(m_cp_min, m_cn_min)
let plate_over_mv = 1000*max(0, max(plate_max_v - m_vdd, 0 - plate_min_v))
print plate_max_v plate_min_v plate_over_mv
* iout_ua: the magnitude of OUT's pin current, averaged over 95-105 us (the last 10 us of the
* drive in cases 1 and 2; the leakage onto the load or the lone capacitor in cases 0 and 3)
meas tran m_iout integ i(vam) from=95u to=105u
let iout_ua = abs(m_iout/10e-6)*1e6
print iout_ua
.endc

.end
