# Notes: the chopped integrator and the controller's CHOP (design review F1)

Design failures and open items of this part, as symptom, cause and fix, for doc/failures.md.
Figures name the run that made them (`signoff sim signoff/dense-bridge.toml BENCH --corner C`,
2026-12-20, branch chop).

## db_ctrl

- **CHOP high for half a period after an abort (first sketch, not committed).** Cause: a toggle flop
  on CLK's falling edges alone clears half a period after the rising edge that lowers PD_N. Fix:
  CHOP is the toggle flop ANDed with the clock-gate enable; the two change on opposite edges, so the
  AND cannot glitch, and CHOP falls on the edge that lowers PD_N (the bench's case chop_abort runs
  the abort with CHOP at 0 and at 1).

## db_integrator

- **ota_loop's DC point railed at ss_cold with NMOS-only choppers.** Symptom: outputs 1163 mV apart
  in both chop states (pm_deg = -999; the first cut converged there). Cause: the input pins sit at
  VDD_BR/2 (0.79 V at 1.62 V), where a pfet_01v8 of L 0.5 carries 13 nA/um at VSG 0.8 V
  (tables/gmid.csv), so the first switches were nfet_01v8_lvt W 2 L 0.5 alone; above ~0.8 V they
  turn off and leave a pair's gate floating, and the DC solve found such a railed point. Fix:
  transmission gates (a pfet_01v8 W 1 L 0.5 beside each NMOS) at both choppers; the NMOS still
  carries the signal at mid-rail. Then CHOP = 0 converged (PM 80.1 deg) and CHOP = 1, solved after
  it in the same session, railed (1169 mV); a nodeset at VDD/2 on the pair's gates (g1, g2, behind
  the input chopper) made both converge (80.1 deg each).
- **Runs outside signoff mislead.** ngspice run by hand on signoff's run.sp converged at ss_cold
  where signoff's run did not; signoff runs ngspice with `ngbehavior=hsa`. A `.spiceinit` holding
  `set ngbehavior=hsa` beside a copied run.sp reproduces signoff's result (25 s an operating point
  of the noise deck instead of a 5-minute bench).
- **Miller nodes float in power-down behind the output chopper.** Cause: the pull-ups sat on d1/d2,
  and an NMOS switch passes only VDD - Vt to the second stage's gates. Fix: their own pull-ups on
  m1/m2.

## Benches

- **The residual with CHOP running read ~5 % of the unchopped offset (sigma 0.13 mV over 30 samples).**
  Cause: the offset servo was frozen at the CHOP = 0 operating point, so in the CHOP = 1 half periods
  the source and the input differed by 2 Vos, a current flowed into Cint in those halves only, the
  outputs ramped one way, and the input error that a ramp needs (ramp/(2 pi GBW), the R6 effect)
  added to one state's mean alone. Fix: for the transient the servo is proportional (input
  difference = -(V(OUTP) - V(OUTN)), loop time constant ~0.2 us), so no mean current flows into
  Cint: the switching term then reads 2.6 uV sigma (-4.6 to +6.5 uV) against a DC residual of
  30.5 uV sigma (chop_mismatch, tt, 30 samples).
- **The bridge copy makes a sample cost 90 s.** Symptom: chop_factor (db_bridge with its nodes held,
  in the same session as the offset) took 1 min 33 s at tt: ~30 s of expansion and 2.4 s an
  operating point for the bridge, against 26 ms an operating point and < 1 s of set-up for the
  integrator and bias alone. Fix: the 30-sample deck (chop_mismatch) carries no bridge and takes the
  bridge's d mu/d Vos and d mu/dT from benches/include/chop_k.sp, written from chop_factor at tt;
  the row chop_factor_const fails if the two differ by more than 1 % (another helper changes
  db_bridge in parallel: rerun chop_factor and rewrite chop_k.sp when it moves).
- **ngspice names plots by a counter over all analyses.** Symptom: the integrator bench's CM loop
  read `ac1.yoo` as missing once a second operating point ran before the AC runs (the AC plots
  became ac2, ac3). Fix: the second operating point (CHOP = 1) runs after the AC runs.
- **The noise deck's operating point at ss_cold (the first cut's open item, design review F4).** With
  the choppers in, gmin stepping from the start (noopiter) failed at ss_cold and the transient
  fallback left the outputs 13.4 mV apart, CM -25 mV (CHOP = 0; CHOP = 1 with the gates' nodeset:
  railed). The transient fallback cannot work in these decks: the 1 TH inductors hold their
  current at 0, so the bridge's imbalance cannot flow. Fix: nodesets on the pins and on g1, g2,
  and Newton's method before gmin stepping (no noopiter): both states converge at ss_cold (0.17 mV).
  A deck whose operating point is off now prints no noise figure at all (post_noise.py), so the row
  reads not measured instead of -1.
- **Strings in ngspice's `if`.** `if $cond eq ref` compares vectors: conditions are numbered.
