dense-bridge: noise of a 512-cycle conversion of the chopped integrator in C rms (a .noise estimate)
* The figure noise_c_rms is a .noise ESTIMATE, labelled so: small-signal noise at one DC operating
* point with BS held at 0 (the bridge, RDAC and trim as they sit between two decisions) and CHOP
* held at 0 (one static chop state: .noise cannot analyse a switched circuit). The chopping is
* applied afterwards by measure/post_noise.py (design review F1): the first stage's flicker (the
* integrator's input pair and loads) is replaced by its density at f_chop = 500 kHz, where the
* choppers move it, carried by each device's own transfer; every other device keeps its density.
* noise_unchopped_c_rms, the static circuit's whole density, is printed beside it. The modulator's
* quantisation, the comparator's noise and its decisions, the switching of the RDAC and of the
* choppers are not in it; the bandwidth is that of an ideal 512-cycle count.
*
* Set-up: the integrator as it sits in the modulator, with the DC servo of the ota_loop bench
* (design review R5): db_integrator with RST = 0, 1 TH across each Cint (a short at DC, so the
* bridge imbalance and a static BS cannot rail the OTA; open above ~0.1 Hz with Cint ~4 pF), the
* real bridge (db_pdsw feeding db_bridge, mid trim code, BS = 0 held) at the inputs, the real
* comparator (db_comparator, CLK low) as the output load, and db_bias.
*
* Method. One .noise analysis (sparse solver: KLU refuses .noise), output v(outp, outn), input a
* floating current source Iin pushing into VGP and out of VGN, so ngspice refers the noise to a
* current (A/sqrt(Hz)). The count of a 512-cycle conversion is the integral of the input current
* over T = 512 us: a sinc1 filter, |H(f)|^2 = (sin(pi f T)/(pi f T))^2, noise bandwidth 1/(2T).
*   i_rms^2 = [integral S_I(f) W(f) df / integral W(f) df] / (2T), from 1 Hz to 1 MHz, where W is
*   the sinc1 main lobe below 1/T and its sidelobes' mean envelope 1/(2 (pi f T)^2) above it (the
*   log grid cannot follow the sidelobes). Dividing by the grid integral of W makes a white density
*   give exactly S/(2T). The 1 Hz lower limit bounds the flicker part: it is stated, not derived.
* The sensitivity is that of the count: a second, separate db_bridge (XSNS: its own devices, its
* nodes held at VDD_BR/2 and its rail a copy of VDD_BR, all by ideal sources, so that it adds
* nothing to the noise) gives I0 and I1, the differential current into VGP/VGN with BS = 0 and
* BS = 1, at the bench's temperature +- 5 C; mu = I0/(I0 - I1) as in the bridge_dc bench. A
* floating current i into VGP and out of VGN moves mu by 2 i/(I0 - I1), so
*   sens = (I0 - I1)/2 * |d mu/dT|   and   noise_c_rms = i_rms / sens.
* (sens_bs0_na_per_c, the plain d[(Ip - In)/2]/dT with BS = 0, is printed beside it: it also holds
* the RDAC current's own drift.)
* Check (the kit notes: every poly resistor must make thermal noise): the shares of the
* conversion's noise power from res_generic_po and from res_high_po devices, summed from
* ngspice's per-device thermal-noise densities by the post-processing. If either share is not
* above 0, or the operating point is off (outputs more than 5 mV apart or their mean more than
* 20 mV from VDD/2, as in ota_loop; the deck then runs no noise analysis), no noise figure is
* printed at all (design review F4: the row then reads not measured).
* The deck computes the operating point and the sensitivity and writes the densities;
* measure/post_noise.py (run after it by signoff) integrates them and prints the noise figures.
* Figures: noise_c_rms (C, the chopped estimate), noise_unchopped_c_rms, i_noise_pa_rms (chopped),
* i_noise_unchopped_pa_rms, n_chopped_devices (10 expected), sens_na_per_c, s_i_white_fa_rthz (S_I at 10 kHz),
* s_i_10hz_fa_rthz (flicker check), noise_white_c_rms (the white density alone over 1/(2T)),
* noise_generic_po_frac, noise_high_po_frac, n_generic_po, n_high_po (resistors found), mu,
* sens_bs0_na_per_c, op_vdiff_mv, op_vcm_err_mv, temp_c (the temperature read back by a probe).

Vdd vdd 0 {vdd}
Vpd pd_n 0 {vdd}
Vrst rst 0 0
Vchop chop 0 0
* ---- bias
Xbias vdd 0 pd_n vbn vbp db_bias
* ---- the bridge, fed through the header; mid trim code (31/31), BS = 0
XPDSW vdd 0 pd_n vdd_br db_pdsw
Vbs bs 0 0
Vbsb bsb 0 {vdd}
Vhi hi 0 {vdd}
XBR vdd_br 0 bs bsb hi hi hi hi hi 0 hi hi hi hi hi 0 inp inn db_bridge
* ---- the integrator, 1 TH across each Cint (DC servo), the comparator as its load
XDUT vdd 0 pd_n rst chop vbn vbp inp inn outp outn db_integrator
L1tn outn inp 1e12
L1tp outp inn 1e12
Vclk clk 0 0
XCMP vdd 0 clk outp outn q qb db_comparator
* ---- noise input: a floating current into VGP (inp), out of VGN (inn)
Iin inn inp DC 0 AC 1
* ---- sensitivity copy: nodes at VDD_BR/2 and rail = VDD_BR, by ideal (noiseless, non-loading) sources
Esbr sbr 0 vdd_br 0 1
Esgp sgp 0 vdd_br 0 0.5
Esgn sgn 0 vdd_br 0 0.5
Vsbs sbs 0 0
Vsbsb sbsb 0 {vdd}
XSNS sbr 0 sbs sbsb hi hi hi hi hi 0 hi hi hi hi hi 0 sgp sgn db_bridge
* ---- temperature probe
Btp tprobe 0 V=temper

.option sparse
* the DC point: nodesets at VDD/2 on the OTA's pins and on the input pair's gates behind the input
* chopper (g1, g2). Unlike ota_loop, Newton's method first, then gmin stepping: at ss_cold, with the
* choppers in, gmin stepping from the start (noopiter) failed and ngspice's transient fallback left
* the outputs 13 mV apart (CHOP = 0) or railed (CHOP = 1, with the gates' nodeset); without noopiter
* both states converged (outputs 0.17 mV apart), run as signoff runs ngspice (ngbehavior=hsa).
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(xdut.g1)={vdd/2} v(xdut.g2)={vdd/2}
.control
set num_threads=1
* ---- operating point at the bench's temperature
op
let vdiff = (v(outp) - v(outn))*1000
let vcmerr = ((v(outp) + v(outn))/2 - v(vdd)/2)*1000
let tb = v(tprobe)
let vdv = v(vdd)
set vd = $&vdv
set tbench = $&tb
set opvd = $&vdiff
set opvc = $&vcmerr
echo "op_vdiff_mv = $&vdiff"
echo "op_vcm_err_mv = $&vcmerr"
echo "temp_c = $&tb"
* a wrong operating point (ngspice's transient fallback) ends the deck here: the noise analysis would
* re-solve it from scratch, and the post-processing prints no noise figure from these facts
if abs(vdiff) > 5
  echo "0 $opvd $opvc" > noise_facts.txt
  echo "noise: the operating point is off (outputs $opvd mV apart); no noise analysis"
  quit 0
end
if abs(vcmerr) > 20
  echo "0 $opvd $opvc" > noise_facts.txt
  echo "noise: the operating point is off (output common mode $opvc mV from VDD/2); no noise analysis"
  quit 0
end

* ---- noise: 20 points a decade, 1 Hz to 1 MHz; pts_per_summary = 1 keeps each device's densities
noise v(outp,outn) Iin dec 20 1 1meg 1
* the integrated plot is current; the densities are the plot before it. They go to a binary raw
* file for measure/post_noise.py: ngspice's control language needs ~1 ms a command with tens of
* thousands of vectors in memory, too slow to sort them by device here (see the design failures).
setplot previous
set filetype=binary
write noise_dens.raw
destroy all
* ---- sensitivity of the count: the copy XSNS at the bench's temperature -5 and +5 C, BS = 0 and 1
let tlo = $tbench - 5
let thi = $tbench + 5
set tlov = $&tlo
set thiv = $&thi
set k = 0
foreach t $tlov $thiv
  set temp = $t
  alter vsbs dc = 0
  alter vsbsb dc = $vd
  op
  let i0 = i(esgp) - i(esgn)
  set i0v$k = $&i0
  alter vsbs dc = $vd
  alter vsbsb dc = 0
  op
  let i1 = i(esgp) - i(esgn)
  set i1v$k = $&i1
  let k = $k + 1
  set k = $&k
end
set temp = $tbench
let mulo = $i0v0/($i0v0 - $i1v0)
let muhi = $i0v1/($i0v1 - $i1v1)
let mu = (mulo + muhi)/2
let dmudt = (muhi - mulo)/10
let idac = (($i0v0 - $i1v0) + ($i0v1 - $i1v1))/2
let sens = abs(idac/2*dmudt)
let sensbs0 = abs(($i0v1 - $i0v0)/2/10)
let sna = sens*1e9
let sna0 = sensbs0*1e9
echo "mu = $&mu"
echo "sens_na_per_c = $&sna"
echo "sens_bs0_na_per_c = $&sna0"
echo "$&sens $opvd $opvc" > noise_facts.txt
.endc
.end
