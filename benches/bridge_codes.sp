dense-bridge: the trim is a resistor ratio at every code (design review F9, G2)
* The bridge alone as in bridge_dc (VGP, VGN held at VDD_BR/2, VDD_BR through the header db_pdsw,
* mu = i0 / (i0 - i1)). Codes, coarse/fine (23): 31/31 (mid), every fourth coarse code 0/31, 4/31,
* .., 60/31 and 63/31 (28/31 and 32/31 among them, either side of the middle), 34/31, 31/0,
* 31/63, and 1/31, 62/31 for the coarse steps at the ends. Each code's trim term is
* mu(code) - mu(31/31). Conditions: the reference at 25 C and 1.8 V, then the corner's supply at
* -40, 25 and 125 C.
* Figures:
*   drift_<coarse>_<fine>_c: the largest change of that code's trim term over the three
*     conditions from its 25 C, 1.8 V value, in C (divided by tt's slope -d(mu)/dT at that
*     temperature, from tt's committed curve), for every code but 31/31, 1/31 and 62/31;
*   term_drift_c: the largest of them, and term_drift_worst_code (coarse x 64 + fine) its code;
*   fine_range_steps: the least, over the four conditions, of the fine range mu(31/63) -
*     mu(31/0) in the largest coarse step (of 0/31 -> 1/31, 31/31 -> 32/31, 62/31 -> 63/31;
*     the rheostats' steps are largest at the range's ends);
*   mu_mid_ref, and term_0_31_ref, term_63_31_ref: the ends' terms at the reference.
* Operating points: 24 a condition (the mid code's twice, BS = 1 for the RDAC's step), as one DC
* sweep of the index source VIDX (0 .. 23, below), which sets the code and BS through B sources;
* where the corner's supply is 1.8 V (tt) condition 2 is condition 0 (same temperature, supply and
* codes) and is not simulated again. In the sweep each point after the first starts its Newton
* iteration from the point before, where a separate op started afresh (with noopiter, gmin
* stepping from the junctions' initial state); the network has one operating point a code, and the
* printed lines are those of the separate operating points, line for line, at tt, ss_cold and
* ff_hot (2026-12-21, fourth session: 149, 117 and 197 s of CPU against 611, 682 and 770 s before
* on the same machine). The first point's op keeps the limits of before: below 0 C direct Newton
* does not converge within 1,000 iterations here and ngspice goes on to gmin stepping; there itl1
* is cut to ngspice's least (100). Only the vectors read are kept (save): each point's plot would
* otherwise hold the extracted bridge's ~11,000 node vectors (doc/failures.md, Simulating the
* extracted bridge).
.include include/bridge_swept.sp
* the sweep's index i: 0 = the mid code with BS = 0; 1 = the mid code with BS = 1 (the RDAC's
* step); 2 .. 23 = the codes 2 .. 23 of the .control part's list (which checks this table against
* it), BS = 0
VIDX IDX 0 0
BCODE CODE 0 V = pwl(V(IDX), 0,2015, 1,2015, 2,31, 3,287, 4,543, 5,799, 6,1055, 7,1311, 8,1567, 9,1823, 10,2079, 11,2335, 12,2591, 13,2847, 14,3103, 15,3359, 16,3615, 17,3871, 18,4063, 19,2207, 20,1984, 21,2047, 22,95, 23,3999)
BBSX BSX 0 V = V(IDX) > 0.5 && V(IDX) < 1.5 ? 1 : 0
* KLU: the same printed figures as Sparse 1.3 at tt, ss_cold and ff_hot, the deck ~20 to 30 %
* faster on the extracted bridge's ~11,000 nodes (doc/failures.md, Simulating the extracted bridge; no .noise here)
.option klu
.control
set num_threads=1
save i(vxp) i(vxn) v(code)
.include include/bridge_tt_curve.sp
* the corner's supply: the source's own value (no operating point needed)
let v = @vdd[dc]
set vcorner = $&v
* codes (coarse x 64 + fine): 31/31, 0/31 4/31 .. 60/31, 63/31, 34/31, 31/0, 31/63, 1/31, 62/31
set codes = ( 2015 31 287 543 799 1055 1311 1567 1823 2079 2335 2591 2847 3103 3359 3615 3871 4063 2207 1984 2047 95 3999 )
set ncodes = 23
* every mu, in order (condition, then code), after a dummy first element
set mulist = ( 0 )
* conditions: 0 = 25 C 1.8 V (reference), 1 = -40 C, 2 = 25 C, 3 = 125 C at the corner's supply
set ci = 0
foreach cond 25 -40 25 125
  set temp = $cond
  if $ci < 1
    set vdv = 1.8
  else
    set vdv = $vcorner
  end
  if $cond < 0
    option itl1=100
  else
    option itl1=1000
  end
  set again = 0
  if $ci = 2
    if $vcorner = 1.8
      set again = 1
    end
  end
  if $again > 0
    * condition 2 = condition 0: its figures again, from what condition 0 simulated
    set k = 1
    foreach cc $codes
      let v = $k + 1
      set ir = $&v
      set m = $mulist[$ir]
      echo "condition $ci code $cc mu $m"
      set mulist = ( $mulist $m )
      let v = $k + 1
      set k = $&v
    end
  else
    alter vdd dc = $vdv
    * the 24 operating points of this condition: index 0 = the mid code with BS = 0 (i0), 1 = BS = 1
    dc vidx 0 23 1
    let ix = i(vxp) - i(vxn)
    let cv = v(code)
    * the netlist's code table against the list (index k holds the list's code k, k >= 2; 0 and 1
    * the mid code's)
    set k = 0
    foreach cc 2015 $codes
      if abs(cv[$k] - $cc) > 0.01
        echo "bridge_codes: the sweep's code at index $k is not the list's $cc"
        quit 1
      end
      let v = $k + 1
      set k = $&v
    end
    let v = ix[0]
    set i0v = $&v
    let v = $i0v - ix[1]
    set d = $&v
    set k = 1
    foreach cc $codes
      if $k > 1
        let v = ix[$k] / $d
      else
        let v = $i0v / $d
      end
      set m = $&v
      echo "condition $ci code $cc mu $m"
      set mulist = ( $mulist $m )
      let v = $k + 1
      set k = $&v
    end
  end
  let v = $ci + 1
  set ci = $&v
end
option itl1=1000
* the post-processing below works on variables only: a plot of ~10,000 node vectors made each
* let and compose slow (~3 minutes on the schematic at tt)
destroy all

* tt's slope at -40, 25, 125 C from the committed curve (points every 5 C from -40)
let sl = vector(4)
let sl[1] = ($tt_mu[1] - $tt_mu[2]) / 5
let sl[2] = ($tt_mu[13] - $tt_mu[15]) / 10
let sl[3] = ($tt_mu[33] - $tt_mu[34]) / 5
* mulist[23 ci + k + 1]: condition ci (0..3), code k (1..23); list entries are read in place
* (ngspice's compose would take a negative entry for a subtraction). Codes 22 and 23 (1/31 and
* 62/31) serve the steps only.
let worst = 0
let wcode = 0
set k = 2
while $k < 22
  let v = $k + 1
  set ir = $&v
  let dk = 0
  foreach ci 1 2 3
    let v = 23 * $ci + $k + 1
    set ia = $&v
    let v = 23 * $ci + 2
    set ib = $&v
    let tref = ($mulist[$ir]) - ($mulist[2])
    let tnow = ($mulist[$ia]) - ($mulist[$ib])
    let e = abs(tnow - tref) / sl[$ci]
    if e > dk
      let dk = e
    end
  end
  set cc = $codes[$k]
  let cf = floor($cc / 64)
  let ff = $cc - 64 * cf
  set cfs = $&cf
  set ffs = $&ff
  echo "drift_{$cfs}_{$ffs}_c = $&dk"
  if dk > worst
    let worst = dk
    let wcode = $cc
  end
  let v = $k + 1
  set k = $&v
end
* fine range against the largest coarse step, each condition
let frmin = 1e9
let fr = vector(4)
foreach ci 0 1 2 3
  let o = 23 * $ci + 1
  set o = $&o
  * positions (1-based in codes): 1 = 31/31, 2 = 0/31, 10 = 32/31, 18 = 63/31, 20 = 31/0,
  * 21 = 31/63, 22 = 1/31, 23 = 62/31
  let i1 = $o + 1
  let i2 = $o + 2
  let i10 = $o + 10
  let i18 = $o + 18
  let i20 = $o + 20
  let i21 = $o + 21
  let i22 = $o + 22
  let i23 = $o + 23
  set i1 = $&i1
  set i2 = $&i2
  set i10 = $&i10
  set i18 = $&i18
  set i20 = $&i20
  set i21 = $&i21
  set i22 = $&i22
  set i23 = $&i23
  let st = ($mulist[$i22]) - ($mulist[$i2])
  if ($mulist[$i10]) - ($mulist[$i1]) > st
    let st = ($mulist[$i10]) - ($mulist[$i1])
  end
  if ($mulist[$i18]) - ($mulist[$i23]) > st
    let st = ($mulist[$i18]) - ($mulist[$i23])
  end
  let fr[$ci] = (($mulist[$i21]) - ($mulist[$i20])) / st
  if fr[$ci] < frmin
    let frmin = fr[$ci]
  end
end
let f0 = fr[0]
let f1 = fr[1]
let f2 = fr[2]
let f3 = fr[3]
let mumid = $mulist[2]
let t0 = ($mulist[3]) - ($mulist[2])
let t63 = ($mulist[19]) - ($mulist[2])
echo "term_drift_c = $&worst"
echo "term_drift_worst_code = $&wcode"
echo "fine_range_ref = $&f0"
echo "fine_range_m40 = $&f1"
echo "fine_range_25 = $&f2"
echo "fine_range_125 = $&f3"
echo "fine_range_steps = $&frmin"
echo "mu_mid_ref = $&mumid"
echo "term_0_31_ref = $&t0"
echo "term_63_31_ref = $&t63"
.endc
.end
