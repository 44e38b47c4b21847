# Track B notes: the steered RDAC's charge per decision (issue 13 part 4, design review G5)

For the lead to fold into doc/failures.md. Runs and decks named; scratch decks were outside CI, in
/tmp/track-b (not committed), on the kit's corner files as signoff's header includes them.

## The DAC's charge and the bit pattern (design review G5; suggested title in doc/failures.md)

Status: the branch's circuit is this tree's (the RDAC unchanged); the fractional count, its row and
the DAC's charge per transition are built. trimmed_frac_count_error is unmet at ss_hot (1.033
counts against 0.4; met at ff_cold, 0.345) and typical_frac_count_error at tt (1.414) after the
four attempts below, the best of which (3) read 0.075 at ss_hot but failed the swing rows (tt not
run on it).

- **Symptom, measured.** Trimmed conversion at ss_hot on this tree before any change (run
  build/before_ss_hot, `signoff sim signoff/dense-bridge.toml trimmed --corner ss_hot`, code 53/47,
  2026-12-21 14:33 to 14:56): count 10 against the die's ideal 8.543 (count_error 1.457), fractional
  count 9.576, frac_count_error 1.033 counts against the new 0.4 row; dac_step_ratio 0.892 (the
  review read 0.88), dac_rise_charge -0.248 and dac_fall_charge +0.132 decision steps, so each run
  of ones delivers 0.115 of a step less than its count (dac_run_charge -0.115); swing 4.45 mV.
  The stream is one isolated 1 every 13 cycles; read per interval, the 1's own interval moves the
  integrator by -156.6 mV, the 0 after it by -15.0 mV against +15.25 mV for a plain 0, against the
  -213 mV a decision should give (forced currents: a / mu = 228.6 mV a step).
  At ff_cold on the same tree (run build/before_ff_cold, code 8/29, 2026-12-21 15:08 to 15:31):
  count 119 against 119.66 (count_error 0.658), fractional count 119.31, frac_count_error 0.345
  (met), dac_run_charge +0.042 (its runs of zeros, isolated there, lose the charge), swing 7.28 mV.
  Typical conversion at tt on this tree (`signoff sim signoff/long.toml typical --corner tt`, run
  build/typical_tt, code 31/31, 2026-12-21 16:38 to 17:05): count 93 against 93.847 (count_error
  0.847), fractional count 92.433, frac_count_error **1.414** against the new 0.4 row (unmet),
  dac_step_ratio 1.015, dac_rise / fall / run charge -0.083 / +0.122 / +0.039 steps: ~36 runs of
  a density 0.73 stream at +0.039 each make the 1.4 counts; swing 4.31 mV.
- **Not the gate lines' shape.** The bridge alone with its nodes held at VDD_BR/2 by ideal sources
  (as benches/include/bridge_fixture.sp), BS and BSB from db_comparator with its inputs set per cycle,
  the nodes' differential current integrated per cycle, code 31/31: the charge moves late by the
  same amount both ways, and a run of ones delivers its count to within a few thousandths of a step.
  Schematic bridge, the charge a transition's own interval misses (+) and the next one gains (-),
  in decision steps, and the sum over the pattern's runs of ones: ss_hot +0.062 / -0.063 (54-cycle
  pattern, 9 runs: -0.002 to +0.010 a run); on a 21-cycle pattern with 4 runs, tt +0.034 / -0.034
  to -0.037 (sum -0.007), ss_cold +0.031 / -0.031 to -0.033 (-0.003), ff_hot +0.048 / -0.048 to
  -0.049 (-0.003), ff_cold +0.021 / -0.020 to -0.021 (+0.007).
  Extracted bridge (this tree's extraction) at ss_hot: rise +0.066 to +0.071, fall -0.070 to -0.071,
  -0.011 over 4 runs. The four lines are mirror images by construction (XDN1 = XDN0, XDP1 = XDP0,
  XCN1 = XCN0, XCP1 = XCP0, each line drives one switch of DA and one of DB) and measure so.
- **Cause: the make-before-break overlap shunts the integrator's input.** A loop scratch (the
  real db_pdsw, db_bias, db_integrator with CHOP toggling mid-cycle, db_comparator for BS, and a
  reduced bridge: the real arms, switches, gate drive and lines, each Rd piece lumped into two
  devices, no trim networks, an ideal current into VGP setting the density) reproduces the
  conversion at ss_hot: rise +0.226, fall -0.112, a run loses 0.114 steps (with CHOP held: the same,
  +0.114); the same reduced bridge held by ideal sources gives +0.059 / -0.063. Waveforms read at
  ss_hot: after each BS edge the closing switches close in ~15 ns and the opening ones stay fully on
  for ~200 ns while their slow line ramps from the rail to the switch's threshold (GN0 1.61 -> 1.27 V,
  GP0 0 -> 0.24 V). For that time DA and DB each connect VGP to VGN through two switches (~3 kohm
  each), a shunt of ~1/3 kohm across the integrator's input, of the order of the integrator's own
  input transconductance (its input error is ~3.8 mV while it ramps at ~1.3 uA: ~340 uS). The DAC's
  differential current is zero while both switches are on, but the arms' and trim's is (i0 + i1)/2,
  which the integrator must still take in; about half of it goes through the shunt instead for
  ~200 ns, at the rise and at the fall alike: the two losses add instead of cancelling, and they
  grow with |mu - 1/2| (ss_hot, ff_cold) and with the time a slow line needs from its rail to the
  switch's threshold (longest where the thresholds are low: hot, and ff). Attempt 3 below, which
  raised that path ~30 times, took the conversion's run loss at ss_hot from 0.115 to 0.016 steps:
  the cause holds on the extracted bridge too. At ff_cold it did not move the run charge
  (+0.042 -> +0.046): the cause there was not found.
- **Attempt 1 (not kept): a tail resistor between each switch and its node end.** Each Rd made of
  9 pieces and a half piece, then a half piece (db_bridge_ph, ~124 kohm) after each of its two
  switches to VGP and VGN, so that Rd is still 10 pieces in the current's path but the overlap's
  shunt passes two tails (~250 kohm): loop scratch at ss_hot, run loss 0.114 -> 0.015 steps
  (whole pieces as tails: 0.009), held nodes still mirror images (-0.003). But the integrator's
  input swing in the 450 ns after an edge rose from 4.9 to 11.4 mV in the same scratch (either
  tail size): DA and DB, no longer tied to a held node by a closed switch, take the switches' gate
  kick at the fast edges (DA 0.857 -> 0.767 V in 6 ns) and return it through the tails, one into VGP
  and the other into VGN, so a common-mode kick becomes a differential one. The 8 mV swing row
  would fail; not carried into the schematic or the layout.
- **Attempt 2 (not kept): smaller switches.** The same loop scratch with the four gates at W 12/24
  and 6/12: run loss 0.072 and 0.045 steps (swing 5.2 and 5.5 mV after the edges); not enough, and
  a W 6/12 gate is ~0.5 % of Rd in series, with its MOS temperature drift, in the steady state.
- **Attempt 3 (reverted): a weak steering gate and a strong bypass gate on each path.** The four
  gates on the slow lines became steering gates of W 1/2 (15 kohm at ss_hot, 10 at tt, 2.3 to 3.6
  at ff, 379 at ss_cold, by an operating point at VDD_BR/2; the W 24/48 gate: 0.09 to 0.5, 4.8 at
  ss_cold), so that the overlap's path from VGP through DA (or DB) to VGN is ~30 times higher; a
  W 24/48 bypass gate beside each carried the steady state, opened by a NOR of the new BS level
  (BN1 = NOR(BSB, GN0), BN0 = NOR(BS, GN1), BP = NOT BN; NOR pfet W 0.42 L 8 in series, nfet
  W 0.42 L 0.5; BP inverter nfet W 0.42 L 8, pfet W 2) and closed once the old path's slow NMOS
  line had fallen through the NOR's threshold. 20 MOS more (450), area 0.938 -> 0.986 mm2 (the NOR
  gates and inverters in the last MOS row), `signoff run signoff/db_bridge.toml` SIGNOFF PASS (DRC,
  LVS). Loop scratch at ss_hot: run loss 0.114 -> 0.019 steps, swing after the edges 5.0 -> 5.4
  mV. Trimmed conversions on its extraction (runs build/after_ss_hot, build/after_ff_cold,
  2026-12-21 15:32 to 15:58, against build/before_ss_hot and build/before_ff_cold on this tree):

  | corner | figure | before | steering and bypass |
  |---|---|---|---|
  | ss_hot (53/47) | count_error | 1.457 | 0.542 |
  | | frac_count_error | 1.033 | 0.075 |
  | | dac_step_ratio | 0.892 | 0.991 |
  | | dac_rise / fall / run charge (steps) | -0.248 / +0.132 / -0.115 | -0.157 / +0.142 / -0.016 |
  | | swing_mv | 4.45 | **8.20** |
  | ff_cold (8/29) | count_error | 0.658 | 0.657 |
  | | frac_count_error | 0.345 | 0.383 |
  | | dac_run_charge | +0.042 | +0.046 |
  | | swing_mv | 7.28 | **9.58** |

  The pattern error at ss_hot went, but the swing rows (8 mV) failed at both corners, and ff_cold's
  run charge did not move (its cause there was not measured). Read afterwards in the scratch: the
  NOR's threshold with the long PMOS sits near 0.45 V, so at ss_hot the bypass began to close only
  at the end of the cycle (GN0 at 0.39 V after 1 us), and where it closes it closes in ~10 to 30 ns
  onto a DA held only by the steering gate, so its gate kick lands in one node (at ss_cold, with
  DA ~0.16 V above its node, the scratch read 25 mV at that moment); the 8.2 and 9.6 mV themselves
  were not located (the conversion's deck keeps no waveform of the nodes, and the scratch, with its
  reduced bridge, read 5.4 mV). Reverted to keep the swing rows; kept in the branch's history
  (commits 911d929 and ead7cb8) for the next attempt.
- **Attempt 4 (reverted, not in the branch): the same steering gates, the bypass closed from the
  PMOS line on a ramp.** The
  close is started by a NAND of the new BS level and the old path's PMOS line (db_bridge_nand2,
  strong series nfet W 1, weak pfet W 0.42 L 8: threshold on the line near 0.5 V, after the old
  steering gate's PMOS is off at ~VDD_BR/2 - |Vtp|), and BN and BP are driven through line drivers
  with one weak W 0.42 L 16 device and a MOS capacitor (~8 mV/ns), so the bypass opens within
  ~30 ns of an edge and closes over ~0.1 us around 0.45 to 0.65 us into the cycle at ss_hot
  (0.45 to 0.7 us at ss_cold). 32 MOS more than this tree (462), area 0.938 -> 0.987 mm2,
  `signoff run signoff/db_bridge.toml` SIGNOFF PASS (DRC, LVS). Loop scratch: ss_hot run loss
  0.024 steps, swing 6.0 mV after the edges and 7.8 mV at the chop edge (7.5 mV on this tree's
  gates in the same scratch); ss_cold run loss -0.002, swing 11.3 / 5.9 mV (11.6 / 6.1 on this
  tree's gates). Trimmed conversion at ss_hot on its extraction (run build/after4_ss_hot,
  2026-12-21 16:05 to 16:29): count 9 against 8.543, frac_count_error **1.738** (before: 1.033),
  dac_step_ratio 0.831, dac_rise / fall / run charge -0.344 / +0.171 / -0.173 steps, swing
  **9.18 mV**: worse than this tree on both figures, while the loop scratch had read it better.
  The scratch (reduced bridge: lumped Rd pieces, no trim networks, an ideal current setting the
  density, schematic wiring) read attempt 3's pattern error as the conversion did (0.019 against
  0.016 steps a run) but neither its swing nor attempt 4's pattern error, so it cannot judge the
  bypass's timing: the next attempt needs a faster bench on
  the extracted bridge (the conversion's deck stopped after ~20 decisions, with the nodes, DA, DB
  and the gate lines written out) before any layout. ff_cold's run (build/after4_ff_cold) had not
  finished when the design was reverted.
- **Directions not tried:** a kick of each opening line towards its switch's threshold (the
  distance runs from ~0.06 V at ss_cold to ~0.5 V at ff_hot, so a fixed kick overshoots at
  ss_cold); the return-to-zero timing of the architecture with a balanced dummy path.

## The fractional count (built, met in the synthetic tests)

- bitstream.fractional (moved from measure/post_rdac_cap.py, which now calls it) and
  bitstream.transition_charge: the rise and fall terms of the integrator's steps fitted with the
  step fixed by the same die's forced ratio. A strictly periodic 1010 stream leaves them
  undetermined; post_typical then says so in words and prints no such figure (no row reads them).
- First attempt at the transition fit took the interval before the first decision as following
  its own value; the synthetic stream starting with a 1 then read -0.11 for a planted -0.12. Fix:
  the transition fit starts at the second interval (its predecessor known).
