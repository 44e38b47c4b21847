# The RDAC edge and the trimmed conversion (design review F5, F3): notes of this session

Figures name the run that made them. Diagnostic decks (not in CI): build/diag/mk.py writes the
trimmed conversion's deck (benches/include/conversion.sp) with the corner's header and cells of
a `signoff sim` run folder, stopped at 22 us (10 counted decisions from 12.5 us), and an
optional variant; build/diag/an.py splits |V(VGP) - V(VGN)| by the last event before each time
point (CMP_CLK rising, BS edge, CHOP edge / CMP_CLK falling, or none within 300 ns). All at tt,
trim code 31/31, 2026-12-21.

## Before (tree at 8acdd9b)

- `signoff sim signoff/dense-bridge.toml trimmed --corner tt` (build/base_tt, 25 min 5 s wall):
  code 17/63, count 72, ideal_count 71.328, count_error 0.672, swing_mv 24.41, ideal_settle_ppm 7.7.
- The swing, split (extracted bridge, 10 decisions): after a BS edge 24.4 mV; after CMP_CLK's
  rising edge (the comparator's kickback, before any BS edge) ~2 mV above the quiet level; after a
  CHOP edge ~1.5 mV; quiet (> 300 ns from any edge) 2.7 mV. The BS edge dominates.
- The BS edge itself: the latch's NOR pulls BSB down in ~4 ns, then BS up in ~15 ns (its W 1 L 0.5
  PMOS into the switches' ~0.25 pF); V(VGP) - V(VGN) goes +6 mV, then -24 mV ~10 ns later, and
  the nodes' common mode dips 70 mV.
- Its parts (same deck, variants of the bridge):
  - ideal switches (ngspice `sw`, 2 kohm, no charge) on the schematic bridge: 15.5 mV. The DAC
    current step against the integrator's loop (~10 ns) alone is twice the budget.
  - the schematic bridge with its transmission gates: 21.6 mV (extracted: 24.4 mV); the gates'
    charge and the latch's skew add ~6 to 9 mV.
  - an ideal RC on BS and BSB at the gates: tau 50 ns 13.3 mV, tau 200 ns 7.2 mV. Slower is better,
    but a plain slow edge breaks before it makes: a transmission gate at mid-rail is off while its
    gates are between ~0.4 and ~1.4 V, so DA or DB floats through the middle of the edge, stores
    Rd's current, and dumps it when the other switch closes (the 50 ns case peaked 150 ns late).
  - ideal make-before-break gate lines (each switch closes on a 1 ns edge and opens on a slow
    ramp): ramp 20 mV/ns 11.5 mV, 5 mV/ns 6.0 mV.

## Fix: make-before-break gate lines with slow opening ramps (spice/db_bridge.sp)

Four gate lines GN1 GN0 GP1 GP0 instead of BS/BSB at the switches' gates, each from an inverter
on VDD_BR with one strong and one weak long device (db_bridge_gdrv); GN1/GN0 carry an nfet W 10
L 10 capacitor each. Closing edges fast, opening ramps ~4 mV/ns at tt. The two transitions are
mirror images, so the current moves with the same delay each way. Layout: 10 MOS added to the
switch column (layout/db_bridge.tcl); layout/ground_static_coupling.py now finds the moving nets
through the gate lines (DA, DB and the lines stay coupled; the supplies are never moving).

- Same 22 us deck, extracted bridge: 6.9 mV at tt (peak ~100 ns after the BS edge).
- `signoff run signoff/db_bridge.toml`: SIGNOFF PASS (LVS and DRC clean), 2026-12-21.
- `signoff sim signoff/dense-bridge.toml trimmed --corner ff_cold` (build/r1_ff_cold, 23 min 41 s;
  bridge with the gate lines, comparator as before): code 7/30, count 122, ideal_count 119.65,
  count_error 2.349, swing_mv 9.63, cm_offset_mv -14.9, vin_mean_mv 0.041, ideal_count_cm 122.00,
  count_error_cm 0.005.
- `... --corner ss_hot` (build/r1_ss_hot, 19 min 42 s): code 54/49, count 7, ideal_count 8.875,
  count_error 1.875, swing_mv 7.50, cm_offset_mv +13.0, vin_mean_mv -0.038, ideal_count_cm 6.36,
  count_error_cm 0.64.

## The remaining swing at ff_cold: the comparator's kickback

The 22 us deck at ff_cold (code 7/30, mu 0.93, outputs ~0.5 V apart): after a BS edge 3.5 mV,
but each CMP_CLK rising edge lifts V(VGP) - V(VGN) by 4 to 5 mV at once (12.503 us: 3.9 to 7.8
mV; 13.503 us: -0.1 to 5.0 mV): the comparator's input pair kicks ~4.5 fC (comparator bench,
kick_fc at ff_hot) into the integrator's outputs, unbalanced where the outputs stand far apart, and
Cint carries the outputs' jump to the bridge nodes (their own capacitance to ground is small).

## The count error: the nodes' common mode (design review F3)

The count error is not the swing: vin_mean_mv is ~0.04 mV (~0.06 counts). The trim currents flow
into VGP alone, so they move both nodes together (the integrator holds only their difference) by
I_tr / G_cm: -14.9 mV at ff_cold (code 7: ~-0.6 uA), +13.0 mV at ss_hot (code 54). The trim paths'
conductance into VGP (Rt_c + R_tap, Rt_f + k u, Rt_fc: ~2 uS) then carries ~2 uS x dV less, in the
difference. The ideal ratio taken at the nodes' own common mode (two forcings 10 mV apart,
interpolated) agrees with the count within 0.005 counts at ff_cold and 0.64 at ss_hot. DC check
(build/cmchk, schematic bridge, fixture at 25 C, ff_cold, code 7/30): mu 0.5679 at VDD_BR/2, 128 mu
moves by +2.36 / -2.36 counts with the nodes 15 mV below / above.

Attempt (reverted): Rcm, five half pieces from the coarse string's middle tap C32 to VGN (~0.54
Mohm with the tap's resistance, the trim paths' conductance at VGN), so that a common-mode move
draws equal currents from both nodes. DC check, same conditions: the sensitivity fell to 0.95
counts per 15 mV, but mu at VDD_BR/2 moved from 0.5679 to 0.5433: C32 is not at VDD_BR/2 when a
far coarse tap is selected (its ~0.6 uA loads the string; ~30 mV at C32 for code 7). A clean
mid-supply reference costs standing current (two ~1.1 Mohm resistors: ~0.8 uA against the
bridge's 17.63 of 18 uA at tt). Left open: the remedy is the trim's topology (a common-mode-free
injection), the model (the ideal ratio at the nodes' own common mode, which the bench now
reports), or a trim made on the conversion at 25 C (the term is nearly the same at every
temperature, being a ratio of like resistors times a fixed trim current).

## Fix: an RC at the comparator's input pair (spice/db_comparator.sp)

res_high_po W 0.35 L 200 (~0.19 Mohm) from INP/INN to the pair's gates, nfet W 5 L 5 (~0.21 pF) from
each gate to VSS. The 22 us deck at ff_cold (code 7/30): a CMP_CLK rising edge now moves V(VGP) -
V(VGN) by < 0.4 mV (was 4 to 5 mV); the largest |V(VGP) - V(VGN)| in the window is the level left
by the reset at the first decision, 3.9 mV (was 8.2 mV); after a CHOP edge 0.8 mV (was 4.3 mV).
`signoff sim signoff/dense-bridge.toml comparator --corner tt,ss_cold,ff_hot -j 1`, before
(build/cmp_base) and after (build/cmp_rc), 2026-12-21:

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| t_res_1mv_ns | 4.88 -> 4.92 | 7.41 -> 7.77 | 3.90 -> 3.92 | <= 50 |
| delay_spread_ns | 0.224 -> 0.262 | 0.328 -> 0.697 | 0.206 -> 0.221 | <= 2 |
| i_avg_ua | 0.0918 -> 0.0918 | 0.0795 -> 0.0797 | 0.1475 -> 0.1476 | <= 1 |
| i_pd_na | 0.0257 -> 0.0257 | 0.0219 -> 0.0219 | 0.283 -> 0.283 | <= 50 |
| dec_ok | 1 -> 1 | 1 -> 1 | 1 -> 1 | >= 1 |
| kick_fc (reported) | 4.01 -> 3.70 | 3.45 -> 3.08 | 4.79 -> 4.48 | |
| t_res_1mv_cm05_ns (reported) | 13.9 -> 15.3 | 70.7 -> 76.8 | 6.56 -> 6.94 | |

The bench still loads Q and QB with 30 fF; in the macro they now drive the bridge's four gate-line
inverters (~0.12 pF each line with the weak devices' long gates), where they drove the switches'
gates (~0.25 pF) before.

## Final figures (tree 84774e7: gate lines in db_bridge, RC at the comparator's inputs)

- `signoff sim signoff/dense-bridge.toml trimmed --corner ff_cold` (build/r2_ff_cold, 23 min 33 s):
  code 7/30, count 122, ideal_count 119.65, count_error 2.349 (row: missed), swing_mv 9.52 (row:
  missed), cm_offset_mv -14.9, vin_mean_mv 0.044, ideal_count_cm 122.00, count_error_cm 0.005,
  ideal_settle_ppm 2.0.
- `... --corner ss_hot` (build/r2_ss_hot, 20 min 40 s): code 54/49, count 7, ideal_count 8.875,
  count_error 1.875 (met), swing_mv 7.81 (met), cm_offset_mv +13.0, vin_mean_mv -0.037,
  ideal_count_cm 6.36, count_error_cm 0.64, ideal_settle_ppm 85.7.
- The comparator's RC left ff_cold's swing where the gate lines had put it (9.63 -> 9.52 mV): its
  peak is not at a clock edge.

## ff_cold's remaining peak: the opening ramp, still too fast there

A 40 us deck at ff_cold (code 7/30, 28 decisions, build/diag/long_ffc): the peak, 9.50 mV, comes
68 ns after BS falls, as the opening switch's ramp moves the current (~40 ns from 0.3 to 9.5 mV and
back to the ramp's level of ~3.7 to 4 mV); 4 ns after the edge the closing edges give -6.7 mV. The
weak devices are ~2x stronger at ff -40 C than at tt. Attempt: twice the capacitance on each gate
line (nfet W 20 L 10 on GN1/GN0, pfet W 5 L 5 on GP1/GP0, ~2 mV/ns at tt); LVS and DRC clean
(`signoff run signoff/db_bridge.toml --only lvs,drc`), area 0.8793 mm2 (0.8703 with W 10 caps only,
0.870 before the gate lines).

## ota_loop with the comparator's input RC as the integrator's load

`signoff sim signoff/dense-bridge.toml ota_loop --corner tt,ss_cold,ff_hot -j 1` (build/ota_new,
5 min 30 s, tree 0a33f52): pm_deg 63.57 (tt), 66.20 (ss_cold), 61.41 (ff_hot): ota_phase_margin
(>= 55, both chop states) met. Before: 59.4 to 64.9 deg over five corners (doc/review.md, run A).

## Final figures (tree b829757: gate lines with twice the capacitance, RC at the comparator)

- `signoff sim signoff/dense-bridge.toml trimmed --corner ff_cold` (build/r3_ff_cold, 22 min 27 s):
  code 7/30, count 122, ideal_count 119.65, count_error 2.349 (row: missed), swing_mv 7.70 (row:
  met), cm_offset_mv -14.9, vin_mean_mv 0.042, ideal_count_cm 122.00, count_error_cm 0.005,
  ideal_settle_ppm 7.8.
- `... --corner ss_hot` (build/r3_ss_hot, 17 min 50 s): code 54/49, count 6, ideal_count 8.875,
  count_error 2.875 (row: missed), swing_mv 6.38 (row: met), cm_offset_mv +13.0, vin_mean_mv 0.003,
  ideal_count_cm 6.357, count_error_cm 0.357. The count moved from 7 (r2) to 6: both lie within a
  count of the ratio at the nodes' own common mode; against the ratio at VDD_BR/2 the common-mode
  term (~2.5 counts here) puts either outside 2.
- `signoff run signoff/db_bridge.toml`: SIGNOFF PASS (LVS, DRC, drawn_mu_25 0.743955 at tt,
  0.230678 at ss_cold, 0.914876 at ff_hot: the same as before the gate lines).
- `signoff sim signoff/dense-bridge.toml bridge_dc --corner tt` (build/bdc_tt, 7 min 53 s, tree
  38401f3): mu_25 0.74396, slope_25_ppm 5395.7, trim_code 1151 (17/63), trim_mu_m40 0.93332,
  trim_mu_125 0.066414, trim_err_m40_c 0, trim_err_125_c 0, margins 20.44 / 44.41 steps,
  i_bridge_ua 17.631: the same as doc/bridge.md's tt column (the gate lines carry no DC current).
- `signoff sim signoff/long.toml typical --corner tt` (make typical's run; build/typ_tt, 20 min 17 s,
  tree 38401f3): count 93, ideal_count 93.84, count_error 0.84 (typical_count_error met), swing_mv
  5.07 (typical_swing met; 17.9 mV by hand before), ideal_settle_ppm 50, and the new reported
  figures cm_offset_mv 0.59 (code 31/31 injects nothing), vin_mean_mv 0.002, ideal_count_cm 93.74.
  The deck prints the figures it printed before, with the four reported ones added; it now runs to
  165 us (the common-mode forcing), ~8 % longer.

## Open

- trimmed_count_error at ff_cold (2.35) and ss_hot (2.87): the nodes' common mode (above).
- Not run in this session: `make corners` (tt, ss_cold, ff_hot trimmed), `make rdac` (rdac_cap on
  the regenerated db_bridge_f7), the integrator bench (db_integrator untouched), noise and wake-up
  with the comparator's input RC (the noise bench loads the integrator with the comparator).
