* trim_search: the one-point trim search on the bridge's DC ratio, as a fragment of a .control
* block (include it inside .control, after `set num_threads=1`). It finds the 12-bit trim code
* (T11..T6 coarse, T5..T0 fine) whose density mu at the current temperature is nearest to
* $mu_target, in one ngspice session, by altering the trim sources only.
*
* What the including deck provides (bridge alone, as in benches/bridge_dc.sp):
*   voltage sources vt0 .. vt11 on the trim pins T0 .. T11, vbs and vbsb on BS and BSB,
*   vxp and vxn holding VGP and VGN at VDD_BR/2 (their currents are the bridge's);
*   variables: vdv (the logic high level, e.g. VDD), mu_target (from bridge_tt_curve.sp);
*   the temperature already set (set temp = 25).
* What it leaves (variables): ts_code (0..4095), ts_coarse, ts_fine, ts_mu (mu at that code),
*   ts_d (the RDAC's current step i0 - i1, code-independent), ts_ops (operating points used).
*   BS is left at 0 and the trim sources at ts_code.
*
* Method. With VGP and VGN held by ideal sources, the trim's, the arms' and the RDAC's currents
* into the nodes add independently, so i0 - i1 (BS = 0 against BS = 1) does not depend on the
* code: it is measured once, and each code then costs one operating point, mu = i0 / (i0 - i1).
* mu rises with the coarse code and with the fine code (both inject into VGP). A successive
* approximation of the coarse bits with the fine code at 31, then of the fine bits, gives the
* largest code below the target; the nearer of it and the next fine code is kept. If the fine
* code ends at 0 or 63 with the target still beyond it, the coarse code steps once that way and
* the fine search runs again (at most twice).

* the RDAC's step, at the code the deck left
alter vbs dc = 0
alter vbsb dc = $vdv
op
let ts_v = i(vxp) - i(vxn)
set ts_i0 = $&ts_v
alter vbs dc = $vdv
alter vbsb dc = 0
op
let ts_v = $ts_i0 - (i(vxp) - i(vxn))
set ts_d = $&ts_v
alter vbs dc = 0
alter vbsb dc = $vdv
set ts_ops = 2

set ts_c = 0
set ts_f = 31
set ts_pass = 0
set ts_done = 0
while $ts_done < 1
  * phase: coarse SAR on the first pass only, then the fine SAR
  if $ts_pass < 1
    set ts_j = 0
  else
    set ts_j = 6
    set ts_f = 0
  end
  while $ts_j < 12
    if $ts_j < 6
      let ts_v = $ts_c + 2^(5 - $ts_j)
      set ts_tc = $&ts_v
      set ts_tf = $ts_f
    else
      set ts_tc = $ts_c
      let ts_v = $ts_f + 2^(11 - $ts_j)
      set ts_tf = $&ts_v
    end
    * apply code 64 tc + tf
    let ts_v = 64 * $ts_tc + $ts_tf
    set ts_cc = $&ts_v
    set sc_code = $ts_cc
.include set_code.sp
    op
    let ts_v = (i(vxp) - i(vxn)) / $ts_d
    set ts_m = $&ts_v
    let ts_v = $ts_ops + 1
    set ts_ops = $&ts_v
    if $ts_m <= $mu_target
      set ts_c = $ts_tc
      set ts_f = $ts_tf
      set ts_mlo = $ts_m
    end
    let ts_v = $ts_j + 1
    set ts_j = $&ts_v
  end
  let ts_v = $ts_pass + 1
  set ts_pass = $&ts_v
  * after a fine search: the code found (ts_c, ts_f) is the largest fine code at or below the
  * target, or fine 0 with the target below it; check the ends
  if $ts_pass > 1
    set ts_done = 1
    * mu at the code found (fine 0 may not have been measured)
    let ts_v = 64 * $ts_c + $ts_f
    set ts_cc = $&ts_v
    set sc_code = $ts_cc
.include set_code.sp
    op
    let ts_v = (i(vxp) - i(vxn)) / $ts_d
    set ts_m = $&ts_v
    let ts_v = $ts_ops + 1
    set ts_ops = $&ts_v
    if $ts_pass < 4
      if $ts_f > 62
        if $ts_m < $mu_target
          if $ts_c < 63
            let ts_v = $ts_c + 1
            set ts_c = $&ts_v
            set ts_done = 0
          end
        end
      end
      if $ts_f < 1
        if $ts_m > $mu_target
          if $ts_c > 0
            let ts_v = $ts_c - 1
            set ts_c = $&ts_v
            set ts_done = 0
          end
        end
      end
    end
  end
end
* the nearer of fine f and f + 1
set ts_code_lo = $ts_cc
set ts_mu = $ts_m
if $ts_f < 63
  let ts_v = $ts_cc + 1
  set ts_cc = $&ts_v
  set sc_code = $ts_cc
.include set_code.sp
  op
  let ts_v = (i(vxp) - i(vxn)) / $ts_d
  set ts_m2 = $&ts_v
  let ts_v = $ts_ops + 1
  set ts_ops = $&ts_v
  if abs($ts_m2 - $mu_target) < abs($ts_m - $mu_target)
    set ts_mu = $ts_m2
    let ts_v = $ts_f + 1
    set ts_f = $&ts_v
  else
    set ts_cc = $ts_code_lo
  end
end
set ts_code = $ts_cc
set ts_coarse = $ts_c
set ts_fine = $ts_f
* leave the trim sources at the code chosen
set sc_code = $ts_code
.include set_code.sp
