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
- **ota_loop's DC point at ss_cold, whatever the nodesets (three attempts, then a new set-up).** With
  the transmission gates and a nodeset on g1/g2, signoff's run railed CHOP = 0 (1169 mV) and left
  CHOP = 1 at -13.4 mV (transient fallback), while the same deck with the nodeset line one place
  higher converged in both states. Tried, each at ss_cold as signoff runs ngspice: no noopiter
  (railed, 1.0 and 1.18 V); nodesets on d1, d2, m1, m2 as well (railed); gminsteps = srcsteps = 40
  (railed); inductors of 10 mH so that the transient fallback could move their current (13 and
  34 mV off). Cause: with 1 TH across each Cint the OTA sits in unity feedback with its inputs' common
  mode tied to its outputs' (VDD/2) against the bridge's (VDD_BR/2, ~20 mV lower), gmin and source
  stepping fail, and the transient fallback cannot move the inductors' currents. Fix: a DC servo in
  place of the inductors (the outputs' difference, low-passed at 1e9 s, drives a floating current
  into INP and out of INN; open at AC), as the integrator bench's XA does with its source: converged
  at all five corners in both chop states, PM 74.9 (ff_hot) to 79.1 deg. This departs from the design
  review R5's wording (1 TH across each Cint) and keeps its purpose (a DC point that the bridge's
  imbalance cannot rail, open at AC); the noise deck keeps 1 TH (its inductors' admittance is
  negligible from 1 Hz, and it converged at all five corners with the nodesets below).
- **Runs outside signoff mislead.** ngspice run by hand on signoff's run.sp converged at ss_cold
  where signoff's run did not; signoff's start-up file holds `set num_threads=1`, `set
  ng_nomodcheck`, `set norefvalue`, `set numdgt=10` and `set ngbehavior=hsa`. The same lines in a
  `.spiceinit` beside a copied run.sp reproduce signoff's result (25 s an operating point instead
  of a 3- to 5-minute bench); `ngbehavior=hsa` alone did not.
- **Integrator bench: timestep too small at a CHOP edge.** A transient of the offset instance XK with
  CHOP running, inside the deck's 20 us transient, stopped at a CHOP edge at tt (1 ns edges, from a
  B source and from a plain pulse source) and at ff_hot (5 ns edges). Not solved: the transient
  check of the switching term moved to chop_mismatch (its own short deck, 1 ns edges, tighter
  tolerances), which ran 60 samples without a stop; the integrator bench keeps XK's two static
  operating points (vos0_mv, vos1_mv, resid_mv).
- **chop_mismatch printed no row figure after its transient.** Cause: the conversion constants were
  read as node voltages after the transient, so each became a 10,000-point vector and `echo`
  refused it ("too many args"). Fix: their first point.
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

## Figures (2026-12-20, branch chop; schematic)

- chop_mismatch, tt, 30 samples (`signoff sim signoff/dense-bridge.toml chop_mismatch --corner tt`,
  the rows with samples = 30): resid_trim_change_c 0.0018 to 0.0334 C (row <= 0.05, worst at
  1.62 V); vres 28.8 uV sigma; unchopped offset 2.41 mV sigma (3 sigma -6.8/+7.7 mV, -15.1/+17.0 C);
  untrimmed residual 3 sigma -0.21/+0.18 C (mean -0.015 C); switching term (transient mean against
  the DC mean, 25 C, 1.8 V) 2.6 uV sigma, -6.7 to +3.4 uV. Conversion used: 2.217 C/mV at 25 C
  (2.049 at -40 C, 2.640 at 125 C), chop_factor at tt.
- The switching term is measured at 25 C, 1.8 V only: its change with temperature and supply is not
  in the row (open).
- ota_loop, both chop states (`signoff sim ... ota_loop --corner C`): pm_deg 79.06 (ss_cold), 78.00
  (tt), 78.90 (ss_hot), 74.91 (ff_hot), 77.11 (ff_cold); each state's margin equal to 0.001 deg on the
  nominal die; OP within 0.11 mV.
- noise (five corners): noise_c_rms, the chopped estimate, 2.9 (ff_cold) to 7.2 mC (ss_hot), 4.2 at tt,
  4.1 at ss_cold (measured there for the first time); unchopped 22 to 43 mC.
- integrator (five corners): every own row met (swing 3.94 to 5.91 mV, current 8.09 to 17.04 uA,
  A0 >= 71.87 dB, GBW >= 11.0 MHz, CM PM >= 57.8 deg, PD <= 2.13 nA).
- Crossed corners (signoff/crossed.toml from the lead, not committed here; `signoff sim
  signoff/crossed.toml integrator --corner x_...`): every integrator row met; CM loop PM 54.7 deg at
  x_ss_rlow (lowest), headroom 154 mV at x_ss_rlow, current 16.07 uA at x_ff_hot_lv.
- At tt with CHOP in every deck: typical count 74 against 73.995 (0.005 counts), wake 11.20 us,
  active 29.2 uA, power-down 0.20 nA (2.56 nA at ff_hot), ctrl 34 cases 0 failures, ctrl_cosim
  count and CHOP exact.
- Not run: the sign-off's fault check (chop_stuck.patch was applied by hand to a copy: the
  controller bench then reports 31 failing cases of 34; no_miller.patch applies to the new
  db_integrator); the whole `signoff run`.
