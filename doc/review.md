# Review table

The design review of the architecture (findings R1 to R12), each with the test or run that answers
it in this project and its status today. Figures name the run that made them: "signoff run" is the
sign-off run whose table the README shows; "signoff sim" runs name their bench and corner.

| id | finding (short) | test or run that answers it | status today |
|---|---|---|---|
| R1 | slope d(mu)/dT changes 1.8x over temperature; Rn needs a ~30 % TC-free head share | `bridge_dc` bench: slope at -40, 25, 125 C and mu at both ends (stretch rows bridge_slope_*, bridge_mu_*); Rn of 120 W 1 L 2 segments, Rd and Rt halves of W 0.35 L 1.51 segments of the same head share; Rd = 19.5 R_arm | built and simulated (the sign-off run of 2026-12-20 whose table the README shows, bridge_dc at five corners): -d(mu)/dT at 125 C is 4361 to 4505 ppm/C (a 512-cycle step of at most 0.448 C), at -40 C 5581 to 5722, cold-to-hot ratio 1.28 at tt; mu at the mid code spans 0.942 to 0.103 at tt, but the resistor corners move it by +0.17 (ff) and -0.49 (ss), beyond the plan's 0.15 to 0.25: bridge_mu_cold and bridge_mu_hot are unmet and on signoff/pending for the corner closure; quantization_step itself is the model's (not built) |
| R2 | error budget too optimistic | inaccuracy row per corner with each source's share (model) | not built: the model is the third issue's; inaccuracy is on signoff/pending |
| R3 | full-rail fine ladder needs 140 to 300 Mohm | fine string across the centre 1/40 of VDD_BR of a ratiometric divider, Rt_f = 1.25 Rt_c (~1.4 Mohm); switches in series with Rt only | built in db_bridge; the sweep of all 4096 codes and the area (make layout) are not run yet |
| R4 | R-2R of res_generic_po breaks its carries | tapped strings of equal res_high_po units (coarse W 0.7 L 80, fine W 3 L 12, >= 35 um^2); trim_step = largest gap of all 4096 sorted codes | built; trim_step and trim_step_mismatch (model, 30 samples) not built, on signoff/pending |
| R5 | ota_loop had no DC point | `ota_loop`: 1 TH across each Cint, real db_bridge (through db_pdsw), db_comparator and db_bias, Norton-form Tian probe, PM at the highest 0 dB crossing, OP printed and checked (pm_deg = -999 if not); fault tests/faults/no_miller.patch must fail ota_phase_margin | built and met at all five corners (the same run: 81.9 to 86.0 deg, outputs within 0.5 mV, CM within 3 mV); the planted fault (no Miller compensation) was caught in the same run (faults: 1 of 1; PM -7 to -12 deg at four corners, a refused operating point at ss_cold) |
| R6 | input-pair nonlinearity | `integrator` bench prints swing_mv at the largest DAC ramp (own row integrator_swing <= 8 mV); Cint 3.9 pF, GBW >= 11 MHz | swing_mv 3.9 to 5.9 mV at five corners (met); the peak at each 5 ns ideal DAC edge is 13.7 to 19.6 mV in the integrator bench, open until the real RDAC edge is measured there; the model's own rows (agreement at -40 and 125 C) not built |
| R7 | model from one temperature, silent OP failures | extraction per corner on a temperature grid; fault of 5 nA into VGP above 100 C | not built (model); on signoff/pending |
| R8 | power-down budget broken by header and logic | header pfet_01v8_hvt W 40 L 1 with an inverter driver resting with its NMOS off; comparator latch of L 0.5 devices; `powerdown` bench prints each block's share | met at ff_hot: 2.2 nA in all (header and bridge 0.37, bias 0.28, integrator 1.29, comparator 0.25 nA) against 500 nA |
| R9 | first trim conversion can saturate; trim tool takes bad input | mid code at the centre of the corner spread; SAR of coarse bits; `make trim` input checks | not built (trim script, model); code 31/31 injects nothing today, the centring on the corner spread is the corner closure's |
| R10 | CI too slow on 2 cores | one 128-cycle row at tt (binding) and the extremes ss_cold, ff_hot (stretch); faults on short benches (ota_loop); `make test` prints each bench's wall time | typical_count_error 0.99 counts at tt (binding), 0.99 at ss_cold and 0.29 at ff_hot (stretch); the same run took 11 min 49 s on 8 cores and 64 CPU-minutes (one 128-cycle conversion 7 to 8 min of one core), so ~35 to 40 min on 2 cores by that count; not run on 2 cores |
| R11 | controller mode changes | `ctrl` bench (Icarus): counts against known streams for every OSR, OSR changed mid-run both ways, aborts during wake and conversion, restart at the handshake limit, reset mid-run (own row ctrl_failures = 0) | 32 cases, 0 failures (ctrl_failures met); a 100 ns EN pulse is printed as outside the handshake rule |
| R12 | Rd's distributed RC invisible | Rd as ten series pieces, each 48 res_high_po segments (with their kit capacitance) and a res_generic_po piece; the wakeup, active and typical decks run with it | built and simulated in every conversion deck; the layout's extracted Rd is the second issue's |
