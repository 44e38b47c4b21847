dense-bridge: the trim range against the mismatch spread (design review F2; 30 samples at tt)
* The bridge alone as in bridge_dc, at 25 C and the corner's supply, one die a run: mu at codes
* 0/0 and 63/63 (the ends of the trim range) and at 0/31 and 63/31 (the coarse step), and the
* target's margin to each end in coarse steps, as bridge_dc prints them (margin_lo_steps,
* margin_hi_steps), with mu at the mid code (mu_mid_25). Six operating points, no search.
* Only the vectors read are kept (save): each operating point's plot otherwise holds the extracted
* bridge's ~11,000 node vectors, and setting a code (set_code's lets and alters) slows with every
* plot kept (doc/failures.md, Simulating the extracted bridge). The operating points are the same.
.include include/bridge_fixture.sp
* KLU: the same printed figures as Sparse 1.3 on the samples compared (2 and 6 of 30, the rows'
* worst; doc/failures.md, Simulating the extracted bridge; no .noise here)
.option klu
.control
set num_threads=1
save v(vdd) i(vxp) i(vxn)
.include include/bridge_tt_curve.sp
set temp = 25
op
let v = v(vdd)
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
  set sc_code = $cc
.include include/set_code.sp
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
