dense-bridge: tt's committed curve (generator deck for tables/bridge_tt.csv)
* Run at tt only by `python3 measure/bridge_tt.py` (tables/bridge_tt.toml): the bridge alone as in bridge_dc, trimmed
* at 25 C and 1.8 V to the design's target density mu_target (below) by
* benches/include/trim_search.sp, then mu at that code from -40 to 125 C in 5 C steps. Prints
* tt_code, tt_mu_25 and one line "curve T mu" a point; measure/bridge_tt.py writes the table and
* the include benches/include/bridge_tt_curve.sp that the bridge benches read.
* mu_target: the density every die is trimmed to at 25 C. The arms' balance puts the mid code
* 31/31 at the centre of the corners' spread of mu at 25 C (design review F2), and mu_target
* leaves mu after trim within 0.03 to 0.97 from -40 to 125 C with the same margin at both ends.
VDD VDD_BR 0 {vdd}
VXP VGP 0 {vdd/2}
VXN VGN 0 {vdd/2}
VBS BS 0 0
VBSB BSB 0 {vdd}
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
set mu_target = 0.568
set temp = 25
op
let v = v(vdd_br)
set vdv = $&v
.include include/trim_search.sp
echo "tt_code = $ts_code"
echo "tt_mu_25 = $ts_mu"
echo "mu_target = $mu_target"
let t = -40
set tv = -40
while $tv < 126
  set temp = $tv
  alter vbs dc = 0
  alter vbsb dc = $vdv
  op
  let v = i(vxp) - i(vxn)
  set i0v = $&v
  alter vbs dc = $vdv
  alter vbsb dc = 0
  op
  let v = $i0v / ($i0v - (i(vxp) - i(vxn)))
  set m = $&v
  echo "curve $tv $m"
  let v = $tv + 5
  set tv = $&v
end
.endc
.end
