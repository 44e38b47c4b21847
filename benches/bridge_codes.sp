dense-bridge: the trim is a resistor ratio at non-mid codes (design review F9)
* The bridge alone as in bridge_dc (VGP, VGN held at VDD_BR/2, mu = i0 / (i0 - i1)). Codes,
* coarse/fine: 31/31 (mid), 50/31, 12/31, 31/0, 31/63, 28/31, 34/31 (either side of the coarse
* tree's halves), and 0/31, 1/31, 31/31, 32/31, 62/31, 63/31 for the coarse steps. Each code's
* trim term is mu(code) - mu(31/31). Conditions: the reference at 25 C and 1.8 V, then the
* corner's supply at -40, 25 and 125 C.
* Figures:
*   term_drift_c: the largest change of the trim term of 50/31, 12/31, 31/0 or 31/63 from its
*     25 C, 1.8 V value, in C (divided by tt's slope -d(mu)/dT at that temperature, from tt's
*     committed curve);
*   drift_<code>_c: the same for each code over the three temperatures (28/31 and 34/31 are
*     printed, not in term_drift_c: see doc/bridge.md);
*   fine_range_steps: the least, over the four conditions, of the fine range mu(31/63) -
*     mu(31/0) in the largest coarse step (of 0/31 -> 1/31, 31/31 -> 32/31, 62/31 -> 63/31;
*     the loaded string's steps are largest at its ends).
* Operating points (doc/failures.md, Simulating the extracted bridge): 13 a condition; where the corner's supply is 1.8 V (tt)
* condition 2 is condition 0 (same temperature, supply and codes) and is not simulated again.
* Below 0 C direct Newton does not converge within 1,000 iterations here and ngspice goes on to
* gmin stepping, which starts afresh: there the first try is cut to ngspice's least (100). Since
* bridge_fixture's noopiter no first try is made at all; these limits stay.
.include include/bridge_fixture.sp
* KLU: the same printed figures as Sparse 1.3 at tt, ss_cold and ff_hot, the deck ~20 to 30 %
* faster on the extracted bridge's ~11,000 nodes (doc/failures.md, Simulating the extracted bridge; no .noise here)
.option klu
.control
set num_threads=1
.include include/bridge_tt_curve.sp
* the corner's supply: the source's own value (no operating point needed)
let v = @vdd[dc]
set vcorner = $&v
* codes (64 coarse + fine): 31/31 50/31 12/31 31/0 31/63 28/31 34/31 0/31 1/31 32/31 62/31 63/31
set codes = ( 2015 3231 799 1984 2047 1823 2207 31 95 2079 3999 4063 )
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
    echo "path_50_31_ppm_2 = $path50_0"
    echo "path_12_31_ppm_2 = $path12_0"
    set k = 1
    foreach cc $codes
      let v = $k + 1
      set ir = $&v
      set m = $mulist[$ir]
      echo "condition $ci code $k mu $m"
      set mulist = ( $mulist $m )
      let v = $k + 1
      set k = $&v
    end
  else
    let v = $vdv / 2
    set vh = $&v
    alter vdd dc = $vdv
    alter vxp dc = $vh
    alter vxn dc = $vh
    * the RDAC step at the mid code
    set cc = 2015
    set sc_code = $cc
.include include/set_code.sp
    alter vbs dc = 0
    alter vbsb dc = $vdv
    op
    let v = i(vxp) - i(vxn)
    set i0v = $&v
    alter vbs dc = $vdv
    alter vbsb dc = 0
    op
    let v = $i0v - (i(vxp) - i(vxn))
    set d = $&v
    alter vbs dc = 0
    alter vbsb dc = $vdv
    set k = 1
    foreach cc $codes
      if $k > 1
        set sc_code = $cc
.include include/set_code.sp
        op
        * the coarse selection's resistance against Rt_c's path, for 50/31 (C51) and 12/31 (C13)
        if $k = 2
          let r = 1e6 * (v(xb.c51) - v(xb.vtc)) / (v(xb.vtc) - v(vgp))
          echo "path_50_31_ppm_$ci = $&r"
          set path50_$ci = $&r
        end
        if $k = 3
          let r = 1e6 * (v(xb.c13) - v(xb.vtc)) / (v(xb.vtc) - v(vgp))
          echo "path_12_31_ppm_$ci = $&r"
          set path12_$ci = $&r
        end
        let v = (i(vxp) - i(vxn)) / $d
      else
        let v = $i0v / $d
      end
      set m = $&v
      echo "condition $ci code $k mu $m"
      set mulist = ( $mulist $m )
      let v = $k + 1
      set k = $&v
    end
  end
  let v = $ci + 1
  set ci = $&v
end
option itl1=1000

* tt's slope at -40, 25, 125 C from the committed curve (points every 5 C from -40)
let sl = vector(4)
let sl[1] = ($tt_mu[1] - $tt_mu[2]) / 5
let sl[2] = ($tt_mu[13] - $tt_mu[15]) / 10
let sl[3] = ($tt_mu[33] - $tt_mu[34]) / 5
* mulist[12 ci + k + 1]: condition ci (0..3), code k (1..12); list entries are read in place
* (ngspice's compose would take a negative entry for a subtraction)
let drift = 0 * vector(13)
let worst = 0
foreach k 2 3 4 5 6 7
  let v = $k + 1
  set ir = $&v
  foreach ci 1 2 3
    let v = 12 * $ci + $k + 1
    set ia = $&v
    let v = 12 * $ci + 2
    set ib = $&v
    let tref = ($mulist[$ir]) - ($mulist[2])
    let tnow = ($mulist[$ia]) - ($mulist[$ib])
    let e = abs(tnow - tref) / sl[$ci]
    if e > drift[$k]
      let drift[$k] = e
    end
  end
  if $k < 6
    if drift[$k] > worst
      let worst = drift[$k]
    end
  end
end
* fine range against the largest coarse step, each condition
let frmin = 1e9
let fr = vector(4)
foreach ci 0 1 2 3
  let o = 12 * $ci + 1
  set o = $&o
  let i1 = $o + 1
  let i4 = $o + 4
  let i5 = $o + 5
  let i8 = $o + 8
  let i9 = $o + 9
  let i10 = $o + 10
  let i11 = $o + 11
  let i12 = $o + 12
  set i1 = $&i1
  set i4 = $&i4
  set i5 = $&i5
  set i8 = $&i8
  set i9 = $&i9
  set i10 = $&i10
  set i11 = $&i11
  set i12 = $&i12
  let st = ($mulist[$i9]) - ($mulist[$i8])
  if ($mulist[$i10]) - ($mulist[$i1]) > st
    let st = ($mulist[$i10]) - ($mulist[$i1])
  end
  if ($mulist[$i12]) - ($mulist[$i11]) > st
    let st = ($mulist[$i12]) - ($mulist[$i11])
  end
  let fr[$ci] = (($mulist[$i5]) - ($mulist[$i4])) / st
  if fr[$ci] < frmin
    let frmin = fr[$ci]
  end
end
let d2 = drift[2]
let d3 = drift[3]
let d4 = drift[4]
let d5 = drift[5]
let d6 = drift[6]
let d7 = drift[7]
let f0 = fr[0]
let f1 = fr[1]
let f2 = fr[2]
let f3 = fr[3]
let mumid = $mulist[2]
let t2 = ($mulist[3]) - ($mulist[2])
let t3 = ($mulist[4]) - ($mulist[2])
echo "drift_50_31_c = $&d2"
echo "drift_12_31_c = $&d3"
echo "drift_31_0_c = $&d4"
echo "drift_31_63_c = $&d5"
echo "drift_28_31_c = $&d6"
echo "drift_34_31_c = $&d7"
echo "term_drift_c = $&worst"
echo "fine_range_ref = $&f0"
echo "fine_range_m40 = $&f1"
echo "fine_range_25 = $&f2"
echo "fine_range_125 = $&f3"
echo "fine_range_steps = $&frmin"
echo "mu_mid_ref = $&mumid"
echo "term_50_31_ref = $&t2"
echo "term_12_31_ref = $&t3"
.endc
.end
