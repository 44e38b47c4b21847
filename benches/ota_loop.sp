dense-bridge: integrator OTA differential loop gain (Tian), phase margin with its loads
* The integrator as it sits in the modulator (design review R5): db_integrator with RST = 0, a DC servo
* for the operating point (so the bridge imbalance and a static BS cannot rail the OTA; open at AC), the
* real bridge (db_pdsw feeding db_bridge, mid trim code, BS = 0 held) at the
* inputs, the real comparator (db_comparator, CLK low: its precharge state) at the outputs, and db_bias.
*
* Tian probe. Cint (OUTN to INP, OUTP to INN) lies inside the leaf, so the series probe at Cint's OTA-side
* plate is written as its Norton equivalent between the leaf's pins: a series source vt in series with Cint
* equals a current jwC vt across Cint, taken from a copy of Cint (same kit device and size) driven by vt.
* The copies take the leaf's Cint values (a mismatch sample draws each capacitor on its own); the deck
* checks that each copy equals the leaf's Cint, element by element, and fails the figure if not.
* Run 1 (voltage): vt = +1 in the OUTP branch, -1 in the OUTN branch. Run 2 (current): +1 A into OUTP,
* -1 A into OUTN. Differential returns Tv = -vod/(vod + 2), Ti = i_driver/i_cint; T = (Tv Ti - 1)/(Tv + Ti + 2)
* (Middlebrook's general feedback theorem). The driver side holds everything at the outputs but Cint.
* Checked once at tt against a series probe on a copy of the leaf with Cint drawn outside it (an earlier
* sizing): UGF 8.24 against 8.23 MHz, PM 58.64 against 58.66 deg.
* Figures: op_vdiff_mv, op_vcm_err_mv (the operating point: outputs within 5 mV differential and CM within
* 20 mV of VDD/2, else pm_deg = -999 so the row fails); ugf_mhz and pm_deg at the highest-frequency 0 dB
* crossing of T (the resistive source puts a zero at DC, so T can cross 0 dB more than once).
* Chopping (design review F1): the loop is measured in both static chop states, CHOP held at 0 and
* then at 1 (the choppers crossed), each from its own operating point. pm_deg is the lower of the two
* margins (pm0_deg, pm1_deg beside it, with ugf0_mhz, ugf1_mhz and each state's OP figures
* op0_vdiff_mv, op0_vcm_err_mv, op1_vdiff_mv, op1_vcm_err_mv); a state whose OP or crossing fails
* gives -999, and so does pm_deg.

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
* ---- the integrator with its DC servo, the comparator as its load
XDUT vdd 0 pd_n rst chop vbn vbp inp inn outp outn db_integrator
* DC servo (in place of the design review R5's 1 TH across each Cint; see below): the outputs'
* difference, low-passed with a time constant of 1e9 s (open at AC from far below 1 Hz), drives a
* floating current into INP and out of INN that supplies the bridge's differential imbalance, so
* the outputs stay together (~30 uV for 0.3 uA) while Cint carries no DC, the inputs' common mode
* stays the bridge's (VDD_BR/2) and the outputs' the CMFB's (VDD/2), as in the modulator.
Bsv sv 0 V = -1e4*(v(outp) - v(outn))
Rsv sv lsv 1e9
Csv lsv 0 1
Gsp 0 inp lsv 0 1u
Gsn inn 0 lsv 0 1u
Vclk clk 0 0
XCMP vdd 0 clk outp outn q qb db_comparator
* ---- Tian probe (Norton form): copies of Cint driven by vt; their currents across the leaf's Cint
Vtp ntp 0 DC 0 AC 0
XCCP ntp ncp sky130_fd_pr__cap_mim_m3_1 W=44 L=44
Vcp ncp 0 0
Vtn ntn 0 DC 0 AC 0 180
XCCN ntn ncn sky130_fd_pr__cap_mim_m3_1 W=44 L=44
Vcn ncn 0 0
Fp outp inn Vcp 1
Fn outn inp Vcn 1
* current injection
Iip 0 outp DC 0 AC 0
Iin 0 outn DC 0 AC 0 180

* The DC point. With 1 TH across each Cint (the OTA in unity feedback through the inductors, its
* inputs' common mode tied to its outputs', against the bridge and the CMFB) it was a stiff one, and
* once the choppers were in, ngspice's gmin and source stepping failed at ss_cold whatever the
* nodesets (on the pins, the pair's gates, the first stage) or noopiter, and its transient fallback,
* which cannot move the inductors' currents, left the outputs 13 mV to 1.17 V apart; each edit of the
* deck moved the result (see the design failures). The servo above converged at ss_cold in both
* chop states with and without nodesets. A wrong point still fails the OP check (pm_deg = -999).
* With the servo, noopiter (straight to gmin stepping, where direct Newton failed on the bridge with
* the mirror selection's narrow trees) gives the same figures at tt, ss_cold and ff_cold to the last
* digit, in ~0.6 of the time (doc/failures.md, Simulating the extracted bridge).
.option noopiter
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vdd) i(vcp) i(vcn)
* a mismatch sample gives each kit capacitor its own value: the copies take the leaf's Cint, element
* by element, before the checks below compare them
let cdp = @c.xdut.xci2.c1[capacitance]
let cdn = @c.xdut.xci1.c1[capacitance]
alter @c.xccp.c1[capacitance] = cdp
alter @c.xccn.c1[capacitance] = cdn
* ---- CHOP = 0
op
let vdiff = (v(outp) - v(outn))*1000
let vcmerr = ((v(outp) + v(outn))/2 - v(vdd)/2)*1000
echo "op0_vdiff_mv = $&vdiff"
echo "op0_vcm_err_mv = $&vcmerr"
let vdq = v(vdd)
set vdv = $&vdq
* the copies must equal the leaf's Cint
let cdp = @c.xdut.xci2.c1[capacitance]
let cdn = @c.xdut.xci1.c1[capacitance]
let ccp = @c.xccp.c1[capacitance]
let ccn = @c.xccn.c1[capacitance]
let cint_pf = cdp*1e12
echo "cint_pf = $&cint_pf"
* run 1: voltage injection
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
ac dec 40 1k 1g
let vod1 = v(outp) - v(outn)
let tv = -vod1/(vod1 + 2)
let yp = i(vcp)
let yn = -i(vcn)
* run 2: current injection
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 40 1k 1g
let ibp = ac1.yp*(v(outp) - v(inn))
let ibn = ac1.yn*(v(outn) - v(inp))
let ib = ibp - ibn
let ia = 2 - ib
let ti = ia/ib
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
let ok = 1
if abs(op1.vdiff) > 5
  let ok = 0
end
if abs(op1.vcmerr) > 20
  let ok = 0
end
if abs(op1.cdp/op1.ccp - 1) > 1e-9
  let ok = 0
end
if abs(op1.cdn/op1.ccn - 1) > 1e-9
  let ok = 0
end
if ix < 0
  let ok = 0
  let ugf = 0
  let pm = -999
else
  let m0 = db(mag[ix])
  let m1 = db(mag[ix+1])
  let w = m0/(m0 - m1)
  let lf = log10(fr[ix]) + w*(log10(fr[ix+1]) - log10(fr[ix]))
  let ugf = 10^lf/1e6
  let php = ph[ix] + w*(ph[ix+1] - ph[ix])
  let pm = 180 + php
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
end
let a_lf = db(mag[0])
echo "t0_lowf_db = $&a_lf"
if ok = 0
  let pm = -999
end
echo "ugf0_mhz = $&ugf"
echo "pm0_deg = $&pm"
set pm0v = $&pm
* ---- CHOP = 1: the choppers crossed; AC sources back to zero, then the same runs
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter vchop dc = $vdv
op
let vdiff = (v(outp) - v(outn))*1000
let vcmerr = ((v(outp) + v(outn))/2 - v(vdd)/2)*1000
echo "op1_vdiff_mv = $&vdiff"
echo "op1_vcm_err_mv = $&vcmerr"
* the copies must equal the leaf's Cint
let cdp = @c.xdut.xci2.c1[capacitance]
let cdn = @c.xdut.xci1.c1[capacitance]
let ccp = @c.xccp.c1[capacitance]
let ccn = @c.xccn.c1[capacitance]
let cint_pf = cdp*1e12
* run 1: voltage injection
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
ac dec 40 1k 1g
let vod1 = v(outp) - v(outn)
let tv = -vod1/(vod1 + 2)
let yp = i(vcp)
let yn = -i(vcn)
* run 2: current injection
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 40 1k 1g
let ibp = ac3.yp*(v(outp) - v(inn))
let ibn = ac3.yn*(v(outn) - v(inp))
let ib = ibp - ibn
let ia = 2 - ib
let ti = ia/ib
let tl = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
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
let ok = 1
if abs(op2.vdiff) > 5
  let ok = 0
end
if abs(op2.vcmerr) > 20
  let ok = 0
end
if abs(op2.cdp/op2.ccp - 1) > 1e-9
  let ok = 0
end
if abs(op2.cdn/op2.ccn - 1) > 1e-9
  let ok = 0
end
if ix < 0
  let ok = 0
  let ugf = 0
  let pm = -999
else
  let m0 = db(mag[ix])
  let m1 = db(mag[ix+1])
  let w = m0/(m0 - m1)
  let lf = log10(fr[ix]) + w*(log10(fr[ix+1]) - log10(fr[ix]))
  let ugf = 10^lf/1e6
  let php = ph[ix] + w*(ph[ix+1] - ph[ix])
  let pm = 180 + php
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
end
let a_lf = db(mag[0])
echo "t1_lowf_db = $&a_lf"
if ok = 0
  let pm = -999
end
echo "ugf1_mhz = $&ugf"
echo "pm1_deg = $&pm"
set pm1v = $&pm
* ---- the row: the lower of the two states' margins
let pm0 = $pm0v
let pm1 = $pm1v
let pmmin = pm0
if pm1 < pm0
  let pmmin = pm1
end
echo "pm_deg = $&pmmin"
.endc
.end
