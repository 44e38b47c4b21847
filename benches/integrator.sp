dense-bridge: db_integrator block figures (current, gain, GBW, CM loop margin, input swing, leakage, power-down)
* Bias: db_bias, one copy always on (XA, XL, XC) and one switched by PD_N (XT), both on the supply vdd.
* Stand-ins until the real blocks are listed here: bridge = 57 kohm from each input to VDD_BR/2
* (VDD_BR = VDD - 40 mV, the largest header drop) with 0.3 pF; comparator = 20 fF per output.
*
* XT, transient, the integrator as in the modulator, on its own supply vddt. PD_N low to 1 us, high to 12 us,
* low to 20 us; RST high to 6 us, low 6 to 9.5 us, then high. Into INP a square wave of +-0.4 uA (the RDAC,
* 1 MHz, 5 ns edges) on top of 0.5 uA (the largest bridge imbalance), the opposite into INN: the ramp is
* 0.9 uA per side in one half period, 0.1 uA in the other, and the outputs drift apart by ~0.25 V/us.
*   i_int_ua   supply current of XT, 7 to 9 us (integrating)
*   swing_mv   largest |V(INP) - V(INN)| on the 0.9 uA ramps of 7 to 9 us, from 100 ns after each DAC edge
*              to the next (design review R6: the input-pair swing set by the ramp rate)
*   swing_peak_mv  the same over the whole window, with the 5 ns DAC edges' transient (reported)
*   t_wake_us  from PD_N's rise (RST = 1, bias starting too) until the output CM stays within 20 mV of VDD/2
*   i_pd_na    supply current of XT, 16 to 20 us (4 us after PD_N fell)
* XA, operating point and AC: differential input through the bridge source from a DC servo (time constant
* 1e9 s, open at AC) that holds the outputs together; gain = (V(OUTP)-V(OUTN))/(V(INP)-V(INN)) at the pins,
* so the loads are the leaf's own Cint to the source, the bridge source and the comparator.
*   a0_db      gain at 1 Hz
*   gbw_mhz    gain x frequency at 100 kHz (-20 dB/decade there, between the dominant pole at ~1 kHz and
*              the second poles); the leaf's Cint feeds the input through to the outputs, so |gain| levels
*              out near 1 (0 dB) above ~30 MHz and has no clean unity-gain frequency
*   vtail_mv, vdsat_tail_mv, headroom_mv = V(tail) - Vdsat of a tail unit (the architecture's headroom at
*              Vx = VDD_BR/2; the block table binds it at ss_cold)
* XL, operating point: inputs at Vx from ideal sources through ammeters, a DC servo holding
* V(OUTP) - V(OUTN) = 0.8 V (the widest output swing, the reset switches' largest drop), RST = 0; the
* servo's input difference is clipped to +-0.1 V so that it cannot drive the inputs' junctions.
*   leak_vod_v the output difference reached;  leak_na  larger current into INP or INN (bound at 125 C)
* XC, CM loop gain (Tian, as benches/ota_loop.sp does for the differential loop): XC in the modulator's
* configuration with 1 Tohm across each Cint; the probe sits between each output and its CM sense branch
* (res_high_po and MIM to the sense node, inside the leaf), written as Norton currents from a copy of one
* sense branch driven by vt: Y_oo vt drawn from each output, Y_so vt from the sense node. The deck checks
* that the copy has the leaf's branch's sizes (else cm_pm_deg = -999) and gives it the leaf's element
* values (a mismatch sample draws the copy's own).
*   cm_ugf_mhz, cm_pm_deg at the highest-frequency 0 dB crossing of the CM loop gain
* XT, XA, XL and XC hold CHOP at 0 (one static chop state; ota_loop measures the margin in both).
* XK, chopping (design review F1): inputs from Vx through 57 kohm, a DC servo (time constant 1e9 s)
* adding a differential input until OUTP = OUTN, as the chop_mismatch bench sets it up. Operating
* points with CHOP held at 0 and at 1 give the input-referred offset in each state, V(INP) - V(INN)
* with the outputs together (Cint passes no DC, so no input current):
*   vos0_mv, vos1_mv   offset with CHOP = 0, CHOP = 1
*   resid_mv           the chopped residual from DC, (vos0 + vos1)/2
* What the chopper's switching adds (CHOP running) is measured by the chop_mismatch bench over 30
* samples at tt (a transient of XK inside this deck's transient stopped at a CHOP edge at tt and at
* ff_hot, with 1 and with 5 ns edges: timestep too small on the CHOP source's branch).

Vdd vdd 0 {vdd}
Vddt vddt 0 {vdd}
Vrst0 rst0 0 0
Vchop0 chop0 0 0
Vpd1 pd1 0 {vdd}
Bx vx 0 V = (v(vdd) - 0.04)/2
* ---- bias
Xbias vdd 0 pd1 vbn vbp db_bias
* PD_N's fall at 12 us and RST's rise at 9.5 us come from B sources (the same 10 ns ramps), not from
* PWL corners: a voltage source's breakpoint after ~9 us stopped the transient of 3 of 30 mismatch
* samples at tt ("timestep too small" at the breakpoint, under signoff's start-up file; doc/failures.md,
* Integrator bench under mismatch). The pulse sources' breakpoints (Idp, Idn) never did.
Vpdr pdr 0 PWL(0 0 1u 0 1.01u {vdd})
Bpd pd_n 0 V = v(pdr) - {vdd}*min(1, max(0, (time - 12u)/10n))
Vrstf rstf 0 PWL(0 {vdd} 6u {vdd} 6.01u 0)
Brst rst 0 V = v(rstf) + {vdd}*min(1, max(0, (time - 9.5u)/10n))
Xbiast vdd 0 pd_n vbnt vbpt db_bias

* ---- XT: transient
XT vddt 0 pd_n rst chop0 vbnt vbpt inpt innt outpt outnt db_integrator
Rtp vx inpt 57k
Ctp inpt 0 0.3p
Rtn vx innt 57k
Ctn innt 0 0.3p
Idp vx inpt PULSE(0.1u 0.9u 0 5n 5n 495n 1u)
Idn vx innt PULSE(-0.1u -0.9u 0 5n 5n 495n 1u)
Ctop outpt 0 20f
Cton outnt 0 20f

* ---- XA: gain and GBW
XA vdd 0 pd1 rst0 chop0 vbn vbp inpa inna outpa outna db_integrator
Bea ea 0 V = -1e3*(v(outpa) - v(outna))
Rea ea lpa 1e9
Cea lpa 0 1
Vac difa lpa DC 0 AC 1
Bsap sap 0 V = v(vx) + 0.5*v(difa)
Bsan san 0 V = v(vx) - 0.5*v(difa)
Rap sap inpa 57k
Cap inpa 0 0.3p
Ran san inna 57k
Can inna 0 0.3p
Caop outpa 0 20f
Caon outna 0 20f

* ---- XL: leakage into the inputs
XL vdd 0 pd1 rst0 chop0 vbn vbp inpl innl outpl outnl db_integrator
Bel el 0 V = 1e3*(0.8 - (v(outpl) - v(outnl)))
Rel el lpl 1e9
Cel lpl 0 1
Bslp slp 0 V = v(vx) + 0.5*max(-0.1, min(0.1, v(lpl)))
Bsln sln 0 V = v(vx) - 0.5*max(-0.1, min(0.1, v(lpl)))
Vmlp slp inpl 0
Vmln sln innl 0

* ---- XK: offsets in each chop state (CHOP held)
Vck chopk 0 DC 0
XK vdd 0 pd1 rst0 chopk vbn vbp inpk innk outpk outnk db_integrator
Bek ek 0 V = -1e3*(v(outpk) - v(outnk))
Rek ek lpk 1e9
Cek lpk 0 1
Bskp skp 0 V = v(vx) + 0.5*v(lpk)
Bskn skn 0 V = v(vx) - 0.5*v(lpk)
Rkp skp inpk 57k
Rkn skn innk 57k
Ckop outpk 0 20f
Ckon outnk 0 20f

* ---- XC: CM loop gain
XC vdd 0 pd1 rst0 chop0 vbn vbp inpc innc outpc outnc db_integrator
Rcp vx inpc 57k
Ccp inpc 0 0.3p
Rcn vx innc 57k
Ccn innc 0 0.3p
R1tn outnc inpc 1e12
R1tp outpc innc 1e12
Ccop outpc 0 20f
Ccon outnc 0 20f
* copy of one sense branch (leaf: XRS1 res_high_po W=0.35 L=2000 and XCS1 MIM W=7 L=7, OUTP to cms)
Vt nt 0 DC 0 AC 0
Vao nt no 0
XRSC no ns 0 sky130_fd_pr__res_high_po W=0.35 L=2000
XCSC no ns sky130_fd_pr__cap_mim_m3_1 W=7 L=7
Vas ns 0 0
Fop outpc 0 Vao 1
Fon outnc 0 Vao 1
Fs xc.cms 0 Vas -2
Iicp 0 outpc DC 0 AC 0
Iicn 0 outnc DC 0 AC 0

.control
set num_threads=1
save v(inpk) v(innk) v(outpl) v(outnl) v(inpt) v(innt) v(outpt) v(outnt) v(vdd) i(vddt) v(inpa) v(inna) v(outpa) v(outna) v(outpc) v(outnc) v(xc.cms) i(vao) i(vas) i(vmlp) i(vmln) v(xa.tail) @m.xa.xm0a.msky130_fd_pr__nfet_01v8[vdsat]
* ---- operating point: headroom, leakage
op
let vtail_mv = v(xa.tail)*1000
let vdsat_tail_mv = @m.xa.xm0a.msky130_fd_pr__nfet_01v8[vdsat]*1000
let headroom_mv = vtail_mv - vdsat_tail_mv
let lk = abs(i(vmlp))
if abs(i(vmln)) > lk
  let lk = abs(i(vmln))
end
let leak_na = lk*1e9
let vodl = v(outpl) - v(outnl)
echo "vtail_mv = $&vtail_mv"
echo "vdsat_tail_mv = $&vdsat_tail_mv"
echo "headroom_mv = $&headroom_mv"
echo "leak_vod_v = $&vodl"
echo "leak_na = $&leak_na"
let vos0k = v(inpk) - v(innk)
let vos0_mv = vos0k*1000
echo "vos0_mv = $&vos0_mv"
set vos0v = $&vos0_mv
* the copy of the sense branch: the same drawn sizes as the leaf's (resistor bodies and heads, W and L;
* the MIM's capacitance, which the kit gives without its sizes, within 2 %: a mismatch sample moves it
* ~0.1 %, a step of W or L by 1 um ~30 %), else cm_pm_deg = -999; then the copy takes the leaf's
* element values, since under mismatch it draws its own (every sample read -999 before)
let cmok = 1
if abs(@r.xc.xrs1.rbody[w]/@r.xrsc.rbody[w] - 1) > 1e-9
  let cmok = 0
end
if abs(@r.xc.xrs1.rbody[l]/@r.xrsc.rbody[l] - 1) > 1e-9
  let cmok = 0
end
if abs(@r.xc.xrs1.rhead[w]/@r.xrsc.rhead[w] - 1) > 1e-9
  let cmok = 0
end
if abs(@r.xc.xrs1.rhead[l]/@r.xrsc.rhead[l] - 1) > 1e-9
  let cmok = 0
end
if abs(@c.xc.xcs1.c1[capacitance]/@c.xcsc.c1[capacitance] - 1) > 0.02
  let cmok = 0
end
let rbody_leaf = @r.xc.xrs1.rbody[resistance]
let rhead_leaf = @r.xc.xrs1.rhead[resistance]
let cs_leaf = @c.xc.xcs1.c1[capacitance]
alter @r.xrsc.rbody[resistance] = rbody_leaf
alter @r.xrsc.rhead[resistance] = rhead_leaf
alter @c.xcsc.c1[capacitance] = cs_leaf
* ---- AC: open-loop gain of XA, CM run 1 (voltage) on XC
alter @vt[acmag] = 1
ac dec 20 1 1g
let aol = abs((v(outpa) - v(outna))/(v(inpa) - v(inna)))
let a0 = db(aol[0])
echo "a0_db = $&a0"
meas ac a100k find aol at=1e5
let gbw_mhz = a100k*0.1
echo "gbw_mhz = $&gbw_mhz"
let tv = -(v(outpc) + v(outnc))/(v(outpc) + v(outnc) + 2)
let yoo = i(vao)
let yso = -i(vas)
* ---- CM run 2 (current)
alter @vt[acmag] = 0
alter @iicp[acmag] = 1
alter @iicn[acmag] = 1
ac dec 20 1 1g
let ib = ac1.yoo*(v(outpc) + v(outnc)) + 2*ac1.yso*v(xc.cms)
let ti = (2 - ib)/ib
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = abs(tl)
let ph = cph(tl)*180/pi
let fr = frequency
let n = length(fr)
let i = 0
let ix = -1
while i < n - 1
  if mag[i] >= 1
    if mag[i+1] < 1
      let ix = i
    end
  end
  let i = i + 1
end
if ix < 0
  let cmugf = 0
  let cmpm = -999
else
  let m0 = db(mag[ix])
  let m1 = db(mag[ix+1])
  let w = m0/(m0 - m1)
  let lf = log10(fr[ix]) + w*(log10(fr[ix+1]) - log10(fr[ix]))
  let cmugf = 10^lf/1e6
  let php = ph[ix] + w*(ph[ix+1] - ph[ix])
  let cmpm = 180 + php
  while cmpm > 180
    let cmpm = cmpm - 360
  end
  while cmpm <= -180
    let cmpm = cmpm + 360
  end
end
if op1.cmok = 0
  let cmpm = -999
end
echo "cm_ugf_mhz = $&cmugf"
echo "cm_pm_deg = $&cmpm"
* ---- XK with CHOP held at 1 (after the AC runs: the plots they name stay op1, ac1)
let vdq = v(vdd)
set vdv = $&vdq
alter vck dc = $vdv
op
let vos1_mv = (v(inpk) - v(innk))*1000
echo "vos1_mv = $&vos1_mv"
let resid_mv = ($vos0v + vos1_mv)/2
echo "resid_mv = $&resid_mv"
alter vck dc = 0
* ---- transient (last: a transient that stops leaves the figures above printed, and prints none of its own)
tran 2n 20u
let tlast = time[length(time) - 1]
let vid = v(inpt) - v(innt)
meas tran vidmax max vid from=7u to=9u
meas tran vidmin min vid from=7u to=9u
let sw = abs(vidmax)
if abs(vidmin) > sw
  let sw = abs(vidmin)
end
let swing_peak_mv = sw*1000
meas tran vr1max max vid from=7.1u to=7.5u
meas tran vr1min min vid from=7.1u to=7.5u
meas tran vr2max max vid from=8.1u to=8.5u
meas tran vr2min min vid from=8.1u to=8.5u
let sw = abs(vr1max)
if abs(vr1min) > sw
  let sw = abs(vr1min)
end
if abs(vr2max) > sw
  let sw = abs(vr2max)
end
if abs(vr2min) > sw
  let sw = abs(vr2min)
end
let swing_mv = sw*1000
let idd = -i(vddt)
meas tran iint avg idd from=7u to=9u
let i_int_ua = iint*1e6
meas tran ipd avg idd from=16u to=20u
let i_pd_na = ipd*1e9
let vce = abs((v(outpt) + v(outnt))/2 - v(vdd)/2)
meas tran tw when vce=0.02 fall=LAST from=1u to=6u
let t_wake_us = (tw - 1u)*1e6
let vodend = v(outpt) - v(outnt)
meas tran vod9 find vodend at=9.4u
if tlast > 19.999u
  echo "swing_peak_mv = $&swing_peak_mv"
  echo "swing_mv = $&swing_mv"
  echo "i_int_ua = $&i_int_ua"
  echo "i_pd_na = $&i_pd_na"
  echo "t_wake_us = $&t_wake_us"
  echo "vod_end_v = $&vod9"
else
  let tlast_us = tlast*1e6
  echo "integrator: the transient stopped at $&tlast_us us; no transient figure"
end
.endc
.end
