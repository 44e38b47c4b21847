# Noise deck and transient decks: speed and convergence (design review F4, F6)

Notes of the noise and transient-speed work for the lead to fold into the design failures.
Runs named here: **N0** the noise deck as it was (commit 8acdd9b), `signoff sim
signoff/dense-bridge.toml noise --corner tt` and the same deck by hand at ff_hot (signoff's run.sp
header, start-up file and cells; "by hand" below); **N3** the new deck, `signoff sim
signoff/dense-bridge.toml noise --corner tt,ss_cold,ss_hot,ff_hot,ff_cold` (2026-12-21, branch
noise); **T0** `signoff sim signoff/long.toml typical --corner tt` before any change; **W2**
`signoff sim signoff/dense-bridge.toml wakeup powerdown --corner tt,ss_cold,ss_hot,ff_hot,ff_cold`
(the wake-up deck at 200 ns, powerdown with Gear's method; stopped after powerdown at ss_cold);
**P3** `signoff sim signoff/dense-bridge.toml powerdown --corner tt,ss_cold,ss_hot,ff_hot,ff_cold`
with a nodeset on the comparator's latch (stopped during ff_hot). Runs "by hand" ran ngspice on
signoff's run.sp with its header, start-up file and cells, one thread.

## Noise deck

Profile of N0 at tt (wall times from ngspice's log, one thread, machine shared by four workers):
set-up (parsing two extracted bridges: the bench's and the sensitivity copy) 23 s; six operating
points (the gate's `op`, the one `noise` solves afresh, four for the sensitivity), each ~12 s of
analysis set-up, ~10 s of Newton iterations that fail, then 20 to 50 s of gmin stepping; the noise
analysis itself (121 frequencies) 11 s. The run took 7.5 min of ngspice (9.7 min with signoff's
extraction); ~85 % of it was operating points.

- **Symptom: the operating point railed at ss_cold on the extracted bridge** (outputs ~1.04 V
  apart). Cause: the 1 TH inductors across Cint tie the inputs' common mode to the outputs'
  (VDD/2, ~20 mV above the bridge's own), so the DC solution fights the bridge; gmin and source
  stepping fail and the transient fallback cannot move the inductors' currents (the same as
  ota_loop's first cut, doc/failures.md). Fix: ota_loop's DC servo (the outputs' difference,
  low-passed, drives a floating current into VGP and out of VGN), with a time constant of 1e11 s
  so that its admittance at 1 Hz (1.6e-14 S) is 0.07 % of Cint's (the inductors' was 0.7 %). It
  converged at all five corners in N3 (outputs 0.01 to 0.12 mV apart, CM 1.9 to 2.6 mV).
- **The sensitivity's four operating points could not be chained.** A DC sweep (the copy's BS,
  then the temperature) fell back to a whole operating point at every point, by hand at ss_cold:
  neither the BS step nor a 10 C step converged from the point before, even with 200 Newton
  iterations (itl2). Two copies (BS = 0 and 1) to avoid the BS step made it worse: three extracted
  bridges took 144 s to parse against 68 s for two (by hand, ss_cold, machine loaded).
- **Fix: no copy.** After the noise analysis, switches (1 mohm / 1e15 ohm, open in the noise
  analysis) hold VGP and VGN at VDD_BR/2 and the outputs at VDD/2, as the conversion decks' ideal
  ratio does, and one DC sweep (BS, temperature) reads the bridge's currents. One bridge parses in
  ~15 s, an analysis starts in ~1 s instead of ~12 s, and each of the sweep's points (still solved
  by gmin stepping) takes ~10 s.
- **The gate reads the noise analysis's own operating point**: probe diodes (reverse-biased,
  is = 1e-30, no capacitance) at OUTP, OUTN and VDD keep their junction voltages from the
  operating point, and `@d[vd]` reads them after `noise` (checked by hand on a small deck: the
  value follows the noise analysis's operating point, not an earlier `op`). The separate `op`
  is gone.
- **gmin stepping from the start** (`.option noopiter`): every operating point of N3 first spent
  100 Newton iterations that failed (4 to 16 s). By hand with noopiter: ss_cold 59 s, tt 46 s for
  the whole deck, the same operating points (0.0349331 and 0.0530441 mV apart) and figures to
  5e-6 (4.13011 and 4.26376 mC); checked at the five corners by run N4 (below).
- **10 points a decade** (was 20): on N0's density plot at tt, every other point gives the chopped
  figure to 0.01 % and the unchopped one to 0.2 % (measure/post_noise.py on the decimated plot).

| corner | N0 noise_c_rms (mC) | N3 noise_c_rms (mC) | N3 sens (nA/C) | N0 sens (nA/C) |
|---|---|---|---|---|
| tt | 4.3032 | 4.2638 | 3.8973 | 3.8975 |
| ss_cold | not measured (railed, last session) | 4.1301 | 3.4239 | |
| ss_hot | | 7.3418 | 2.3729 | |
| ff_hot | 5.0389 (by hand) | 5.0334 | 3.9615 | 3.9615 |
| ff_cold | | 2.8252 | 5.6399 | |

At tt the chopped figure moved by -0.9 %, the unchopped one by -0.2 % (29.467 to 29.413 mC), the
white one by -0.03 %, the sensitivity by -0.003 %; at ff_hot -0.1 %, -0.2 % (34.511 to 34.455 mC),
0.00 % and 0.00 %. The input pair now sits at the bridge's common mode, as in the modulator,
instead of 20 mV above it; the frequency grid accounts for 0.01 %. The old deck at ff_hot by hand
took 487 s.
N3 took 7.8 min of signoff for the five corners (7.5 CPU-minutes with the extraction); by hand the
new deck took 88 s at tt and 124 s at ss_cold (against 7.5 min at tt for N0). **N4** (the same with
noopiter, `signoff sim signoff/dense-bridge.toml noise --corner tt,ss_cold,ss_hot,ff_hot,ff_cold`,
2026-12-21) gave every figure of N3 again (tt 4.26376 mC; 2.8252 to 7.3418 mC) in 4.6 min of
signoff, 4.3 CPU-minutes with its ~1.3-minute extraction: ~36 s a corner, against N0's 493 s run
folder at tt (9.7 min of signoff, 9.0 CPU-minutes).

## Transient decks

Profile of the wake-up deck at tt by hand (ngspice's `rusage all`; W0, the deck as it was): set-up
25 s (loading 3.6 s, subcircuit and parameter expansion 13.9 s, parsing 7.5 s: ~355,000 lines
after expansion); transient 182 s: 3,109 time points (2,660 accepted, 449 rejected), 10,633
iterations; matrix load 116 s (~11 ms an iteration: ~12,000 resistors and ~19,000 capacitors of
the extracted bridge and the kit's resistor models, ~400 BSIM4 devices), factor 28 s, solve 7 s,
truncation error 16 s. The time points follow the logic edges: ~97 a microsecond, ~20 an edge
(inside each 1 ns ramp of the clock source and the digital-to-analog bridges, then doubling from
~0.03 ns back to the maximum step after it), and the rejected points are XSPICE's event steps.

| wake-up at tt, by hand | points | wall | t_wake_us | i_active_ua | d_vbn/d_vbp/d_cm (mV) | latch_v |
|---|---|---|---|---|---|---|
| W0 as it was (trtol 1, max step 50 ns) | 3109 | 203 s | 11.2032 | 30.6497 | 0.0053/0/0.4328 | 0.999997 |
| trtol 7 | 3109 | 203 s | 11.2032 | 30.6497 | same | same |
| itl4 30 | 3109 | 193 s | 11.2032 | 30.6497 | same | same |
| method gear | 3979 | 231 s | 11.2032 | 30.6482 | 0.0070/0.0002/0.5408 | 1 |
| bypass 1 | 3151 | 187 s | 11.2035 | 30.6496 | 0.0934/0.1076/0.8354 | 1 |
| max step 200 ns | 2896 | 167 s | 11.2032 | 30.6496 | 0.0059/0.0005/0.4328 | 1 |
| max step 200 ns, minbreak 2 ns | 2896 | 162 s | same | same | same | same |
| max step 1 us | 2895 | 166 s | 11.2032 | 30.6496 | 0.0059/0.0005/0.4323 | 1 |

ngspice sets trtol to 1 in any deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A'
devices" in its log), so the decks' `.option trtol=1` and trtol 7 give the same points;
Newton's limit does not cause the rejections, gear takes more points and device bypass moves the
checks; only the maximum step removes points (between edges), and beyond 200 ns nothing more.

The trimmed/typical conversion (benches/include/conversion.sp, `make typical`'s deck at tt, 31/31)
by hand, ngspice's `rusage all`:

| conversion at tt | points (accepted) | iterations | wall / user | count | ideal_count | count_error | swing_mv | settle ppm |
|---|---|---|---|---|---|---|---|---|
| T0 through signoff (as it is) | 14811 | | 1159 s run folder, 18.8 CPU-min with extraction | 94 | 93.8469 | 0.153144 | 24.3924 | 6.69636 |
| C0 by hand, as it is | 14811 | 63153 | 998 s / 919 s | 94 | 93.8469 | 0.153144 | 24.3924 | 6.69636 |
| C1 by hand, max step 200 ns | 13766 | 60973 | 896 s / 880 s | 94 | 93.8469 | 0.153109 | 24.3947 | 4.55628 |

C0 reproduces T0 to every digit. C1 saves 4 % of CPU time, keeps the count, the ideal count and the
swing (to 0.01 %), but its bit-stream swaps decisions 80 and 81 (10 for 01): kept as it is (50 ns).
Where the time goes: 9,257 of C0's 14,811 steps are shorter than 1 ns and 10,773 lie within 30 ns
after a CLK edge (~36 points an edge): the clock source's 1 ns ramps, then the controller's outputs
through the digital-to-analog bridges 1 ns later (CMP_CLK, CHOP and the thirteen COUNT bits that
only feed the Bcount readout), each edge pair restarting the step at a tenth of the ramp. None of
this is a simulator option; the levers are in benches/include/ctrl.sp (not this helper's file):
e.g. reading COUNT once after READY instead of through thirteen 1 ns bridges all along the
conversion, and fewer analog ramps from the controller.

## Power-down deck

- **Symptom: the powerdown deck did not finish at tt.** `signoff sim signoff/dense-bridge.toml
  powerdown --corner tt` (2026-12-21, with the other short decks): "ngspice had not finished after
  30 minutes", so the row powerdown_current read not measured at tt. By hand, the same deck
  finished in 97 s at ff_hot (2,138 points; i_pd_na 2.55983, as run A's 2.56) and 111 s at ss_cold.
  Gear's method finished at tt (108 s) and ff_hot (130 s) but took 23 minutes at ss_cold (run W2):
  the slowness moved with the corner and the method. The same deck cut at 9 and at 12 us (trapezoidal, tt) ran over
  2.5 and 7 minutes (stopped), where the wake-up deck covers 30 us in ~3 minutes: the crawl starts
  within 1 us of EN's fall (8 us).
- **Open: cause not found; the deck is left as it was.** A lead: the DC point leaves the
  comparator's SR latch metastable (BS = BSB = 0.735 V, the NOR latch's inner nodes both at
  1.785 V, at tt: the initial transient solution of run T0); the wake-up and conversion decks
  resolve it at the first decision (12.5 us), but this deck aborts the wake-up at 8 us, before any
  decision. `.nodeset v(bs)=0 v(bsb)={vdd}` (trapezoidal rule) then finished at tt in 92 s by hand
  and at ss_cold in signoff (run P3, 0.146953 nA, as before), but at ss_hot the transient stopped
  at 1 ns ("Timestep too small", node vsin#branch) and at ff_hot it ran over 7 minutes where the
  deck as it was took 97 s; with the latch's inner nodes set as well (q1, qb1 at VDD) ss_hot ran
  over 6 minutes (by hand, stopped). Each change moved the slow corner: nothing here is robust, so benches/powerdown.sp
  is unchanged. Next: save the time points of a slow run (wrdata of time) to see which node holds
  the step, or take the power-down state after a real decision (EN falling after the first
  decision instead of at 8 us), which the deck's purpose (an abort during wake-up) would have to
  allow.

| powerdown by hand | points (rejected) | wall | i_pd_na | pdsw / bias / int / cmp (nA) |
|---|---|---|---|---|
| tt, as it was (signoff) | | over 30 min, stopped | not measured | |
| tt, Gear | 2326 (142) | 108 s | 0.185443 | 0.00631 / 0.01437 / 0.13964 / 0.02512 |
| tt, nodeset on BS/BSB | 2177 (104) | 92 s | 0.185733 | 0.00631 / 0.01437 / 0.13992 / 0.02513 |
| ss_hot, nodeset on BS/BSB (P3) | | stopped at 1 ns | not measured | |
| ff_hot, nodeset on BS/BSB (P3) | | over 7 min, stopped | | |
| ss_cold, as it was | 2109 | 111 s | 0.146953 | 0.00407 / 0.01207 / 0.11004 / 0.02078 |
| ss_cold, Gear (run W2) | | 23 min | 0.146587 | 0.00407 / 0.01207 / 0.10961 / 0.02084 |
| ff_hot, as it was | 2138 (80) | 97 s | 2.55983 | 0.366236 / 0.283034 / 1.65605 / 0.254513 |
| ff_hot, Gear | 2253 (117) | 130 s | 2.55979 | 0.366236 / 0.283034 / 1.65603 / 0.254492 |

## The other CI decks at tt

`signoff sim signoff/dense-bridge.toml ota_loop integrator comparator bias powerdown ctrl_cosim
--corner tt` (2026-12-21; wall times from the process list and the run folders, machine loaded,
two runs at a time at the end): ota_loop ~3 min (106 s by hand), integrator ~3 min, bias ~1.5 min,
comparator ~40 s, ctrl_cosim 2 s, powerdown stopped at 30 min (above). Not changed. By hand,
ota_loop with `.option noopiter` took 81 s at tt with every figure equal (pm_deg 61.8911, ugf
7.13962 MHz, the operating points to the last digit), but it was not tried at ss_cold nor under
the planted fault no_miller (which reruns ota_loop at every corner), so it is not in the deck.
chop_mismatch (30 samples) was not profiled in this session.
