# Notes of track C: one die trimmed and converted (design review G4), the mismatch run's tooling

For the lead to fold into doc/failures.md (The trimmed conversion's common mode: the open note
"under mismatch the trimmed bench trims one die and converts another" is answered here).

## The trimmed bench trimmed one die and converted another (G4)

- **Symptom** (run mm7, before this track): under mismatch the ideal counts of samples 1 to 6
  spread 66.0 to 73.4 where a die trimmed on itself reads ~71 at tt.
- **Cause.** The kit's resistor and MOS subcircuits (the combined models that signoff's header
  includes) carry `AGAUSS(0,1,1)` in their parameter expressions, scaled by `MC_MM_SWITCH` (1 in a
  sample's header, with `.option seed=N`); each instance's expressions are evaluated as the session
  expands its netlist, so a device's draw depends on what was expanded before it (as read from the
  models and shown by run c3 below; ngspice's source was not read). The trim session expanded the
  bridge alone (XB db_bridge in bridge_fixture.sp), the conversion the whole macro (XA db_analog:
  XPDSW and XBIAS before XBR), so the bridge's devices took other draws: another die.
- **Fix.** Both sessions now instantiate one file, benches/include/macro.sp: the trim pins, XA
  db_analog and the forcing's switches and sensors that the conversion used for its ideal ratio.
  XA is the only subcircuit instance of either deck; the rest (sources, switches, B sources, the
  controller's XSPICE models) draws nothing. The trim session (benches/include/trim_at_25.sp)
  replaces the controller by sources at the levels it leaves asleep after READY (PD_N 0 and
  INT_RST 1 through the same 1 ohm, CMP_CLK 0, CHOP 0, READY 1), turns the forcing on (ctl 1, no
  lift) and sets BS through the forcing's switches from vbs and vbsb. So the search's operating
  points see what the conversion's ideal ratio sees: the nodes at VDD_BR/2 behind the real header
  (db_pdsw), the integrator's outputs at VDD/2, PD_N held high and INT_RST low through 1 mohm, the
  currents read through the same sensors vfxp and vfxn. trim_search.sp takes the sensors' names in
  ts_ip and ts_in (default i(vxp), i(vxn): bridge_dc and bridge_tt are unchanged).
- **The check.** After its search the trim session takes one more pair of operating points (BS 0,
  BS 1) at the code found and the conversion's temperature (the header's .temp, passed as
  `.csparam check_temp`): trim_check_mu. benches/trimmed.py prints it, the conversion's mu_ideal and
  their difference (trim_check_diff, trim_check_ppm), and exits non-zero, printing no count, when
  they differ by more than 1e-4 (0.0128 counts at 128 cycles).

## Runs (2026-12-21, branch track-c)

On the extracted bridge unless said. c1 ran in the worktree just before commit 6952e9c (the same
bench less its trim_check_ppm line), c5 in the worktree at a later commit with the same benches;
c2 to c4 in copies of 6952e9c whose signoff/dense-bridge.toml
left out the rows trimmed_count_error and trimmed_swing, so that `--samples` ran the samples alone
(without them it adds a nominal run at the overridden corner); the bench files are the commit's.

| run | command | code | trim_check_mu | mu_ideal | difference | count error | swing |
|---|---|---|---|---|---|---|---|
| c1 | `signoff sim signoff/dense-bridge.toml trimmed --corner ss_hot` (nominal die) | 53/47 | 0.0667423 | 0.0667432 | -9e-7 | 1.457 counts | 4.45 mV |
| c2, sample 1 | `signoff sim signoff/mismatch.toml trimmed --corner tt --samples 2 -j 1` | 20/54 | 0.557409 | 0.557412 | -3e-6 | 0.349 counts | 3.52 mV |
| c2, sample 2 | the same run | 18/51 | 0.557022 | 0.557027 | -5e-6 | 1.300 counts | 7.20 mV |
| c5 | `signoff sim signoff/dense-bridge.toml trimmed --corner ff_cold` (nominal die) | 8/29 | 0.934824 | 0.934824 | 0 | 0.658 counts | 7.28 mV |
| c3, sample 1 | c2's command on a copy with tests/faults/other_die.patch applied | 18/56 | 0.557342 | 0.528856 | +2.85e-2 | (none: exit 1) | |

- c1: the nominal die passes; code, count error (1.457) and swing (4.45 mV) as CI's run D (1.46,
  4.45): the trim session's whole-macro operating points find the bridge-alone search's code. The
  difference is at the echo's six digits; the conversion's i0 still moves by 14.5 ppm of i0 - i1
  between 144 and 146 us (ideal_settle_ppm), of the same order.
- c5: the other corner CI runs the bench at: the same code, count error and swing as run D (8/29,
  0.66 counts, 7.28 mV); no difference at the echo's six digits.
- c2: under mismatch both sessions hold one die: the ideal counts of samples 1 and 2 are 71.35 and
  71.30 (the nominal die's at tt: 71.35), where run mm7's samples read 66.0 to 73.4. Both samples
  meet mm_trimmed_count_error (2 counts) and mm_trimmed_swing (8 mV) and the new
  mm_trimmed_one_die (3 and 5 ppm against 100); mm_trimmed_frac_count_error is not measured (no
  frac_count_error on this branch: track B's). measure/mismatch_table.py on this run's folder
  printed the table and both checks (and exits 1: the short benches' rows and frac_count_error
  were not printed there).
- c3: the planted difference (one kit resistor expanded before XA in the trim session only) gives
  the trim session another die: it trims to 18/56 where the same sample's own die trims to 20/54,
  and the check fails by 2.85e-2 (bench exit 1, no count printed); its conversion's ideal count,
  67.7, lies in run mm7's spread. The run's sample 2 was stopped
  after its trim session (not needed).
- c4 (make mismatch's path): `signoff sim signoff/mismatch.toml trimmed --corner tt --samples 2 -j 1
  --schematic`, sample 2: code 17/55 (the schematic's devices expand in another order than the
  extracted netlist's, so its sample 2 is another die than c2's), trim_check_mu 0.557262 and
  mu_ideal 0.557262 (no difference at the echo's six digits), count error 0.670 counts, swing 5.14
  mV. Wall time on the shared machine: trim session 2.0 min, conversion 18.2 min (c2 on the
  extracted bridge: 1.6 to 1.8 and 26.2 to 28.0 min).
  Sample 1: code 18/52, trim_check_mu and mu_ideal 0.557365 (no difference), count error 1.343
  counts, swing 6.71 mV; trim session 1.7 min, conversion 19.4 min. On the schematic the
  conversion's forced currents settle to 0.07 and 0.55 ppm (ideal_settle_ppm) against 13.6 to 30.6
  ppm on the extracted bridge, whose capacitance slows the forcing's settling: the extracted runs'
  differences of a few 1e-6 are of that order. measure/mismatch_table.py on this folder printed
  both samples' checks (and exits 1: frac_count_error not printed, the short benches not run).

## CPU of the trim session

The whole macro's operating points against the bridge alone's, at ss_hot (nominal), on run c1's
header and cells, each session run by hand with /usr/bin/time and signoff's .spiceinit
(SPICE_USERINIT_DIR on c1's spice/ folder), one after the other on the shared machine: the former
bridge-alone session (benches/include/trim_at_25.sp as at 62e9220) 70.6 s user, 9 operating
points, code 53/47; the whole-macro session (6952e9c) 87.3 s user, the same 9 search points and
code, and the check's 2: +16.7 s, +24 %. CI runs the trimmed bench at ss_hot and ff_cold: about
+0.6 CPU-minutes if ff_cold's share is alike (ff_cold not timed). Without signoff's .spiceinit the
same two sessions took 117 and 155 s. The search's mu at 25 C behind the real header (0.5681) and
the bridge-alone one (0.56813) give the same code: the header's drop cancels in the ratio, so tt's
committed curve (made on the bridge alone) stays the search's aim.

## The mismatch run's tooling

- `make mismatch`: the short benches as before (build/mismatch), then the trimmed conversion over 30
  samples at tt on the bridge's schematic (`--schematic`, build/mismatch-trimmed), the reason beside
  the target: mismatch moves the bridge's DC ratio, which the extraction's capacitance does not. What
  the schematic leaves out: the extraction's capacitance moves the RDAC's edges, so the count error
  and the swing over the 30 samples are without the wiring's capacitance; make corners judges those
  on the extracted bridge at five corners. A sample took ~20 minutes of wall time on the schematic
  (run c4) against ~28 on the extracted bridge (run c2), on a shared machine.
- signoff/mismatch.toml: mm_trimmed_frac_count_error (trimmed.frac_count_error, at most 0.4 counts;
  the figure comes with track B's fractional count: until it is merged, the row fails as not
  measured) and mm_trimmed_one_die (trimmed.trim_check_ppm, at most 100 ppm, the bench's 1e-4).
- measure/mismatch_table.py OUT [OUT ...]: reads both folders; a row's column reads "not printed"
  when no sample printed its figure (frac_count_error before track B's merge), "none" for a sample
  without a value; either exits non-zero. Then the one-die check of each sample from its run log
  (trim_check_mu, mu_ideal, the difference, within 1e-4 or not), so that a sample whose check failed
  (its bench exited non-zero, no row judged) still shows its two ratios. Not run on a 30-sample run.

## Trap: a deck run by hand is not the deck signoff runs

- **Symptom.** The planted trim session, run by hand with `ngspice -b` on sample 1's header and
  cells, trimmed to 18/53 (mu 0.567925 at 25 C); the same deck (comments and include paths apart)
  under signoff trimmed to 18/56 (0.568102).
- **Cause.** signoff runs every simulation, a command bench's sessions too, with
  SPICE_USERINIT_DIR on its run's spice/ folder, whose .spiceinit sets `ngbehavior=hsa` among
  others ("Compatibility modes selected: hs a" in the log); by hand ngspice ran without a
  compatibility mode, which draws and evaluates the kit's expressions otherwise.
- **Fix.** A hand run of a deck that signoff wrote sets SPICE_USERINIT_DIR to that run's spice/
  folder. Figures from hand runs without it are not used here (the CPU comparison above was run
  with it).
