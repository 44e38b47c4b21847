dense-bridge: the bridge's conversion of an integrator offset into C, and the chopped residual, one die
* Design review F1. One short session a die (a mismatch sample, or the corner's nominal die): the
* integrator's input-referred offset in each static chop state at five conditions of temperature
* and supply, and the bridge's conversion of an offset into C, measured in the same session.
*
* Offset (XO, with db_bias): the integrator as in the modulator's DC state, inputs from Vx =
* VDD_BR/2 (the header db_pdsw's output, loaded by the bridge copy below) through the bridge's
* ~57 kohm source, and a DC servo (time constant 1e9 s) that adds a differential input until
* OUTP = OUTN. Cint passes no DC, so no current flows into the inputs and
* Vos = V(INP) - V(INN) is the input that zeroes the outputs' difference (to 1/(1000 A0)).
* CHOP is held at 0 (vos0), then at 1 (vos1): each a DC operating point. The chopped residual is
* their mean, vres = (vos0 + vos1)/2: the part of the offset that does not change sign with CHOP
* (the second stage's offset over the first stage's gain, the choppers' own mismatch). What the
* switching itself adds (charge injection at f_clk/2, the settling of each half period) is not in
* this DC figure: the integrator bench measures it at each corner with CHOP running (its
* resid_tran_mv against resid_mv).
*
* Conversion into C (XSNS: a separate db_bridge, mid trim code 31/31, its nodes held at VDD_BR/2 +-
* dv/2 by ideal sources, fed by db_pdsw): mu = I0/(I0 - I1), I0 and I1 the differential currents
* into VGP/VGN with BS = 0 and BS = 1 (as in the bridge_dc and noise benches). g = d mu/d Vos from
* dv = 1 mV, s = d mu/dT from the same die 5 C higher. A residual vres moves mu by g vres, and a
* density error reads as g vres/s in C. The one-point trim at 25 C, 1.8 V removes g vres there;
* at another condition c what stays, in C, is
*     d_c = (g_c vres_c - g_ref vres_ref) / s_c
* (s at 25 C serves the supply conditions: the supply moves mu by < 1e-4 from 1.62 to 1.98 V).
* Conditions: ref = 25 C, 1.8 V; -40 C and 125 C at 1.8 V; 1.62 V and 1.98 V at 25 C; the
* temperature is set in the session and read back by a probe (temp_*_c).
* The chop_mismatch deck (the 30-sample row) takes g and s from benches/include/chop_k.sp, written
* from this bench's figures at tt; k_const_dev_pct is the largest relative difference between
* those constants and what this run measures, in % (row chop_factor_const, at tt).
* Figures:
*   g1_per_mv .. g5_per_mv, s1_per_c .. s3_per_c   g and s at conditions 1 (ref) .. 5, and k_const_dev_pct
*   vos0_mv, vos1_mv, vres_mv           at 25 C, 1.8 V (the reference)
*   k_c_per_mv                          the conversion used at the reference, g/s per mV
*   k_m40_c_per_mv, k_125_c_per_mv      the same at -40 and 125 C
*   resid_untrimmed_c                   g vres/s at the reference: the chopped residual untrimmed
*   vos_unchopped_c                     g vos0/s at the reference: the offset without chopping
*   d_m40_c, d_125_c, d_162_c, d_198_c  what the trim leaves at each condition (signed)
*   resid_trim_change_c                 the largest |d_c|: the row (design review F1, <= 0.05 C)
*   vres_m40_mv, vres_125_mv, vres_162_mv, vres_198_mv   the residual at each condition

Vdd vdd 0 {vdd}
* levels that follow the supply when it is altered: PD_N high, CHOP and BS selected by 0/1 sources
Bpd pd1 0 V = v(vdd)
Vrst0 rst0 0 0
Vcsel csel 0 DC 0
Bchop chop 0 V = v(vdd)*v(csel)
* ---- header and bias
XPDSW vdd 0 pd1 vdd_br db_pdsw
Xbias vdd 0 pd1 vbn vbp db_bias
Bx vx 0 V = v(vdd_br)/2

* ---- XO: the integrator's offset
XO vdd 0 pd1 rst0 chop vbn vbp inpo inno outpo outno db_integrator
Beo eo 0 V = -1e3*(v(outpo) - v(outno))
Reo eo lpo 1e9
Ceo lpo 0 1
Bsop sop 0 V = v(vx) + 0.5*v(lpo)
Bson son 0 V = v(vx) - 0.5*v(lpo)
Rop sop inpo 57k
Ron son inno 57k
Coop outpo 0 20f
Coon outno 0 20f

* ---- XSNS: the bridge's conversion of an offset (nodes at VDD_BR/2 +- dv/2, BS selected)
Vbsel bsel 0 DC 0
Bsbs sbs 0 V = v(vdd)*v(bsel)
Bsbsb sbsb 0 V = v(vdd)*(1 - v(bsel))
Bthi thi 0 V = v(vdd)
Vdvp dvp 0 DC 0
Vdvn dvn 0 DC 0
Esgp sgp dvp vdd_br 0 0.5
Esgn sgn dvn vdd_br 0 0.5
XSNS vdd_br 0 sbs sbsb thi thi thi thi thi 0 thi thi thi thi thi 0 sgp sgn db_bridge
* ---- temperature probe
Btp tprobe 0 V = temper
* ---- the constants that the chop_mismatch deck uses (benches/include/chop_k.sp), as nodes
.include include/chop_k.sp
Vk1 kg1 0 {chop_g1}
Vk2 kg2 0 {chop_g2}
Vk3 kg3 0 {chop_g3}
Vk4 kg4 0 {chop_g4}
Vk5 kg5 0 {chop_g5}
Vs1 ks1 0 {chop_s1}
Vs2 ks2 0 {chop_s2}
Vs3 ks3 0 {chop_s3}

.option reltol=1e-5 vntol=1e-9 abstol=1e-14
* At these tolerances direct Newton does not converge within 1,000 iterations on the extracted
* bridge (the first five at tt each fell to gmin stepping after them, ~30 s an op), and gmin
* stepping starts afresh: go to it at once (doc/failures.md, Simulating the extracted bridge)
.option noopiter
.control
set num_threads=1
set vnom = 1.8
set vodmaxv = 0
* one condition: T, VDD, whether the slope is taken (1) or reused (0); results into variables with
* the condition's tag. Each operating point solves the whole circuit (XO and XSNS together).
* conditions by number: 1 = ref (25 C, 1.8 V), 2 = -40 C, 3 = 125 C, 4 = 1.62 V, 5 = 1.98 V
foreach cond 1 2 3 4 5
  if $cond = 1
    set tc = 25
    set vc = 1.8
    set doslope = 1
  end
  if $cond = 2
    set tc = -40
    set vc = 1.8
    set doslope = 1
  end
  if $cond = 3
    set tc = 125
    set vc = 1.8
    set doslope = 1
  end
  if $cond = 4
    set tc = 25
    set vc = 1.62
    set doslope = 0
  end
  if $cond = 5
    set tc = 25
    set vc = 1.98
    set doslope = 0
  end
  set temp = $tc
  alter vdd dc = $vc
  alter vdvp dc = 0
  alter vdvn dc = 0
  * CHOP = 0, BS = 0
  alter vcsel dc = 0
  alter vbsel dc = 0
  op
  let vos0 = v(inpo) - v(inno)
  let i0 = i(esgp) - i(esgn)
  let tpr = v(tprobe)
  let vodck = abs(v(outpo) - v(outno))
  set vos0_$cond = $&vos0
  set i0_$cond = $&i0
  set tpr_$cond = $&tpr
  if vodck > $vodmaxv
    set vodmaxv = $&vodck
  end
  * CHOP = 1, BS = 1
  alter vcsel dc = 1
  alter vbsel dc = 1
  op
  let vos1 = v(inpo) - v(inno)
  let i1 = i(esgp) - i(esgn)
  let vodck = abs(v(outpo) - v(outno))
  set vos1_$cond = $&vos1
  set i1_$cond = $&i1
  if vodck > $vodmaxv
    set vodmaxv = $&vodck
  end
  * the bridge with its nodes 1 mV apart: BS = 1, then BS = 0
  alter vdvp dc = 0.5m
  alter vdvn dc = -0.5m
  op
  let i1d = i(esgp) - i(esgn)
  set i1d_$cond = $&i1d
  alter vbsel dc = 0
  op
  let i0d = i(esgp) - i(esgn)
  set i0d_$cond = $&i0d
  alter vdvp dc = 0
  alter vdvn dc = 0
  * 5 C higher, BS = 0 and 1
  if $doslope = 1
    let th = $tc + 5
    set thv = $&th
    set temp = $thv
    op
    let i0h = i(esgp) - i(esgn)
    set i0h_$cond = $&i0h
    alter vbsel dc = 1
    op
    let i1h = i(esgp) - i(esgn)
    set i1h_$cond = $&i1h
  end
end
alter vdd dc = $vnom
set temp = 25

* ---- the figures
let mu_ref = $i0_1/($i0_1 - $i1_1)
let g_ref = ($i0d_1/($i0d_1 - $i1d_1) - mu_ref)/1m
let s_ref = ($i0h_1/($i0h_1 - $i1h_1) - mu_ref)/5
let mu_m40 = $i0_2/($i0_2 - $i1_2)
let g_m40 = ($i0d_2/($i0d_2 - $i1d_2) - mu_m40)/1m
let s_m40 = ($i0h_2/($i0h_2 - $i1h_2) - mu_m40)/5
let mu_125 = $i0_3/($i0_3 - $i1_3)
let g_125 = ($i0d_3/($i0d_3 - $i1d_3) - mu_125)/1m
let s_125 = ($i0h_3/($i0h_3 - $i1h_3) - mu_125)/5
let mu_162 = $i0_4/($i0_4 - $i1_4)
let g_162 = ($i0d_4/($i0d_4 - $i1d_4) - mu_162)/1m
let mu_198 = $i0_5/($i0_5 - $i1_5)
let g_198 = ($i0d_5/($i0d_5 - $i1d_5) - mu_198)/1m

let vres_ref = ($vos0_1 + $vos1_1)/2
let vres_m40 = ($vos0_2 + $vos1_2)/2
let vres_125 = ($vos0_3 + $vos1_3)/2
let vres_162 = ($vos0_4 + $vos1_4)/2
let vres_198 = ($vos0_5 + $vos1_5)/2
let e_ref = g_ref*vres_ref
let d_m40_c = (g_m40*vres_m40 - e_ref)/s_m40
let d_125_c = (g_125*vres_125 - e_ref)/s_125
let d_162_c = (g_162*vres_162 - e_ref)/s_ref
let d_198_c = (g_198*vres_198 - e_ref)/s_ref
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
let vres_mv = vres_ref*1e3
let vres_m40_mv = vres_m40*1e3
let vres_125_mv = vres_125*1e3
let vres_162_mv = vres_162*1e3
let vres_198_mv = vres_198*1e3
let k_c_per_mv = g_ref/s_ref*1m
let k_m40_c_per_mv = g_m40/s_m40*1m
let k_125_c_per_mv = g_125/s_125*1m
let resid_untrimmed_c = g_ref*vres_ref/s_ref
let vos_unchopped_c = g_ref*$vos0_1/s_ref
let vos_unchopped_mv = vos0_mv
let temp_ref_c = $tpr_1
let temp_m40_c = $tpr_2
let temp_125_c = $tpr_3
let mu_bridge = mu_ref
let slope_ref_per_c = s_ref
let g_ref_per_mv = g_ref*1m
* the servo must have closed at every condition (outputs together within 1 mV), else no figure
let vodmax = $vodmaxv
let vod_max_mv = vodmax*1e3
echo "vod_max_mv = $&vod_max_mv"
echo "temp_ref_c = $&temp_ref_c"
echo "temp_m40_c = $&temp_m40_c"
echo "temp_125_c = $&temp_125_c"
if vodmax > 1m
  echo "chop_residual: error: the offset servo did not close (outputs $&vod_max_mv mV apart)"
  quit 1
end
echo "mu_bridge = $&mu_bridge"
echo "g_ref_per_mv = $&g_ref_per_mv"
echo "slope_ref_per_c = $&slope_ref_per_c"
echo "k_c_per_mv = $&k_c_per_mv"
let g1_per_mv = g_ref*1m
let g2_per_mv = g_m40*1m
let g3_per_mv = g_125*1m
let g4_per_mv = g_162*1m
let g5_per_mv = g_198*1m
echo "g1_per_mv = $&g1_per_mv"
echo "g2_per_mv = $&g2_per_mv"
echo "g3_per_mv = $&g3_per_mv"
echo "g4_per_mv = $&g4_per_mv"
echo "g5_per_mv = $&g5_per_mv"
echo "s1_per_c = $&s_ref"
echo "s2_per_c = $&s_m40"
echo "s3_per_c = $&s_125"
* the chop_mismatch deck's constants against these: the largest relative difference, in %
let kd = abs(g1_per_mv/v(kg1) - 1)
let kd = max(kd, abs(g2_per_mv/v(kg2) - 1))
let kd = max(kd, abs(g3_per_mv/v(kg3) - 1))
let kd = max(kd, abs(g4_per_mv/v(kg4) - 1))
let kd = max(kd, abs(g5_per_mv/v(kg5) - 1))
let kd = max(kd, abs(s_ref/v(ks1) - 1))
let kd = max(kd, abs(s_m40/v(ks2) - 1))
let kd = max(kd, abs(s_125/v(ks3) - 1))
let k_const_dev_pct = kd*100
echo "k_const_dev_pct = $&k_const_dev_pct"
echo "k_m40_c_per_mv = $&k_m40_c_per_mv"
echo "k_125_c_per_mv = $&k_125_c_per_mv"
echo "vos0_mv = $&vos0_mv"
echo "vos1_mv = $&vos1_mv"
echo "vres_mv = $&vres_mv"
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
