* trim_search: the one-point trim search on the bridge's DC ratio, as a fragment of a .control
* block (include it inside .control, after `set num_threads=1`). It finds the 12-bit trim code
* (T11..T6 coarse, T5..T0 fine) whose density mu at the current temperature is nearest to
* $mu_target, in one ngspice session, by altering the trim sources only.
*
* What the including deck provides (bridge alone, as in benches/bridge_dc.sp):
*   voltage sources vt0 .. vt11 on the trim pins T0 .. T11 left at the mid code 31/31, vbs and
*   vbsb setting BS and BSB, vxp and vxn holding VGP and VGN at VDD_BR/2 (their currents are the
*   bridge's); variables: vdv (the logic high level, e.g. VDD), mu_target (from
*   bridge_tt_curve.sp); the temperature already set (set temp = 25).
*   Optional: ts_ip and ts_in, the vectors of the two nodes' currents when other sources than vxp
*   and vxn carry them (the trimmed bench's whole-macro session, benches/include/trim_at_25.sp:
*   "i(vfxp)" and "i(vfxn)"); when the deck has already simulated them at this temperature and
*   supply: ts_i0 and ts_d (the differential current i(vxp) - i(vxn) at the mid code with BS = 0,
*   and the RDAC's step i0 - i1), ts_m0 and ts_m63 (mu at the codes 0/31 and 63/31).
* What it leaves (variables): ts_code (0..4095), ts_coarse, ts_fine, ts_mu (mu at that code),
*   ts_d (the RDAC's current step i0 - i1, code-independent), ts_ops (operating points used here),
*   ts_m0 and ts_m63 (mu at 0/31 and 63/31: the search measures the one on the target's side;
*   the other stays unset when the deck did not give it).
*   BS is left at 0 and the trim sources at ts_code.
*
* What it finds (the successive approximation of the first cut, whose result this search gives
* op for op: doc/failures.md, Simulating the extracted bridge). With VGP and VGN held by ideal sources, the trim's, the arms'
* and the RDAC's currents into the nodes add independently, so i0 - i1 (BS = 0 against BS = 1)
* does not depend on the code, and each code costs one operating point, mu = i0 / (i0 - i1). mu
* rises with the coarse code and with the fine code (the trim's differential current into VGP rises
* with either). Then:
*   c = the largest coarse code with mu(c/31) <= target (0 if none);
*   f = the largest fine code with mu(c/f) <= target (0 if none); if f = 63 and mu(c/63) is still
*       below the target, c steps up once and f is found again; if f = 0 and mu(c/0) is above
*       it, c steps down (at most two such steps);
*   the code kept is c/f or c/(f + 1), whichever mu is nearer the target (c/f on a tie).
* How. Each of the two boundaries (c, then f) is searched on 0..63 between a code known to be
* at or below the target and one known to be above it, by interpolation (mu is nearly linear in
* each code): the next code is the one below the interpolated crossing, kept strictly inside the
* bracket, so that when the interpolation points at the bracket's lower end its neighbour is
* measured; it stops when the two bracketing codes are adjacent. A bracket whose end is not
* known yet is closed first: the coarse search measures the end of the range on the target's
* side (0/31 or 63/31); the fine search steps from c/31 by the local coarse step x 1.36 / 63 (the
* fine range is ~1.36 coarse steps, benches/bridge_codes.sp), a first guess only. The result
* rests on the bracket (two adjacent codes, both simulated), not on the guesses; every mu is
* kept, and no code is simulated twice. Against the first cut's successive approximation (22 to
* 29 operating points) it takes ~6 to 9.

* the RDAC's step and mu at the mid code (BS = 0, then BS = 1), unless given
* the nodes' current vectors (vxp and vxn unless the deck names others)
if $?ts_ip = 0
  set ts_ip = "i(vxp)"
end
if $?ts_in = 0
  set ts_in = "i(vxn)"
end
set ts_ops = 0
if $?ts_d
  let ts_v = $ts_i0 / $ts_d
  set ts_mid = $&ts_v
else
  alter vbs dc = 0
  alter vbsb dc = $vdv
  op
  let ts_v = $ts_ip - $ts_in
  set ts_i0 = $&ts_v
  alter vbs dc = $vdv
  alter vbsb dc = 0
  op
  let ts_v = $ts_i0 - ($ts_ip - $ts_in)
  set ts_d = $&ts_v
  let ts_v = $ts_i0 / $ts_d
  set ts_mid = $&ts_v
  alter vbs dc = 0
  alter vbsb dc = $vdv
  set ts_ops = 2
end

* the search's state lives in a plot of its own (each op makes a new current plot)
setplot new
set ts_store = $curplot
let tgt = $mu_target
* mu at coarse codes (fine 31), and at fine codes of the current coarse code; -999 = not known
let tc = vector(64) * 0 - 999
let tf = vector(64) * 0 - 999
let tc[31] = $ts_mid
if $?ts_m0
  let tc[0] = $ts_m0
end
if $?ts_m63
  let tc[63] = $ts_m63
end
* ph: 1 coarse, 2 fine, 3 the nearer of f and f + 1, 4 done; start: set the bracket from what is known
let ph = 1
let start = 1
let c = 0
let f = 0
let fpass = 0
let nops = $ts_ops
while ph < 4
  let need = 0
  if start > 0
    * (re)start a boundary search: bracket lo (at or below) .. hi (above) from the known codes
    let start = 0
    let lo = -1
    let hi = 64
    let mlo = 0
    let mhi = 0
    let k = 0
    while k < 64
      if ph = 1
        let mk = tc[k]
      else
        let mk = tf[k]
      end
      if mk > -900
        if mk <= tgt
          if k > lo
            let lo = k
            let mlo = mk
          end
        else
          if k < hi
            let hi = k
            let mhi = mk
          end
        end
      end
      let k = k + 1
    end
    if ph = 2
      * the fine step's first guess: the local coarse step x 1.36 / 63 (else the mean one)
      let sf = 0
      if c < 63
        if tc[c + 1] > -900
          let sf = (tc[c + 1] - tc[c]) * 1.36 / 63
        end
      end
      if sf <= 0
        if c > 0
          if tc[c - 1] > -900
            let sf = (tc[c] - tc[c - 1]) * 1.36 / 63
          end
        end
      end
      if sf <= 0
        if tc[63] > -900
          let sf = (tc[63] - tc[31]) / 32 * 1.36 / 63
        else
          let sf = (tc[31] - tc[0]) / 31 * 1.36 / 63
        end
      end
    end
  end
  if ph < 3
    if hi - lo <= 1
      * boundary found: lo is the largest code at or below the target (-1: none)
      if ph = 1
        let c = lo
        if c < 0
          let c = 0
        end
        * the fine search at coarse c: c/31 is tc[c]
        let tf = vector(64) * 0 - 999
        let tf[31] = tc[c]
        let ph = 2
        let start = 1
      else
        let fpass = fpass + 1
        let f = lo
        if f < 0
          let f = 0
        end
        let mf = tf[f]
        let ph = 3
        * the first cut's end steps (at most two)
        if fpass < 3
          if f > 62
            if mf < tgt
              if c < 63
                let c = c + 1
                let tf = vector(64) * 0 - 999
                let tf[31] = tc[c]
                let ph = 2
                let start = 1
              end
            end
          end
          if f < 1
            if mf > tgt
              if c > 0
                let c = c - 1
                let tf = vector(64) * 0 - 999
                let tf[31] = tc[c]
                let ph = 2
                let start = 1
              end
            end
          end
        end
      end
    else
      * the next code to measure
      let need = 1
      if ph = 1
        * coarse: close the bracket with the range's end first
        if lo < 0
          let g = 0
        else
          if hi > 63
            let g = 63
          else
            let g = lo + floor((tgt - mlo) / (mhi - mlo) * (hi - lo))
          end
        end
      else
        if lo < 0
          if hi > 63
            let g = 31
          else
            let g = hi + floor((tgt - mhi) / sf)
          end
        else
          if hi > 63
            let g = lo + floor((tgt - mlo) / sf)
          else
            let g = lo + floor((tgt - mlo) / (mhi - mlo) * (hi - lo))
          end
        end
      end
      if g < lo + 1
        let g = lo + 1
      end
      if g > hi - 1
        let g = hi - 1
      end
    end
  else
    * ph 3: the nearer of f and f + 1
    let ph = 4
    let mu = mf
    if f < 63
      let g = f + 1
      if tf[g] > -900
        if abs(tf[g] - tgt) < abs(mf - tgt)
          let f = g
          let mu = tf[g]
        end
      else
        let need = 1
        let ph = 3.5
      end
    end
  end
  if need > 0
    * one operating point at the code (coarse phase: g/31; fine: c/g)
    if ph = 1
      let code = 64 * g + 31
    else
      let code = 64 * c + g
    end
    let mknown = -999
    if ph = 1
      let mknown = tc[g]
    else
      let mknown = tf[g]
    end
    if mknown > -900
      set ts_m = $&mknown
    else
      set sc_code = $&code
.include set_code.sp
      op
      let ts_v = ($ts_ip - $ts_in) / $ts_d
      set ts_m = $&ts_v
      setplot $ts_store
      let nops = nops + 1
    end
    let m = $ts_m
    if ph = 1
      let tc[g] = m
    else
      let tf[g] = m
    end
    if ph = 3.5
      let ph = 4
      if abs(m - tgt) < abs(mf - tgt)
        let f = g
        let mu = m
      end
    else
      * update the bracket
      if m <= tgt
        let lo = g
        let mlo = m
      else
        let hi = g
        let mhi = m
      end
    end
  end
end
let code = 64 * c + f
set ts_code = $&code
set ts_coarse = $&c
set ts_fine = $&f
set ts_mu = $&mu
set ts_ops = $&nops
if tc[0] > -900
  let ts_v = tc[0]
  set ts_m0 = $&ts_v
end
if tc[63] > -900
  let ts_v = tc[63]
  set ts_m63 = $&ts_v
end
* leave the trim sources at the code chosen
set sc_code = $ts_code
.include set_code.sp
