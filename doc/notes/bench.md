# Bench notes (helper B, session 11): the integrator bench under mismatch, the power-down deck

Symptom, cause, fix, with the runs that showed each (all on this branch's tree, 2026-12-21, the
extracted bridge rebuilt by `make extract` from this tree).

## Integrator bench under mismatch

- **The transient stopped in 3 of 30 samples.** Symptom: `signoff sim signoff/mismatch.toml
  integrator --corner tt --samples 30` (run IM0) voided samples 8, 27 and 29: "timestep too small;
  time = 9.5e-06, timestep = 2.5e-21: trouble with node vck#branch", so mm_integrator_a0 had 27 of
  30 values though each log held its a0_db (signoff voids a run on any ngspice error). The deck
  itself then printed transient figures from the truncated window (i_pd_na = 0 over 16 to 9.5 us).
- **Cause, as far as it was traced.** On sample 27 by hand (its run.sp and signoff's start-up file):
  - XT alone (XA, XL, XK, XC and their servos removed) stops the same way, at RST's rise;
  - the stop is at the first step after a voltage source's breakpoint from ~9 us on, whatever the
    source and the edge: RST's rise at 9.0, 9.45, 9.5 or 9.55 us, a breakpoint on RST's PWL with no
    edge at 9.4 us, an unconnected PWL source's corner at 9.4 us, RST as a PULSE; a breakpoint at
    8.4 us runs, and the current sources' pulse breakpoints (Idp, Idn, every 0.5 us) always run;
  - with RST's rise taken off breakpoints the full deck stopped at PD_N's fall (12 us) in all
    three samples;
  - it needs `set ngbehavior=hs` (signoff's start-up file has hsa): without it sample 27 runs;
    more Newton iterations a step (itl4 = 100) and reltol = 1e-4 did not help; looser charge
    tolerance (chgtol = 1e-12), a 10 ns maximum step and Gear's method ran all three, xmu = 0.495
    one of three. Why a voltage source's breakpoint fails there was not found.
- **Fix.** RST's rise at 9.5 us and PD_N's fall at 12 us come from B sources (the same 10 ns
  ramps), so no voltage source has a breakpoint after 6.01 us; the deck prints no transient figure
  when the transient ends before 20 us (the operating-point and AC figures above it still print;
  checked by hand on sample 27's run.sp with the former PWL sources put back: a0_db, gbw_mhz and
  cm_pm_deg printed, then "the transient stopped at 9.5 us; no transient figure").
  Chosen over Gear, chgtol and the maximum step because every figure before 12 us stays bit for bit
  the same at tt (the others moved t_wake_us by 0.05 to 0.6 % and swing_peak_mv by up to 1.7 %);
  i_pd_na (16 to 20 us, after the new PD_N ramp) moved 0.57691 -> 0.579997 nA at tt.
- **Runs after the fix.** `signoff sim signoff/dense-bridge.toml integrator --corner
  tt,ss_cold,ff_hot,ss_hot,ff_cold` (run I1, against the former deck as run I0): every row figure
  the same to its six printed digits (swing 3.9375 to 5.9075 mV, current 8.0868 to 17.037 uA, A0
  71.874 to 74.834 dB, GBW 10.998 to 21.309 MHz, CM margin 57.764 to 64.271 deg) but i_pd_na:
  0.57691 -> 0.579997 (tt), 0.466997 -> 0.469811 (ss_cold), 2.12891 -> 2.12987 (ff_hot), 2.09203 ->
  2.0928 (ss_hot), 0.467667 -> 0.465774 nA (ff_cold); leak_na moved by under 3e-5 of itself. `signoff sim
  signoff/mismatch.toml integrator --corner tt --samples 30` (run IM2): all 30 samples ran;
  mm_integrator_a0 71.973 to 75.089 dB (worst sample 1), met; GBW 11.73 to 19.53 MHz, CM margin
  55.59 to 75.07 deg, current 9.92 to 14.26 uA, power-down 0.577 to 0.582 nA, t_wake 0.45 to 4.04 us,
  headroom 254.5 to 295.1 mV, offset (vos0_mv) -4.94 to +5.53 mV.
  `signoff sim signoff/crossed.toml integrator --corner x_ss_cold_hv,x_ff_hot_lv,x_ss_rlow,x_ff_rhigh`
  (run IX): all four ran; swing 4.25 to 5.43 mV, current 8.88 to 16.07 uA, A0 72.26 to 74.45 dB, GBW
  11.80 to 19.87 MHz, CM margin 54.69 to 66.96 deg, power-down 0.48 to 2.13 nA: met.
- **Open: the input swing under mismatch.** swing_mv reads 0.53 to 9.75 mV over the 30 samples, above
  8 mV in samples 1, 5, 8, 16, 22 and 24 (9.09, 9.10, 8.30, 8.32, 9.75, 8.00 mV). The bench's swing
  holds the sample's input offset as well as the ramp's error (sample 22: offset -4.94 mV; sample 1:
  0.81 mV, with the lowest GBW, 11.7 MHz). The row integrator_swing is judged at the corners only and
  signoff/mismatch.toml has no integrator swing row (mm_trimmed_swing is the conversion's); not
  changed here.
- **cm_pm_deg read -999 in every mismatch sample.** Cause: the copy of the CM sense branch draws its
  own mismatch, so its element-by-element equality with the leaf's failed. Fix: the check compares
  the drawn sizes (the resistors' W and L; the MIM's capacitance within 2 %, which the kit gives
  without sizes), then the copy takes the leaf's element values.

## Power-down deck

- **Fragile start.** Symptom (doc/failures.md, The power-down deck crawled or stopped): the deck
  aborted the wake-up at 8 us, before any decision, so the comparator's SR latch kept the DC point's
  metastable state (BS = BSB = 0.735 V at tt), and its figure depended on when PD_N fell. Fix: EN
  falls at 12.7 us, after the first decision; the controller's abort lowers PD_N at 15.5 us after
  three decisions (12.5, 13.5, 14.5 us). The figure is printed only when the third CMP_CLK rise came
  before PD_N's fall, PD_N fell before 25 us, and |BS - BSB| was above 0.8 VDD at PD_N's fall and
  at the window's end. The window is 35 to 40 us (19.5 us after PD_N's fall, as before), so the
  transient still ends at 40 us. Sparse solver kept.
- **Runs.** Former deck (run P0) against this one (run P1), `signoff sim signoff/crossed.toml
  powerdown --corner tt,ss_cold,ff_hot,x_ss_rlow,x_ff_rhigh` (the former deck under another bench
  name, the same configuration): i_pd_na 0.1844 -> 0.20726 nA (tt), 0.14779 -> 0.17023 (ss_cold),
  2.5587 -> 2.5764 (ff_hot, the row's corner; limit 500), 0.14334 -> 0.1646 (x_ss_rlow), 2.5669 ->
  2.5902 (x_ff_rhigh). Every run: third decision at 14.503 us, PD_N fell at 15.503 us, latch_v 0.9998
  to 1. The figures rise by 1 to 15 %. Both windows start 19.5 us after PD_N's fall, but
  the state before it differs (three decisions and integration here, the wake-up's reset before), and
  the sub-nA corners' tail still decays in the window (tt: 0.222 to 0.201 nA from 34-37 to 37-40 us);
  not traced further. Time at ff_hot, the two decks side by side: 3 min 24 s
  against 3 min 14 s (ngspice 137 s against 123 s). The same deck with EN falling at 8 us, before any
  decision, printed "no figure" (t_dec3 not found), run by hand on P1's tt run.sp.
