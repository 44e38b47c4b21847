dense-bridge: thermal noise of a 512-cycle conversion in C rms (a .noise estimate)
* The figure noise_c_rms is a .noise ESTIMATE: small-signal noise at one DC operating point with
* BS held at 0 (the bridge, RDAC and trim as they sit between two decisions). The modulator's
* quantisation, the comparator's noise and its decisions, and the switching of the RDAC are not
* in it; the bandwidth is that of an ideal 512-cycle count.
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
* ngspice's per-device thermal-noise densities (the vectors' names are read back from a listing
* of the density plot). If either share is not above 0, or the operating point is off (outputs
* more than 5 mV apart or their mean more than 20 mV from VDD/2, as in ota_loop), noise_c_rms
* is printed as -1, an impossible value.
* Figures: noise_c_rms (C), i_noise_pa_rms, sens_na_per_c, s_i_white_fa_rthz (S_I at 10 kHz),
* s_i_10hz_fa_rthz (flicker check), noise_white_c_rms (the white density alone over 1/(2T)),
* noise_generic_po_frac, noise_high_po_frac, n_generic_po, n_high_po (resistors found), mu,
* sens_bs0_na_per_c, op_vdiff_mv, op_vcm_err_mv, temp_c (the temperature read back by a probe).

Vdd vdd 0 {vdd}
Vpd pd_n 0 {vdd}
Vrst rst 0 0
* ---- bias
Xbias vdd 0 pd_n vbn vbp db_bias
* ---- the bridge, fed through the header; mid trim code (31/31), BS = 0
XPDSW vdd 0 pd_n vdd_br db_pdsw
Vbs bs 0 0
Vbsb bsb 0 {vdd}
Vhi hi 0 {vdd}
XBR vdd_br 0 bs bsb hi hi hi hi hi 0 hi hi hi hi hi 0 inp inn db_bridge
* ---- the integrator, 1 TH across each Cint (DC servo), the comparator as its load
XDUT vdd 0 pd_n rst vbn vbp inp inn outp outn db_integrator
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

* ---- noise: 20 points a decade, 1 Hz to 1 MHz; pts_per_summary = 1 keeps each device's densities
noise v(outp,outn) Iin dec 20 1 1meg 1
* the integrated plot is current; the densities are the plot before it
setplot previous
display > noise_vectors.txt
let tcv = 512e-6
let f = frequency
let n = length(f)
* trapezoid weights on the log grid
let q = f*0
let i = 1
while i lt n - 1
  let q[i] = (f[i+1] - f[i-1])/2
  let i = i + 1
end
let q[0] = (f[1] - f[0])/2
let q[n-1] = (f[n-1] - f[n-2])/2
* sinc1 weight: main lobe below 1/T, the sidelobes' mean envelope above
let x = pi*f*tcv
let wm = (sin(x)/x)^2
let we = 0.5/(x*x)
let w = wm*(f lt 1/tcv) + we*(f ge 1/tcv)
let wint = mean(w*q)*n
let si = inoise_spectrum^2
let sint = mean(si*w*q)*n
let irms = sqrt(sint/wint/(2*tcv))
* output density to input-referred power, weighted: per-device share of the conversion's noise
let g = q*w*(inoise_spectrum/onoise_spectrum)^2
let ptot = mean(g*onoise_spectrum^2)*n
* white and flicker checks: S_I at the grid points nearest 10 kHz and 10 Hz
let iw = 0
let il = 0
let i = 0
while i lt n
  if f[i] le 10.001e3
    let iw = i
  end
  if f[i] le 10.001
    let il = i
  end
  let i = i + 1
end
let siw = inoise_spectrum[iw]
let sil = inoise_spectrum[il]
let siw_fa = siw*1e15
let sil_fa = sil*1e15
let iwrms = siw*sqrt(1/(2*tcv))
set siwfa = $&siw_fa
set silfa = $&sil_fa
set irmsv = $&irms
set iwrmsv = $&iwrms
* per-device thermal-noise densities of the kit resistors (names r.<path>.<element>):
* res_generic_po's element is rsky130_fd_pr__res_generic_po; res_high_po's are rhead and rbody;
* the copy XSNS is left out (its nodes are held by ideal sources: it adds nothing)
let pgen = 0
let phigh = 0
let ngen = 0
let nhigh = 0
fopen fh noise_vectors.txt
set st = 0
while $st ge 0
  fread ln $fh st
  strstr p0 "$ln" "onoise_r."
  strstr p1 "$ln" "_thermal"
  if $p0 eq 4
    if $p1 gt 0
      let ln1 = $p1 + 4
      strslice nm "$ln" 4 $&ln1
      strstr pg "$nm" "rsky130_fd_pr__res_generic_po_thermal"
      strstr ph "$nm" ".rhead_thermal"
      strstr pb "$nm" ".rbody_thermal"
      strstr ps "$nm" "r.xsns."
      if $ps ge 0
        set pg = -1
        set ph = -1
        set pb = -1
      end
      if $pg gt 0
        let pgen = pgen + mean(g*{$nm}^2)*n
        let ngen = ngen + 1
      end
      if $ph gt 0
        let phigh = phigh + mean(g*{$nm}^2)*n
        let nhigh = nhigh + 1
      end
      if $pb gt 0
        let phigh = phigh + mean(g*{$nm}^2)*n
        let nhigh = nhigh + 1
      end
    end
  end
end
fclose $fh
let fgen = pgen/ptot
let fhigh = phigh/ptot
set fgenv = $&fgen
set fhighv = $&fhigh
set ngenv = $&ngen
set nhighv = $&nhigh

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
let irms = $irmsv
let iwrms = $iwrmsv
let nc = irms/sens
let ncw = iwrms/sens
let fgen = $fgenv
let fhigh = $fhighv
let ok = 1
if fgen le 0
  let ok = 0
end
if fhigh le 0
  let ok = 0
end
if abs($opvd) gt 5
  let ok = 0
end
if abs($opvc) gt 20
  let ok = 0
end
if ok = 0
  let nc = -1
end
let ipa = irms*1e12
let sna = sens*1e9
let sna0 = sensbs0*1e9
echo "mu = $&mu"
echo "sens_na_per_c = $&sna"
echo "sens_bs0_na_per_c = $&sna0"
echo "i_noise_pa_rms = $&ipa"
echo "s_i_white_fa_rthz = $siwfa"
echo "s_i_10hz_fa_rthz = $silfa"
echo "noise_white_c_rms = $&ncw"
echo "noise_generic_po_frac = $fgenv"
echo "noise_high_po_frac = $fhighv"
echo "n_generic_po = $ngenv"
echo "n_high_po = $nhighv"
echo "noise_c_rms = $&nc"
.endc
.end
