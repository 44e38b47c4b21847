# Review table

Every finding of the reviews, each with the test or run that answers it in this project and its
status today: the design review of the architecture (R1 to R12), the second review of the plan
(its cases 1 and 2), the review of the first cut (F1 to F9), the review of the corner closure (G1
to G6), the issue "Crossed corners" and the inaccuracy found failing on the transistor
conversion.
Figures name the run that made them: runs C, K, M and X are the README's of the corner closure's
earlier trees, run F this tree's (2026-12-21, the extracted bridge); "sim BENCH CORNER" is `signoff sim signoff/dense-bridge.toml BENCH --corner CORNER` of
2026-12-20; doc/bridge.md, doc/chop.md and doc/layout.md hold the blocks' own runs.

## Design review of the architecture

| id | finding (short) | test or run that answers it | status today |
|---|---|---|---|
| R1 | slope d(mu)/dT changes 1.8x over temperature; Rn needs a ~30 % TC-free head share | `bridge_dc`: slope at -40, 25, 125 C (stretch rows bridge_slope_*), mu after the one-point trim at -40 and 125 C (bridge_trim_mu_cold, bridge_trim_mu_hot, binding); Rn of 120 W 1 L 2 segments; Rd, Rt and the strings of the same W 1 L 2 segments with res_generic_po W 1, half and half | built; -d(mu)/dT at 125 C 4494 to 4581 ppm/C (a 512-cycle step of at most 0.435 C), mu after the trim 0.933 to 0.935 at -40 C and 0.063 to 0.069 at 125 C (run C, tt, ss_cold, ff_hot); quantization_step itself is the model's (not built, on signoff/pending) |
| R2 | error budget too optimistic | inaccuracy row per corner with each source's share (model) | not built: the model is the next issue's; inaccuracy is on signoff/pending |
| R3 | full-rail fine ladder needs 140 to 300 Mohm | fine trim as a rheostat next to VSS into Rt_f, its standing current cancelled by Rt_fc from VDD_BR (doc/bridge.md, Design); switches in series with Rt only | built; fine range 1.359 coarse steps at tt, ss_cold and ff_hot (row bridge_fine_range); area from `make layout` (README) |
| R4 | R-2R of res_generic_po breaks its carries | tapped strings of equal units (coarse 64 units, fine 63 units, each of the Rd mix); trim_step = largest gap of all 4096 sorted codes | built; trim_step and trim_step_mismatch are the model's (not built, on signoff/pending); a tapped string's step error is one unit's mismatch |
| R5 | ota_loop had no DC point | `ota_loop`: a DC servo that feeds the bridge's imbalance current into INP/INN and is open at AC (it replaced the 1 TH across each Cint when the choppers came in: four attempts with 1 TH failed at ss_cold, doc/failures.md), Tian probe, PM at the highest 0 dB crossing in both chop states, OP checked; fault tests/faults/no_miller.patch must fail ota_phase_margin | met: 61.0 to 65.1 deg at five corners with the extracted bridge (run C); the faulty copy fails the row, PM 3.6 to 5.8 deg (run C's fault run) |
| R6 | input-pair nonlinearity | `integrator` bench: swing at the largest DAC ramp (integrator_swing); the conversions' swing on the real RDAC edges (trimmed_swing, design review F5) | integrator_swing met at five corners; the swing on the real edges met since the RDAC's gate lines and the comparator's input filter (F5 below); the model's agreement rows at -40 and 125 C are the next issue's (signoff/pending) |
| R7 | model from one temperature, silent OP failures | extraction per corner on a temperature grid; fault of 5 nA into VGP above 100 C | not built (model); on signoff/pending |
| R8 | power-down budget broken by header and logic | `powerdown` bench at ff_hot printing each block's share | met: 2.56 nA at ff_hot with the extracted bridge (run C) |
| R9 | first trim conversion can saturate; trim tool takes bad input | the mid code 31/31 at the centre of the corners' spread at 25 C (doc/bridge.md); the trim search (benches/include/trim_search.sp: the coarse bits, then the fine bits, with a carry); `make trim` input checks | the centring and the search are built; the margins to the range's ends are rows at three corners and over 30 samples; `make trim` is the next issue's |
| R10 | CI too slow on 2 cores | the 128-cycle conversions in CI only at ss_hot and ff_cold (trimmed); typical and the RDAC test outside CI (signoff/long.toml); `make test` prints each bench's wall time and the runs' CPU-minutes | met: 107.1 CPU-minutes as `make test` counts them on the binary rheostats' bridge (run H, 2026-12-21, a machine shared with nice-19 work), against 150 (160.8 before bridge_codes ran as DC sweeps, run G); 140.8 (run E, a quiet machine) on the former bridge; 217.9 on the mirror selection's bridge before noopiter (run D0), 161.0 with other runs sharing the machine (run D) (doc/failures.md, Simulating the extracted bridge) |
| R11 | controller mode changes | `ctrl` bench (Icarus): counts for every OSR, OSR changed mid-run, aborts during wake and conversion, restart at the handshake limit, reset mid-run, CHOP's rate, phase, rest and aborts | 34 cases, 0 failures (ctrl_failures, run C) |
| R12 | Rd's distributed RC invisible | Rd as ten series pieces; the F7 test adds the capacitance that the kit and Magic's extraction leave out of res_generic_po | built; F7 below |

## Second review of the plan

| case | finding (short) | test or run that answers it | status today |
|---|---|---|---|
| 1 | the OTA's offset makes the trimmed reading depend on supply | the chopped integrator (F1); `chop_mismatch` over 30 samples: the residual's change from 25 C, 1.8 V to -40/125 C and 1.62/1.98 V (row chop_residual_trimmed); the model's supply rows (each sample trimmed at 1.8 V, read at 1.62 and 1.98 V) | chopped; the residual's change with supply and temperature after the trim at most 0.0345 C over 30 samples (run C); the model's supply rows are the next issue's (signoff/pending, supply_trim_rows) |
| 2 | a short EN low pulse is missed and READY stays over an old count | the handshake (EN low for at least 3 CLK cycles and until READY is 0) in the controller's header and the README; the controller's bench restarts at that limit at three clock phases and prints what a 100 ns pulse does | met (ctrl_failures = 0) |

## Review of the first cut

| id | finding (short) | test or run that answers it | status today |
|---|---|---|---|
| F1 | the OTA's offset is not a ratio; its flicker dominates the noise | choppers at the OTA input and at the first stage's output ahead of the Miller node, CHOP from db_ctrl at f_clk/2 on CLK's falling edges; `chop_mismatch` (30 samples: resid_trim_change_c <= 0.05 C, the untrimmed residual and the unchopped offset reported); ota_loop in both chop states; fault tests/faults/chop_stuck.patch (CHOP stuck at 0) must fail ctrl_failures; noise reported as a labelled chopped estimate | met: resid_trim_change_c at most 0.0345 C over 30 samples with the constants measured on this bridge (chop_factor, `make chopk`, and chop_mismatch, 2026-12-21; 0.033 C with the first cut's, which were 6.2 % off); untrimmed residual 3 sigma 0.215 C, unchopped offset 3 sigma 6.8 mV (15.5 C); the faulty copy fails ctrl_failures (31 failing cases, run C's fault run); the switching term is measured at 25 C, 1.8 V only (doc/chop.md) |
| F2 | the resistor corners move the ratio three times as far as planned | the split confirmed on the bridge's own bench (doc/bridge.md: res high -0.166, res low -0.168, ss -0.343, ff +0.343, supply 3e-4 in mu at 25 C); arms recentred so that 31/31 sits at the centre of the corners' spread; coarse range +-0.49 in mu; rows bridge_trim_margin_lo/hi (three corners) and their 30-sample rows | met on the locked corners and, since the review of the corner closure, on all nine combinations: see G1 (margins 18.6 low at ff_hot and 10.7 high at ss_cold in run F; 9.9 at ff with nominal resistors; 24.9 and 35.1 over 30 samples) |
| F3 | no conversion at a corner is trimmed | `trimmed` (command bench): the trim search at 25 C on the bridge at the corner's process and supply, then 128 cycles at the corner's temperature; row trimmed_count_error at ss_hot and ff_cold in CI, all five by `make corners` | met since the coarse trim flows into both nodes (a mirror selection; doc/failures.md, The trimmed conversion's common mode): run tr2 (`make corners`' command, 2026-12-21, second session) 1.46 counts at ss_hot, 0.66 at ff_cold, 0.47 at ss_cold, 1.08 at ff_hot; tt and the CI run: README (Results); before (run C) 2.35 at ff_cold and 3.97 at ff_hot, the trim having moved the nodes' common mode by up to 15 mV (now 0.6 to 0.8 mV) |
| F4 | a noise analysis that could not run printed -1 | the noise deck prints no figure when its operating point or resistor check fails; the ss_cold operating point mended (ota_loop's DC servo in place of 1 TH, gmin stepping from the start) | met: 2.83 to 7.34 mC at five corners (run N4, `signoff sim ... noise` at five corners, 2026-12-21), ~36 s a corner |
| F5 | the input swing at each DAC edge was measured only on an ideal edge | swing_mv in the conversions, on the real RDAC edges (rows trimmed_swing, typical_swing); the RDAC switches on make-before-break gate lines that open on a slow ramp; an RC in front of the comparator's pair against its kickback | met: 4.85 mV (ss_hot) and 7.65 mV (ff_cold), 5.64 (tt) and 6.27 (ff_hot) in run K; 5.07 mV in make typical (tt, 2026-12-21) against 8 (before: 20.9 to 28.4) |
| F6 | CI outgrows a 2-core machine | one deck for wake-up and active current; CI keeps the locked rows, the bridge DC rows, the trimmed conversion at two corners and the 30-sample bridge and residual rows; `make test` prints the CPU-minutes | met: 107.1 CPU-minutes as `make test` counts them on the binary rheostats' bridge (run H, 2026-12-21, a machine shared with nice-19 work), against 150 (160.8 before bridge_codes ran as DC sweeps, run G); 140.8 (run E, a quiet machine) on the former bridge; 217.9 on the mirror selection's bridge before noopiter (run D0), 161.0 with other runs sharing the machine (run D) (doc/failures.md, Simulating the extracted bridge) |
| F7 | Rd driven at its rail end recharges its distributed capacitance | Rd steered at its node end: RdA from VDD_BR, RdB to VSS, four transmission gates at the virtual ground swap their far ends; `rdac_cap` (a copy of the bridge with 0.25 pF per 2,424 um^2 at both ends of every res_generic_po piece): the fractional count with BS held at 0, then at 1, through the wake | met: rdac_count_shift 0.053 counts against 0.2 (`make rdac`, run RD, on the binary rheostats' bridge, 2026-12-21, third session; 0.022 on the corner closure's first tree) |
| F8 | the transistor corner moves the poly resistors and the bridge's gain | every resistor of the bridge W 1 um, one mix; rows bridge_trim_err_cold/hot: trimmed at 25 C, error at -40 and 125 C against tt's committed curve (tables/bridge_tt.csv) | met at -40 C (at worst -0.287 C at ff_hot, run F); at 125 C met at ss_cold (-0.090 C) and missed at ff_hot (+0.583 C, run F; +0.778 on the former bridge) and at tt and ss with low resistors (+0.671, +0.924 C): the res-low corner's head/body split, out of reach (G3), on signoff/pending |
| F9 | the trim's switch trees at mid-rail stop the trim being a ratio | the fine rheostat next to VSS through NMOS at full overdrive; the coarse taps through an NMOS tree (lower half) and a PMOS tree (upper half) with T-switches choosing the half, twice (the mirror selection into VGN), narrow at minimum length; `bridge_codes`: each non-mid code's trim term at -40, 25, 125 C against 25 C, 1.8 V (bridge_trim_term_drift) and the fine range (bridge_fine_range) | the fine rheostat as before (fine range 1.285 to 1.295 coarse steps, run F: met); the coarse trees replaced by four binary rheostats at the rails (G2): the mid-rail band gone, the trim-term drift row still missed (0.140 C at ss_cold, run F) after seven attempts, on signoff/pending |

## Review of the corner closure

Runs of 2026-12-21, third session (issue 13), on the binary rheostats' bridge unless said: the
bridge benches (`signoff sim signoff/dense-bridge.toml BENCH --corner ...` and
signoff/crossed.toml's corners; doc/bridge.md, Results of the binary rheostats), the trimmed
bench's runs c1 to c5 (doc/failures.md, One die trimmed and converted) and the README's runs.

| id | finding (short) | test or run that answers it | status today |
|---|---|---|---|
| G1 | the coarse range was sized on the locked corners only; ff with nominal resistors lay outside it | signoff/crossed.toml holds the four combinations of the kit's transistor and resistor corners that no locked corner holds (x_ss_rnom, x_ff_rnom, x_tt_rhigh, x_tt_rlow) beside x_ss_rlow and x_ff_rhigh; the arms recentred on the middle of all nine (lu 99.45) and the coarse range ~+-0.60 in mu (each path's Rt_c 7 half pieces); rows bridge_trim_margin_lo/hi at the locked corners in CI and at the six crossings by `make crossed`, and over 30 samples at tt (bridge_mm, CI) | met at all nine: least 9.9 coarse steps at the low end (ff, nominal resistors) and 10.7 at the high end (ss, high or low resistors) against 5.4; over 30 samples at tt 24.9 (low) and 35.1 (high) |
| G2 | the coarse selection had a dead band at mid-rail | the full-rail string and its NMOS and PMOS trees replaced by four binary rheostats at the rails (segments of 1 to 32 equal units, each bypassed by one switch, NMOS next to VSS and PMOS next to VDD_BR, each on switch with VGS or VSG >= ~1.1 V at 1.58 V), VGP drawing I(k) and taking I(63-k), VGN the mirror, so that no code moves the nodes' common mode; the bridge benches' fixture feeds VDD_BR through db_pdsw; `bridge_codes` over every fourth coarse code, 63/31, 28/31, 34/31, 31/0 and 31/63 at -40, 25 and 125 C against 25 C, 1.8 V, at the locked corners in CI and at tt with high and low resistors by `make crossed` | the mid-rail band is gone (28/31 and 34/31 drift like their neighbours: 0.036 and 0.120 C at ss_cold against 2.36 C before); the row bridge_trim_term_drift still missed: 0.140 C (ss_cold, 32/31), 0.088 (tt, 48/31), 0.062 (ff_hot), 0.098 and 0.077 (tt with high and low resistors) against 0.05, after seven attempts (signoff/pending); fine range 1.285 to 1.295 coarse steps (met) |
| G3 | the trimmed error at 125 C under low resistors is the resistor pair's TC spread | the row bridge_trim_err_hot keeps printing its figure, with out_of_reach records (doc/attempts: three simulated attempts and the analysis); the error budget carries up to +1.0 C at 125 C for low resistors | out of reach, printed as unmet: +0.583 C at ff_hot (+0.778 before), +0.671 and +0.924 C at tt and ss with low resistors (make crossed's corners), met at every other combination |
| G4 | the trimmed bench trimmed one die and converted another | both sessions instantiate the same die (benches/include/macro.sp); the bench prints the bridge's ratio at the conversion's code and temperature from both and exits non-zero when they differ by more than 1e-4; tests/faults/other_die.patch plants a second die (applied by hand: it changes nothing without mismatch, and CI runs no sample of this bench) | met where run: 0.9 ppm (ss_hot) and 0 (ff_cold) on the nominal die, 3 and 5 ppm on samples 1 and 2 (runs c1, c5, c2; the planted case fails by 2.85e-2, run c3); over `make mismatch`'s 30 samples on this bridge (run MM, schematic bridge): at most 2.0e-5, every sample within it, count error 0.32 to 1.36 counts (met); the swing (6 of 30 over 8 mV, worst 12.21) and the fractional count (13 of 30 over 0.4, worst 0.80) missed (signoff/pending; doc/mismatch.md) |
| G5 | the DAC's charge per decision depends on the bit pattern | the conversions print the fractional count, its error against the same die's ideal ratio, and the DAC's charge per 0-to-1 and 1-to-0 transition (measure/post_typical.py, tested on synthetic streams); rows trimmed_frac_count_error (ss_hot, ff_cold in CI) and typical_frac_count_error (make typical) | cause measured (the RDAC's make-before-break overlap shunts the integrator's input for ~200 ns after each edge); unmet on this bridge (the corner closure's RDAC, unchanged): 1.164 counts at ss_hot, 0.327 at ff_cold (met) (run F), 0.917 tt, 0.221 ss_cold (met), 1.038 ff_hot (run T3, make corners), 1.149 at tt in make typical (run TY), against 0.4; 1.033, 0.345 and 1.414 before the binary rheostats; four attempts (signoff/pending; doc/failures.md, The DAC's charge and the bit pattern) |
| G6 | the long runs' figures were of earlier bridges | each long run again on this bridge, named in the README | done: on this bridge `make corners` (runs F and T3: count error 0.24 to 1.68, swing 3.35 to 7.40 mV, met at all five), `make typical` (run TY), `make crossed`' leaf benches (run XF) and its bridge benches (runs A1), `make chopk`, `make rdac` (run RD: 0.053 counts, met), `make mismatch` (run MM: the short benches' and the trimmed conversion's 30 samples, doc/mismatch.md); each named in the README with its run and commit |

## Crossed corners

| case | test or run that answers it | status today |
|---|---|---|
| ss at -40 C and 1.98 V; ff at 125 C and 1.62 V; ss transistors with low passives; ff transistors with high passives | `make crossed` (signoff/crossed.toml: the locked corners untouched, four crossings added): each leaf's shortest bench once, outside CI | run on the first cut's leaves, then on the corner closure's tree (doc/failures.md, Crossed corners, runs of 2026-12-21): bias, integrator, ota_loop (57.6 to 66.8 deg), wake-up (11.203 us) met at all four; the comparator's first input filter lost a 1 mV decision at ff with high passives (mended: half the resistance; met at all four since); the power-down deck stopped at two crossings under KLU (mended: sparse solver); the bridge's trimmed error at 125 C misses at the two low-passive crossings (+0.573, +0.768 C), as at ff_hot (pending, bridge_trim_err_hot), and its current reads 18.2 and 18.5 uA against its 18 uA share (a tt row); on the mirror selection's bridge (run x2, bridge_dc at the four crossings, 2026-12-21, second session): -40 C errors -0.37 to +0.18 C (met), 125 C errors -0.273, -0.006 C (met) and +0.804, +0.769 C at the two low-passive crossings (missed, as at ff_hot), margins 9.5 to 11.2 coarse steps at least, current 16.8 to 18.5 uA; on the binary rheostats' bridge (run XF, 2026-12-21, third session): nothing stopped working; every row met at the four crossings but the bridge's trimmed error at 125 C at the two low-passive ones (+0.592, +0.924 C), out of reach as at ff_hot (G3); the four combinations that complete the nine: G1, G2 |

## Inaccuracy on the transistor conversion

| case | test or run that answers it | status today |
|---|---|---|
| G5's density error changes with temperature; a one-point trim leaves it, and the trimmed conversion reads low at 125 C beyond 2.5 C | the model, not built | failing (signoff/pending, inaccuracy) |
