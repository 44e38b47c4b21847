dense-bridge: the trim range against the mismatch spread (design review F2; 30 samples at tt)
* The bridge alone as in bridge_dc, at 25 C and the corner's supply, one die a run: mu at codes
* 0/0 and 63/63 (the ends of the trim range) and at 0/31 and 63/31 (the coarse step), and the
* target's margin to each end in coarse steps, as bridge_dc prints them (margin_lo_steps,
* margin_hi_steps), with mu at the mid code (mu_mid_25). Six operating points, no search.
VDD VDD_BR 0 {vdd}
VXP VGP 0 {vdd/2}
VXN VGN 0 {vdd/2}
VBS BS 0 0
VBSB BSB 0 {vdd}
* trim code 31/31: T5..T0 = 011111, T11..T6 = 011111
VT0 T0 0 {vdd}
VT1 T1 0 {vdd}
VT2 T2 0 {vdd}
VT3 T3 0 {vdd}
VT4 T4 0 {vdd}
VT5 T5 0 0
VT6 T6 0 {vdd}
VT7 T7 0 {vdd}
VT8 T8 0 {vdd}
VT9 T9 0 {vdd}
VT10 T10 0 {vdd}
VT11 T11 0 0
XB VDD_BR 0 BS BSB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 VGP VGN db_bridge
* each trim code changes the trees' states; direct Newton then needs up to a few hundred
* iterations, which is faster than ngspice's gmin stepping
.option itl1=1000
.control
set num_threads=1
.include include/bridge_tt_curve.sp
set temp = 25
op
let v = v(vdd_br)
set vdv = $&v
* the RDAC step at the mid code
let v = i(vxp) - i(vxn)
set i0v = $&v
alter vbs dc = $vdv
alter vbsb dc = 0
op
let v = $i0v - (i(vxp) - i(vxn))
set d = $&v
alter vbs dc = 0
alter vbsb dc = $vdv
let v = $i0v / $d
set mumid = $&v
set k = 0
foreach cc 0 4095 31 4063
  set b = 0
  while $b < 12
    let v = $vdv * (floor($cc / 2^$b) - 2 * floor($cc / 2^($b + 1)))
    set lv = $&v
    alter vt$b dc = $lv
    let v = $b + 1
    set b = $&v
  end
  op
  let v = (i(vxp) - i(vxn)) / $d
  set end$k = $&v
  let v = $k + 1
  set k = $&v
end
let step = ($end3 - $end2) / 63
let margin_lo_steps = ($mu_target - $end0) / step
let margin_hi_steps = ($end1 - $mu_target) / step
echo "mu_mid_25 = $mumid"
echo "mu_end_lo = $end0"
echo "mu_end_hi = $end1"
echo "margin_lo_steps = $&margin_lo_steps"
echo "margin_hi_steps = $&margin_hi_steps"
.endc
.end
