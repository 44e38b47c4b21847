# db_integrator and db_ctrl: design notes of the chopper (design review F1)

Figures name the run that made them (`signoff sim signoff/dense-bridge.toml BENCH --corner C`,
2026-12-20, on the schematic, before the bridge's last values were merged). The failures met are in
doc/failures.md; the sign-off run's figures are in the README.

## Figures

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
- Crossed corners (signoff/crossed.toml; `signoff sim
  signoff/crossed.toml integrator --corner x_...`): every integrator row met; CM loop PM 54.7 deg at
  x_ss_rlow (lowest), headroom 154 mV at x_ss_rlow, current 16.07 uA at x_ff_hot_lv.
- At tt with CHOP in every deck: typical count 74 against 73.995 (0.005 counts), wake 11.20 us,
  active 29.2 uA, power-down 0.20 nA (2.56 nA at ff_hot), ctrl 34 cases 0 failures, ctrl_cosim
  count and CHOP exact.
- Not run: the sign-off's fault check (chop_stuck.patch was applied by hand to a copy: the
  controller bench then reports 31 failing cases of 34; no_miller.patch applies to the new
  db_integrator); the whole `signoff run`.
