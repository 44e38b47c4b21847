dense-bridge: bridge DC transfer (design review R1)
* The bridge alone, VGP and VGN held at VDD/2 by ideal sources (what the integrator does),
* VDD_BR = VDD, trim code 31/31 (no injection). For each temperature two operating points,
* BS = 0 and BS = 1, give the differential current into the nodes; charge balance gives the
* density mu = I0 / (I0 - I1). Printed: mu at -40, 25, 125 C (mu_m40, mu_25, mu_125), the
* slope d mu / dT at each from +-5 C (slope_m40_ppm, ...: 1e6 x per C), their ratio (cold
* over hot), and the supply current of the bridge block at the bench's own temperature.
VDD VDD_BR 0 {vdd}
VXP VGP 0 {vdd/2}
VXN VGN 0 {vdd/2}
VBS BS 0 0
VBSB BSB 0 {vdd}
* trim code 31 on both ladders: T5..T0 = 011111, T11..T6 = 011111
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
.control
set num_threads=1
op
let isup = -1e6 * i(vdd)
set i_bridge_ua = $&isup
let vdv = v(vdd_br)
set vd = $&vdv
* shell variables survive the new plot that each op makes; vectors do not
set k = 0
foreach t -45 -40 -35 20 25 30 120 125 130
  set temp = $t
  alter vbs dc = 0
  alter vbsb dc = $vd
  op
  let i0 = i(vxp) - i(vxn)
  set i0v = $&i0
  alter vbs dc = $vd
  alter vbsb dc = 0
  op
  let i1 = i(vxp) - i(vxn)
  let mu = $i0v / ($i0v - i1)
  set mu$k = $&mu
  let k = $k + 1
  set k = $&k
end
let mu_m40 = $mu1
let mu_25 = $mu4
let mu_125 = $mu7
let slope_m40_ppm = -1e6 * ($mu2 - $mu0) / 10
let slope_25_ppm = -1e6 * ($mu5 - $mu3) / 10
let slope_125_ppm = -1e6 * ($mu8 - $mu6) / 10
let slope_ratio = slope_m40_ppm / slope_125_ppm
let ibr = $i_bridge_ua
echo "mu_m40 = $&mu_m40"
echo "mu_25 = $&mu_25"
echo "mu_125 = $&mu_125"
echo "slope_m40_ppm = $&slope_m40_ppm"
echo "slope_25_ppm = $&slope_25_ppm"
echo "slope_125_ppm = $&slope_125_ppm"
echo "slope_ratio = $&slope_ratio"
echo "i_bridge_ua = $&ibr"
.endc
.end
