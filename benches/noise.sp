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
* (design review R5's purpose: a DC point that the bridge's imbalance and a static BS cannot rail,
* open at AC): db_integrator with RST = 0; the outputs' difference, low-passed with a time constant
* of 1e11 s, drives a floating current into VGP and out of VGN that supplies the bridge's
* differential imbalance, so Cint carries no DC, the inputs' common mode is the bridge's (VDD_BR/2)
* and the outputs' the CMFB's (VDD/2), as in the modulator. Its admittance across the nodes,
* 1.6e-14 S at 1 Hz (falling as 1/f), is 0.07 % of Cint's there; the 1 TH across each Cint that
* this deck used before gave 0.7 % at 1 Hz but tied the inputs' common mode to the outputs' (20 mV
* above the bridge's), and at ss_cold on the extracted bridge its operating point railed (see the
* design failures). The real bridge (db_pdsw feeding db_bridge, mid trim code, BS = 0 held) at the
* inputs, the real comparator (db_comparator, CLK low) as the output load, and db_bias.
*
* Method. One .noise analysis (sparse solver: KLU refuses .noise), output v(outp, outn), input a
* floating current source Iin pushing into VGP and out of VGN, so ngspice refers the noise to a
* current (A/sqrt(Hz)). The count of a 512-cycle conversion is the integral of the input current
* over T = 512 us: a sinc1 filter, |H(f)|^2 = (sin(pi f T)/(pi f T))^2, noise bandwidth 1/(2T).
*   i_rms^2 = [integral S_I(f) W(f) df / integral W(f) df] / (2T), from 1 Hz to 1 MHz, where W is
*   the sinc1 main lobe below 1/T and its sidelobes' mean envelope 1/(2 (pi f T)^2) above it (the
*   log grid cannot follow the sidelobes). Dividing by the grid integral of W makes a white density
*   give exactly S/(2T). The 1 Hz lower limit bounds the flicker part: it is stated, not derived.
*   10 points a decade: on the first run's density plot at tt (20 a decade) every other point gave
*   the same chopped figure to 0.01 % and the unchopped one to 0.2 % (see doc/failures.md, Simulating the extracted bridge).
* The sensitivity is that of the count, taken on the same bridge after the noise analysis: switches
* (1 mohm on, 1e15 ohm off: open during the noise analysis) hold VGP and VGN at VDD_BR/2 and the
* integrator's outputs at VDD/2, as the conversion decks' ideal ratio does, and give I0 and I1, the
* differential current into VGP/VGN with BS = 0 and BS = 1, at the bench's temperature +- 5 C;
* mu = I0/(I0 - I1) as in the bridge_dc bench. A floating current i into VGP and out of VGN moves
* mu by 2 i/(I0 - I1), so
*   sens = (I0 - I1)/2 * |d mu/dT|   and   noise_c_rms = i_rms / sens.
* (sens_bs0_na_per_c, the plain d[(Ip - In)/2]/dT with BS = 0, is printed beside it: it also holds
* the RDAC current's own drift.) The four points are one DC sweep. Before, they came from a second
* db_bridge held by ideal sources, by four operating points: ngspice's expansion of a second
* extracted bridge and its operating points made ~80 % of the deck's time (see doc/failures.md, Simulating the extracted bridge).
* Check (the kit notes: every poly resistor must make thermal noise): the shares of the
* conversion's noise power from res_generic_po and from res_high_po devices, summed from
* ngspice's per-device thermal-noise densities by the post-processing. The operating point judged
* is the noise analysis's own (ngspice solves it afresh): read back after the analysis from three
* reverse-biased probe diodes at OUTP, OUTN and VDD (their junction voltages, held from the
* operating point; no capacitance, a leakage of ~1e-25 A). If either share is not above 0, or that
* point is off (outputs more than 5 mV apart or their mean more than 20 mV from VDD/2, as in
* ota_loop), no noise figure is printed at all (design review F4: the row then reads not
* measured); a sensitivity sweep that did not hold the nodes together (within 10 uV) is an error.
* The deck computes the operating point and the sensitivity and writes the densities;
* measure/post_noise.py (run after it by signoff) integrates them and prints the noise figures.
* Figures: noise_c_rms (C, the chopped estimate), noise_unchopped_c_rms, i_noise_pa_rms (chopped),
* i_noise_unchopped_pa_rms, n_chopped_devices (10 expected), sens_na_per_c, s_i_white_fa_rthz
* (S_I at 10 kHz), s_i_10hz_fa_rthz (flicker check), noise_white_c_rms (the white density alone
* over 1/(2T)), noise_generic_po_frac, noise_high_po_frac, n_generic_po, n_high_po (resistors found), mu,
* sens_bs0_na_per_c, op_vdiff_mv, op_vcm_err_mv, temp_c (the temperature read back by a probe),
* sweep_vin_mv (the largest difference of the held nodes over the sensitivity sweep).

Vdd vdd 0 {vdd}
Vpd pd_n 0 {vdd}
Vrst rst 0 0
Vchop chop 0 0
* ---- bias
Xbias vdd 0 pd_n vbn vbp db_bias
* ---- the bridge, fed through the header; mid trim code (31/31), BS = 0
XPDSW vdd 0 pd_n vdd_br db_pdsw
Vbs bs 0 0
Ebsb bsb vdd bs 0 -1
Vhi hi 0 {vdd}
XBR vdd_br 0 bs bsb hi hi hi hi hi 0 hi hi hi hi hi 0 inp inn db_bridge
* ---- the integrator with its DC servo (ideal, noiseless sources; Rsv makes no noise), the
* comparator as its load
XDUT vdd 0 pd_n rst chop vbn vbp inp inn outp outn db_integrator
Bsv sv 0 V = -1e4*(v(outp) - v(outn))*(1 - v(ctl))
Rsv sv lsv 1e9 noisy=0
Csv lsv 0 100
Gsp 0 inp lsv 0 1u
Gsn inn 0 lsv 0 1u
Vclk clk 0 0
XCMP vdd 0 clk outp outn q qb db_comparator
* ---- noise input: a floating current into VGP (inp), out of VGN (inn)
Iin inn inp DC 0 AC 1
* ---- forcing for the sensitivity, open (1e15 ohm) in the noise analysis: CTL = 1 holds the
* bridge's nodes at VDD_BR/2 and the integrator's outputs at VDD/2 (so that the OTA cannot rail and
* the servo, gated by CTL, carries nothing); the sources Vfxp and Vfxn then carry the bridge's
* currents
Vctl ctl 0 0
Bfx fx 0 V = v(vdd_br)/2
Vfxp fx fxp 0
Vfxn fx fxn 0
Bfo fo 0 V = v(vdd)/2
Sfp fxp inp ctl 0 swf
Sfn fxn inn ctl 0 swf
Sfop fo outp ctl 0 swf
Sfon fo outn ctl 0 swf
.model swf sw vt=0.5 vh=0.1 ron=1m roff=1e15
* ---- probes of the operating point: the outputs' and VDD's voltages (reverse-biased diodes,
* vd = -V), the temperature (a resistor's own temperature, which ngspice sets to the circuit's;
* noiseless)
Dop 0 outp dprobe
Don 0 outn dprobe
Ddd 0 vdd dprobe
.model dprobe d is=1e-30 cjo=0
Rtp tprobe 0 1 noisy=0

* the DC point: nodesets at VDD/2 on the OTA's pins and on the input pair's gates behind the input
* chopper (g1, g2), and gmin stepping from the start (noopiter): with the servo, Newton's method alone
* never converged (100 iterations, 4 to 16 s an operating point), and with or without it the
* operating points and figures were the same at tt and ss_cold (by hand; doc/failures.md, Simulating the extracted bridge). With
* the inductors the first cut needed Newton first at ss_cold.
.option sparse noopiter
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(xdut.g1)={vdd/2} v(xdut.g2)={vdd/2}
.control
set num_threads=1
* ---- noise: 10 points a decade, 1 Hz to 1 MHz; pts_per_summary = 1 keeps each device's densities.
* ngspice solves the operating point first; it is judged below, after the analysis.
noise v(outp,outn) Iin dec 10 1 1meg 1
let vop = -@dop[vd]
let von = -@don[vd]
let vdv = -@ddd[vd]
let vdiff = (vop - von)*1000
let vcmerr = ((vop + von)/2 - vdv/2)*1000
let tb = @rtp[temp]
set tbench = $&tb
set vd = $&vdv
set opvd = $&vdiff
set opvc = $&vcmerr
echo "op_vdiff_mv = $&vdiff"
echo "op_vcm_err_mv = $&vcmerr"
echo "temp_c = $&tb"
* a wrong operating point (ngspice's transient fallback) ends the deck here: the post-processing
* prints no noise figure from these facts, and the densities are not written
if abs(vdiff) > 5
  echo "0 $opvd $opvc" > noise_facts.txt
  echo "noise: the operating point is off (outputs $opvd mV apart); no noise figure"
  quit 0
end
if abs(vcmerr) > 20
  echo "0 $opvd $opvc" > noise_facts.txt
  echo "noise: the operating point is off (output common mode $opvc mV from VDD/2); no noise figure"
  quit 0
end
* the integrated plot is current; the densities are the plot before it. They go to a binary raw
* file for measure/post_noise.py: ngspice's control language needs ~1 ms a command with tens of
* thousands of vectors in memory, too slow to sort them by device here (see the design failures).
setplot previous
set filetype=binary
write noise_dens.raw
destroy all
* ---- sensitivity of the count: the bridge forced (CTL = 1), at the bench's temperature -5 and +5 C
* and BS = 0 and 1, one DC sweep (BS inner, temperature outer), each point solved from the one before
let tlo = $tbench - 5
let thi = $tbench + 5
set tlov = $&tlo
set thiv = $&thi
alter vctl dc = 1
dc vbs 0 $vd $vd temp $tlov $thiv 10
let npts = length(v(outp))
if npts <> 4
  echo "0 $opvd $opvc" > noise_facts.txt
  echo "noise: the sensitivity sweep gave $&npts points, not 4; no noise figure"
  quit 0
end
let swd = abs(v(inp) - v(inn))*1000
let swmax = vecmax(swd)
echo "sweep_vin_mv = $&swmax"
if swmax > 0.01
  echo "0 $opvd $opvc" > noise_facts.txt
  echo "noise: the sensitivity sweep did not hold the bridge's nodes ($&swmax mV apart); no noise figure"
  quit 0
end
let isn = i(vfxp) - i(vfxn)
let i0lo = isn[0]
let i1lo = isn[1]
let i0hi = isn[2]
let i1hi = isn[3]
let mulo = i0lo/(i0lo - i1lo)
let muhi = i0hi/(i0hi - i1hi)
let mu = (mulo + muhi)/2
let dmudt = (muhi - mulo)/10
let idac = ((i0lo - i1lo) + (i0hi - i1hi))/2
let sens = abs(idac/2*dmudt)
let sensbs0 = abs((i0hi - i0lo)/2/10)
let sna = sens*1e9
let sna0 = sensbs0*1e9
echo "mu = $&mu"
echo "sens_na_per_c = $&sna"
echo "sens_bs0_na_per_c = $&sna0"
echo "$&sens $opvd $opvc" > noise_facts.txt
.endc
.end
