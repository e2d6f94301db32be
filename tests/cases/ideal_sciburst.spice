* Hand-written behavioral stand-in for the Sciburst top cell: FOR TESTS ONLY, never part of the IP.
* It has ideal sources and switches on purpose: the bench tests run the real decks on it with
* plain ngspice and compare the printed figures with the answers that these parameters give.
*
* Model, awake: A(s) = A0 / ((1 + s/p1) (1 + s/p2)) on (v(INP) - v(INN) + vos), p1 = gbw/A0,
* p2 = f2; OUT = kref*v(VDD) + vref0 + that, clipped to [VSS + clip_lo, VDD - clip_hi], from an
* ideal source through a 1 mOhm switch. Supply current iq_on + ipd_i from VDD; vbp = VDD - vbp_drop;
* the bias reference current iref across xbias's nr - nrb (7.88 kOhm).
* Power-down: PD is copied through an ideal delay line of tdel; the cell is awake while that copy
* is below VDD/2, so it wakes (and sleeps) tdel after PD's edge. Asleep: the OUT switch opens
* (high impedance), both pole nodes are reset to 0 V (so OUT restarts at kref*VDD + vref0), the
* supply current is ipd_i, and every inter-block net sits at the rail that the burst bench expects.
* The "Miller caps" in xout (cc each, isolated plates cp and cn against the bottom plate co) have
* cp and cn tied to fixed drive nodes (vdp, vdn) and co to OUT while awake; asleep cp and cn float,
* co is tied to VSS, and the currents ilk_p and ilk_n charge them: the hold error is ilk*t_float/cc.
* Asleep, OUT sees the conductance gpd to the output source (1 TOhm by default).
* The tests edit the .param lines below (one a line) to make variants.
* Its OUT is an ideal source behind 1 mOhm, loaded with picofarads: a mode of femtoseconds, on
* which trapezoidal integration rings without decay at nanosecond steps. Gear integration damps it;
* the option holds only where this stand-in is included (the tests), never in a sign-off run.
.options method=gear

.subckt sciburst VDD VSS INP INN OUT PD
.param a0db = 80
.param gbw = 10meg
.param f2 = 20meg
.param vos = 0
.param kref = 0.5
.param vref0 = 0
.param clip_lo = 0.04
.param clip_hi = 0.07
.param iq_on = 149.8u
.param ipd_i = 0.2u
.param vbp_drop = 0.6
.param iref = 7.5u
.param tdel = 300n
.param cc = 1p
.param ilk_p = 20p
.param ilk_n = -30p
.param vdp = 1.2
.param vdn = 0.3
.param gpd = 1e-12
.param a0 = {pwr(10, a0db/20)}
.param r1 = {a0}
.param c1 = {a0/(6.283185307179586*gbw*r1)}
.param c2 = {1/(6.283185307179586*f2*1k)}

* half supply, and the delayed copy of PD (matched line) that sets the state
Ehv hv VSS VDD VSS 0.5
Epd pdc VSS PD VSS 1
Tdl pdc VSS pdd VSS Z0=1k TD={tdel}
Rdl pdd VSS 1k
* en = 1 V awake, about 1 uV asleep
Vone one VSS 1
Sen one en hv pdd swsb
Ren en VSS 1meg

* first pole: 1 A/V into r1 || c1 (DC gain a0), reset to 0 V asleep.
* (The resets and the OUT switch are conductances of B sources, not S switches: ngspice's .ac
* takes an S switch as off whatever its operating point.)
B1 VSS n1 I = v(INP) - v(INN) + vos
R1 n1 VSS {r1}
C1 n1 VSS {c1}
Br1 n1 VSS I = v(n1)*2k*max(0, 0.5 - v(en))
* clamp at +-2 V (no current inside): bounds the wind-up while OUT clips, as rails do in a circuit
Bcl n1 VSS I = 1k*(max(v(n1) - 2, 0) + min(v(n1) + 2, 0))
* second pole
E2 n2x VSS n1 VSS 1
R2 n2x n2 1k
C2 n2 VSS {c2}
Br2 n2 VSS I = v(n2)*2k*max(0, 0.5 - v(en))
* output: clipped ideal source, onto OUT through 1 mOhm while awake, the conductance gpd asleep
Bo o1 VSS V = min(max(kref*v(VDD) + vref0 + v(n2), v(VSS) + clip_lo), v(VDD) - clip_hi)
Bo2 o1 OUT I = (v(o1) - v(OUT))*(1k*max(v(en) - 1m, 0) + gpd)

* supply current from VDD
Bq VDD VSS I = ipd_i + iq_on*v(en)

* inter-block nets: running values, and their power-down rails (burst check D); the early phase
* is pde/pdeb, as in the top (a net pd would be the pin PD: SPICE names are case-blind)
Bpde pde VSS V = v(VDD)*(1 - v(en))
Bvbp vbp VSS V = v(VDD) - vbp_drop*v(en)
Bvbn vbn VSS V = 0.6*v(en)
Bvbpc vbpc VSS V = 0.8*v(en)
Bvbnc vbnc VSS V = v(VDD) - (v(VDD) - 0.9)*v(en)
Bpdeb pdeb VSS V = v(VDD)*v(en)
Bpdl pdl VSS V = v(VDD)*(1 - v(en))
Bpdlb pdlb VSS V = v(VDD)*v(en)
Btail tail VSS V = 1.2*v(en)
Bdp dp VSS V = 0.3*v(en)
Bdn dn VSS V = 0.3*v(en)
Bgp gp VSS V = v(VDD) - 0.7*v(en)
Bgn gn VSS V = 0.6*v(en)
Bsp1 sp1 VSS V = v(VDD) - 0.9*v(en)
Bsn1 sn1 VSS V = 0.6*v(en)

xout VSS OUT en sb_miller cc={cc} ilk_p={ilk_p} ilk_n={ilk_n} vdp={vdp} vdn={vdn}
* the bias cell's reference: iref across its 7.88 kOhm resistor (nets nr, nrb), read by the ac and
* loop guards as the ratio of the supply current to it (150 uA / 7.5 uA = 20, inside both benches' bands)
xbias VSS en sb_bias iref={iref}
.model swsb sw vt=0 vh=0 ron=1m roff=1e12
.ends sciburst

.subckt sb_bias VSS en iref=7.5u
Bnr nr VSS V = iref*7.88e3*v(en)
Rnrb nrb VSS 1
.ends sb_bias

* the two held plates: cp and cn, each a cap to co, tied to a drive while awake; co on OUT awake,
* on VSS asleep
.subckt sb_miller VSS OUT en cc=1p ilk_p=0 ilk_n=0 vdp=1.2 vdn=0.3
Vh half VSS 0.5
Vdp drvp VSS {vdp}
Vdn drvn VSS {vdn}
Scp drvp cp en half swsbm
Scn drvn cn en half swsbm
Sco OUT co en half swsbm
Sct co VSS half en swsbm
Ccp cp co {cc}
Ccn cn co {cc}
Ilp VSS cp {ilk_p}
Iln VSS cn {ilk_n}
.model swsbm sw vt=0 vh=0 ron=1m roff=1e16
.ends sb_miller
