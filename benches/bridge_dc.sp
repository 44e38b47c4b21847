dense-bridge: bridge DC transfer and the one-point trim on it (design review R1, F2, F8)
* The bridge alone, VGP and VGN held at VDD_BR/2 by ideal sources (what the integrator does),
* VDD_BR from VDD (the corner's supply) through the header (bridge_fixture). mu = i0 / (i0 - i1) by charge balance, i0 and i1 the
* differential currents into the nodes with BS = 0 and BS = 1.
* 1. Mid code 31/31 at -45 .. 130 C: mu_m40, mu_25, mu_125 and the slopes -d(mu)/dT at -40, 25,
*    125 C from +-5 C (slope_*_ppm, 1e6 x per C), slope_ratio (cold over hot).
* 2. The trim at 25 C (benches/include/trim_search.sp) to the target mu_target of tt's committed
*    curve (benches/include/bridge_tt_curve.sp, generated with tables/bridge_tt.csv): trim_code
*    (0..4095, coarse x 64 + fine), trim_coarse, trim_fine, trim_mu_25.
*    Range: mu at codes 0/0 and 63/63 at 25 C; the target's margin to each end in coarse steps
*    (margin_lo_steps, margin_hi_steps; a coarse step = (mu(63/31) - mu(0/31)) / 63).
* 3. The trimmed bridge at -40 and 125 C: trim_mu_m40, trim_mu_125, converted to temperature
*    through tt's curve (linear between its 5 C points): trim_err_m40_c, trim_err_125_c (C, the
*    converted temperature less the true one).
* Also i_bridge_ua, the block's supply current at 25 C, mid code, and search_ops, the operating
* points that the trim search simulated itself.
* Operating points (doc/failures.md, Simulating the extracted bridge): ~30, each figure from the same operating points and
* the same arithmetic as the first cut's deck. With VGP and VGN held by ideal sources the RDAC's step i0 - i1
* does not depend on the trim code: part 1's at 25 C serves the search and the ends, and the
* search is given what part 1 and the range's ends have simulated. Below 0 C direct Newton does
* not converge within 1,000 iterations here and ngspice goes on to gmin stepping, which starts
* afresh: there the first try is cut to ngspice's least (100 iterations). Since bridge_fixture's
* noopiter no first try is made at all; these limits stay, the figures unchanged.
* Only the vectors read are kept (save): each operating point's plot otherwise holds the extracted
* bridge's ~11,000 node vectors, and setting a trim code (set_code's lets and alters) slows with
* every plot kept (doc/failures.md, Simulating the extracted bridge). The operating points are the
* same.
.include include/bridge_fixture.sp
* KLU: the same printed figures as Sparse 1.3 at tt, ss_cold and ff_hot, the deck ~20 to 30 %
* faster on the extracted bridge's ~11,000 nodes (doc/failures.md, Simulating the extracted bridge; no .noise here)
.option klu
.control
set num_threads=1
save i(vdd) v(vdd) i(vxp) i(vxn)
.include include/bridge_tt_curve.sp
* 25 C, mid code, BS = 0 then 1: the supply current, the logic level, i0 and the RDAC step
set temp = 25
op
let v = -1e6 * i(vdd)
set i_bridge_ua = $&v
let v = v(vdd)
set vdv = $&v
let v = i(vxp) - i(vxn)
set i0_25 = $&v
alter vbs dc = $vdv
alter vbsb dc = 0
op
let v = $i0_25 - (i(vxp) - i(vxn))
set d_25 = $&v
let v = $i0_25 / ($i0_25 - (i(vxp) - i(vxn)))
set mu_25v = $&v
alter vbs dc = 0
alter vbsb dc = $vdv

* 1. mid code over temperature
set k = 0
foreach t -45 -40 -35 20 25 30 120 125 130
  if $t = 25
    set mu$k = $mu_25v
  else
    set temp = $t
    if $t < 0
      option itl1=100
    else
      option itl1=1000
    end
    alter vbs dc = 0
    alter vbsb dc = $vdv
    op
    let v = i(vxp) - i(vxn)
    set i0v = $&v
    alter vbs dc = $vdv
    alter vbsb dc = 0
    op
    let v = $i0v / ($i0v - (i(vxp) - i(vxn)))
    set mu$k = $&v
  end
  let v = $k + 1
  set k = $&v
end
alter vbs dc = 0
alter vbsb dc = $vdv
option itl1=1000

* 2. range and trim at 25 C: the coarse step's codes 0/31 and 63/31, the search (given them and
* the 25 C points), then the ends 0/0 and 63/63; the RDAC step is part 1's at 25 C
set temp = 25
set k = 2
foreach cc 31 4063
  set sc_code = $cc
.include include/set_code.sp
  op
  let v = (i(vxp) - i(vxn)) / $d_25
  set end$k = $&v
  let v = $k + 1
  set k = $&v
end
set ts_i0 = $i0_25
set ts_d = $d_25
set ts_m0 = $end2
set ts_m63 = $end3
.include include/trim_search.sp
set trim_code = $ts_code
set trim_coarse = $ts_coarse
set trim_fine = $ts_fine
set trim_mu_25 = $ts_mu
set k = 0
foreach cc 0 4095
  set sc_code = $cc
.include include/set_code.sp
  op
  let v = (i(vxp) - i(vxn)) / $d_25
  set end$k = $&v
  let v = $k + 1
  set k = $&v
end

* 3. the trimmed bridge at -40 and 125 C
set sc_code = $trim_code
.include include/set_code.sp
set k = 0
foreach t -40 125
  set temp = $t
  if $t < 0
    option itl1=100
  else
    option itl1=1000
  end
  alter vbs dc = 0
  alter vbsb dc = $vdv
  op
  let v = i(vxp) - i(vxn)
  set i0v = $&v
  alter vbs dc = $vdv
  alter vbsb dc = 0
  op
  let v = $i0v / ($i0v - (i(vxp) - i(vxn)))
  set tmu$k = $&v
  let v = $k + 1
  set k = $&v
end
option itl1=1000

* figures
let mu_m40 = $mu1
let mu_25 = $mu4
let mu_125 = $mu7
let slope_m40_ppm = -1e6 * ($mu2 - $mu0) / 10
let slope_25_ppm = -1e6 * ($mu5 - $mu3) / 10
let slope_125_ppm = -1e6 * ($mu8 - $mu6) / 10
let slope_ratio = slope_m40_ppm / slope_125_ppm
let step = ($end3 - $end2) / 63
let margin_lo_steps = ($mu_target - $end0) / step
let margin_hi_steps = ($end1 - $mu_target) / step
let mu_end_lo = $end0
let mu_end_hi = $end1
let coarse_step_c = step / (1e-6 * slope_25_ppm)
let trim_mu_m40 = $tmu0
let trim_mu_125 = $tmu1
* tt's curve: the temperature of a density, linear between neighbouring points (mu falls with
* T); beyond the curve's ends, the end segment extended
set k = 0
foreach mm $tmu0 $tmu1
  set j = 1
  set go = 1
  while $go > 0
    let v = $j + 1
    set j1 = $&v
    if $j1 >= $tt_n
      set go = 0
    else
      if $tt_mu[$j1] > $mm
        set j = $j1
      else
        set go = 0
      end
    end
  end
  let v = $j + 1
  set j1 = $&v
  let test = $tt_t[$j] + ($tt_t[$j1] - $tt_t[$j]) * ($mm - $tt_mu[$j]) / ($tt_mu[$j1] - $tt_mu[$j])
  set test$k = $&test
  let v = $k + 1
  set k = $&v
end
let trim_err_m40_c = $test0 - (-40)
let trim_err_125_c = $test1 - 125
let ibr = $i_bridge_ua
echo "mu_m40 = $&mu_m40"
echo "mu_25 = $&mu_25"
echo "mu_125 = $&mu_125"
echo "slope_m40_ppm = $&slope_m40_ppm"
echo "slope_25_ppm = $&slope_25_ppm"
echo "slope_125_ppm = $&slope_125_ppm"
echo "slope_ratio = $&slope_ratio"
echo "i_bridge_ua = $&ibr"
echo "mu_target = $mu_target"
echo "trim_code = $trim_code"
echo "trim_coarse = $trim_coarse"
echo "trim_fine = $trim_fine"
echo "trim_mu_25 = $trim_mu_25"
echo "mu_end_lo = $&mu_end_lo"
echo "mu_end_hi = $&mu_end_hi"
echo "coarse_step_c = $&coarse_step_c"
echo "margin_lo_steps = $&margin_lo_steps"
echo "margin_hi_steps = $&margin_hi_steps"
echo "trim_mu_m40 = $&trim_mu_m40"
echo "trim_mu_125 = $&trim_mu_125"
echo "trim_err_m40_c = $&trim_err_m40_c"
echo "trim_err_125_c = $&trim_err_125_c"
echo "search_ops = $ts_ops"
.endc
.end
