# Noise deck and transient decks: speed and convergence (design review F4, F6)

Notes of the noise and transient-speed work for the lead to fold into the design failures.
Runs named here: **N0** the noise deck as it was (commit 8acdd9b), `signoff sim
signoff/dense-bridge.toml noise --corner tt` and the same deck by hand at ff_hot (signoff's run.sp
header, start-up file and cells; "by hand" below); **N3** the new deck, `signoff sim
signoff/dense-bridge.toml noise --corner tt,ss_cold,ss_hot,ff_hot,ff_cold` (2026-12-21, branch
noise); **T0** `signoff sim signoff/long.toml typical --corner tt` before any change.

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
- **10 points a decade** (was 20): on N0's density plot at tt, every other point gives the chopped
  figure to 0.01 % and the unchopped one to 0.2 % (measure/post_noise.py on the decimated plot).

| corner | N0 noise_c_rms (mC) | N3 noise_c_rms (mC) | N3 sens (nA/C) | N0 sens | N3 wall |
|---|---|---|---|---|---|
| tt | 4.3032 | 4.2638 | 3.8973 | 3.8975 | see below |
| ss_cold | not measured (railed) | 4.1301 | 3.4239 | | |
| ss_hot | | 7.3418 | 2.3729 | | |
| ff_hot | (by hand, below) | 5.0334 | 3.9615 | | |
| ff_cold | | 2.8252 | 5.6399 | | |

At tt the chopped figure moved by -0.9 %, the unchopped one by -0.2 % (29.467 to 29.413 mC), the
white one by -0.03 %, the sensitivity by -0.003 %: the input pair now sits at the bridge's common
mode, as in the modulator, instead of 20 mV above it; the frequency grid accounts for 0.01 %.
N3 took 7.8 min of signoff for the five corners (7.5 CPU-minutes with the extraction); by hand the
new deck took 88 s at tt and 124 s at ss_cold (against 7.5 min at tt for N0).

## Transient decks
