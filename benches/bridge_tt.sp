dense-bridge: tt's committed curve (generator deck for tables/bridge_tt.csv)
* Run at tt only by `python3 measure/bridge_tt.py` (tables/bridge_tt.toml): the bridge alone as in bridge_dc, trimmed
* at 25 C and 1.8 V to the design's target density mu_target (below) by
* benches/include/trim_search.sp, then mu at that code from -40 to 125 C in 5 C steps. Prints
* tt_code, tt_mu_25 and one line "curve T mu" a point; measure/bridge_tt.py writes the table and
* the include benches/include/bridge_tt_curve.sp that the bridge benches read.
* mu_target: the density every die is trimmed to at 25 C. The arms' balance puts the mid code
* 31/31 at the centre of the corners' spread of mu at 25 C (design review F2), and mu_target
* leaves mu after trim within 0.03 to 0.97 from -40 to 125 C with the same margin at both ends.
.include include/bridge_fixture.sp
.control
set num_threads=1
set mu_target = 0.568
set temp = 25
op
let v = v(vdd)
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
