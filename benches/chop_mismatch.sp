dense-bridge: what a one-point trim leaves of the chopped integrator's residual offset, one die
* Design review F1: the own row over 30 mismatch samples (tt). One short session a sample, the
* integrator and db_bias alone (the bridge's ~30 s of expansion and ~2.4 s an operating point would
* make a sample cost over a minute), so the bridge's conversion of an offset into C is taken from
* benches/include/chop_k.sp: g = d mu/d Vos and s = d mu/dT measured on the real db_bridge at tt by
* the chop_factor bench, whose row chop_factor_const holds them to within 1 % of what it measures.
*
* Offset (XO, with db_bias and the header db_pdsw setting VDD_BR): the integrator as in the
* modulator's DC state, inputs from Vx = VDD_BR/2 through the bridge's ~57 kohm source, and a DC
* servo (time constant 1e9 s) that adds a differential input until OUTP = OUTN. Cint passes no DC,
* so Vos = V(INP) - V(INN) is the input that zeroes the outputs' difference (to 1/(1000 A0)).
* CHOP held at 0 gives vos0, at 1 vos1 (DC operating points); the chopped residual is their mean,
* vres = (vos0 + vos1)/2, the part that does not change sign with CHOP. What the switching itself
* adds (charge injection at f_clk/2, the settling after each toggle) is measured at condition 1 by a
* transient with CHOP running (1 ns edges, first toggle at 1 us; the servo in its proportional mode,
* see below): resid_tran_mv, the mean of
* V(INP) - V(INN) over eight whole chop periods (3 to 19 us), and resid_switch_mv = resid_tran_mv -
* vres. It is printed beside the row, not in it: the row takes the DC residual at each condition.
* Conditions (temperature set in the session, read back by a probe; the supply altered):
* 1 = 25 C, 1.8 V (the trim point); 2 = -40 C, 3 = 125 C at 1.8 V; 4 = 1.62 V, 5 = 1.98 V at 25 C.
* A residual vres moves mu by g vres; the trim at condition 1 removes g1 vres1; what stays at
* condition c reads, in C,   d_c = (g_c vres_c - g1 vres1)/s_c   (s1 serves conditions 4 and 5:
* the supply moves mu by < 1e-4 from 1.62 to 1.98 V).
* Figures: vos0_mv, vos1_mv, vres_mv (condition 1); vres_m40_mv, vres_125_mv, vres_162_mv,
* vres_198_mv; k_c_per_mv = g1/s1 per mV (the conversion used at the trim point); d_m40_c, d_125_c,
* d_162_c, d_198_c; resid_trim_change_c = the largest |d_c| (the row, <= 0.05 C);
* resid_untrimmed_c = g1 vres1/s1 (the chopped residual untrimmed); vos_unchopped_mv, vos_unchopped_c
* = vos0 and g1 vos0/s1 (the offset without chopping); vod_max_mv (the servo's check: the outputs'
* largest difference over the ten operating points; above 1 mV the deck prints no figure and fails).
.include include/chop_k.sp

Vdd vdd 0 {vdd}
* PD_N high, following the supply when it is altered
Bpd pd1 0 V = v(vdd)
Vrst0 rst0 0 0
* CHOP from a plain source: DC level set by the control block (0, or the condition's supply), a
* pulse at the corner's supply for the transient (run at tt, 1.8 V)
Vchop chop 0 DC 0 PULSE(0 {vdd} 1u 1n 1n 999n 2u)
* ---- header, loaded by a stand-in for the bridge (~100 kohm: bridge, RDAC and trim draw ~18 uA at
* 1.8 V, the architecture's budget), so VDD_BR and the inputs' common mode sit as in the macro; bias
XPDSW vdd 0 pd1 vdd_br db_pdsw
Rbrl vdd_br 0 100k
Xbias vdd 0 pd1 vbn vbp db_bias
Bx vx 0 V = v(vdd_br)/2

* ---- XO: the integrator's offset
XO vdd 0 pd1 rst0 chop vbn vbp inpo inno outpo outno db_integrator
Beo eo 0 V = -1e3*(v(outpo) - v(outno))
Reo eo lpo 1e9
Ceo lpo 0 1
* servo: the slow integrator for the operating points (mode 0); for the transient (mode 1) the
* input difference is -(V(OUTP) - V(OUTN)) itself, a proportional loop of gain 1 through the source
* and Cint (time constant ~57 kohm x Cint ~0.2 us), so no mean current flows into Cint: each chop
* state's offset ramps the outputs by the same amount in opposite directions, and the input error
* that a ramp needs (ramp/2 pi GBW) cancels over a period (with the operating points' servo frozen,
* one state's offset would ramp the outputs on its own and add ~5 % of the offset to the mean)
Vmodeo modeo 0 DC 0
Bsop sop 0 V = v(vx) + 0.5*(v(lpo)*(1 - v(modeo)) - v(modeo)*(v(outpo) - v(outno)))
Bson son 0 V = v(vx) - 0.5*(v(lpo)*(1 - v(modeo)) - v(modeo)*(v(outpo) - v(outno)))
Rop sop inpo 57k
Ron son inno 57k
Coop outpo 0 20f
Coon outno 0 20f
* ---- temperature probe and the conversion constants as nodes (read back into the control block)
Btp tprobe 0 V = temper
Vk1 kg1 0 {chop_g1}
Vk2 kg2 0 {chop_g2}
Vk3 kg3 0 {chop_g3}
Vk4 kg4 0 {chop_g4}
Vk5 kg5 0 {chop_g5}
Vs1 ks1 0 {chop_s1}
Vs2 ks2 0 {chop_s2}
Vs3 ks3 0 {chop_s3}

.option reltol=1e-5 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
save v(inpo) v(inno) v(outpo) v(outno) v(tprobe) v(kg1) v(kg2) v(kg3) v(kg4) v(kg5) v(ks1) v(ks2) v(ks3)
set vodmaxv = 0
foreach cond 1 2 3 4 5
  if $cond = 1
    set tc = 25
    set vc = 1.8
  end
  if $cond = 2
    set tc = -40
    set vc = 1.8
  end
  if $cond = 3
    set tc = 125
    set vc = 1.8
  end
  if $cond = 4
    set tc = 25
    set vc = 1.62
  end
  if $cond = 5
    set tc = 25
    set vc = 1.98
  end
  set temp = $tc
  alter vdd dc = $vc
  alter vchop dc = 0
  op
  let vos0 = v(inpo) - v(inno)
  let tpr = v(tprobe)
  let vodck = abs(v(outpo) - v(outno))
  set vos0_$cond = $&vos0
  set tpr_$cond = $&tpr
  if vodck > $vodmaxv
    set vodmaxv = $&vodck
  end
  alter vchop dc = $vc
  op
  let vos1 = v(inpo) - v(inno)
  let vodck = abs(v(outpo) - v(outno))
  set vos1_$cond = $&vos1
  if vodck > $vodmaxv
    set vodmaxv = $&vodck
  end
end
* ---- condition 1 with CHOP running at f_clk/2 (the transient's initial point has CHOP = 0; the
* servo in its proportional mode)
set temp = 25
alter vdd dc = 1.8
alter vchop dc = 0
alter vmodeo dc = 1
tran 2n 19u
let vidk = v(inpo) - v(inno)
meas tran vid_avg avg vidk from=3u to=19u
set vtranv = $&vid_avg
* the constants as nodes, read from the transient's plot (their first point)
let g1 = v(kg1)[0]/1m
let g2 = v(kg2)[0]/1m
let g3 = v(kg3)[0]/1m
let g4 = v(kg4)[0]/1m
let g5 = v(kg5)[0]/1m
let s1 = v(ks1)[0]
let s2 = v(ks2)[0]
let s3 = v(ks3)[0]

let vres1 = ($vos0_1 + $vos1_1)/2
let resid_tran_mv = $vtranv*1e3
let resid_switch_mv = resid_tran_mv - vres1*1e3
let vres2 = ($vos0_2 + $vos1_2)/2
let vres3 = ($vos0_3 + $vos1_3)/2
let vres4 = ($vos0_4 + $vos1_4)/2
let vres5 = ($vos0_5 + $vos1_5)/2
let e1 = g1*vres1
let d_m40_c = (g2*vres2 - e1)/s2
let d_125_c = (g3*vres3 - e1)/s3
let d_162_c = (g4*vres4 - e1)/s1
let d_198_c = (g5*vres5 - e1)/s1
let worst = abs(d_m40_c)
if abs(d_125_c) > worst
  let worst = abs(d_125_c)
end
if abs(d_162_c) > worst
  let worst = abs(d_162_c)
end
if abs(d_198_c) > worst
  let worst = abs(d_198_c)
end
let vos0_mv = $vos0_1*1e3
let vos1_mv = $vos1_1*1e3
let vres_mv = vres1*1e3
let vres_m40_mv = vres2*1e3
let vres_125_mv = vres3*1e3
let vres_162_mv = vres4*1e3
let vres_198_mv = vres5*1e3
let k_c_per_mv = g1/s1*1m
let resid_untrimmed_c = g1*vres1/s1
let vos_unchopped_c = g1*$vos0_1/s1
let vos_unchopped_mv = vos0_mv
let temp_ref_c = $tpr_1
let temp_m40_c = $tpr_2
let temp_125_c = $tpr_3
let vod_max_mv = $vodmaxv*1e3
echo "vod_max_mv = $&vod_max_mv"
echo "temp_ref_c = $&temp_ref_c"
echo "temp_m40_c = $&temp_m40_c"
echo "temp_125_c = $&temp_125_c"
if vod_max_mv > 1
  echo "chop_mismatch: error: the offset servo did not close (outputs $&vod_max_mv mV apart)"
  quit 1
end
echo "k_c_per_mv = $&k_c_per_mv"
echo "vos0_mv = $&vos0_mv"
echo "vos1_mv = $&vos1_mv"
echo "vres_mv = $&vres_mv"
echo "resid_tran_mv = $&resid_tran_mv"
echo "resid_switch_mv = $&resid_switch_mv"
echo "vres_m40_mv = $&vres_m40_mv"
echo "vres_125_mv = $&vres_125_mv"
echo "vres_162_mv = $&vres_162_mv"
echo "vres_198_mv = $&vres_198_mv"
echo "vos_unchopped_mv = $&vos_unchopped_mv"
echo "vos_unchopped_c = $&vos_unchopped_c"
echo "resid_untrimmed_c = $&resid_untrimmed_c"
echo "d_m40_c = $&d_m40_c"
echo "d_125_c = $&d_125_c"
echo "d_162_c = $&d_162_c"
echo "d_198_c = $&d_198_c"
echo "resid_trim_change_c = $&worst"
.endc
.end
