# model: the real-number model of the modulator and its extraction

The architecture, Model, and the design review R2, R6, R7 describe what it is for. Files:

| file | what it is |
|---|---|
| `extract.sp` | the extraction session's circuit and analyses: the five leaves once (one die), the bridge's nodes held together by a differential current (their common mode their own) or freed to a DC servo, one DC sweep of an index source a temperature, an AC point at 25 C |
| `extract.py` | writes the session's tables and deck, runs ngspice once, checks its log (transient-op fallback, gmin or source stepping failures, timestep, singular matrix: each stops the run) and every extracted value against a stated range (`RANGES`), and returns the die's parameters |
| `db_model.sv` | the modulator, cycle-based and real-valued: charge balance at the bridge's nodes each decision interval, the integrator with its leak (A0 and the nodes' conductance) and its input's swing, the comparator, the sinc1 count (its header gives the equations) |
| `run.py` | the model bench (`[[bench]] model` in signoff/dense-bridge.toml): the session, `model_params.json` in the run folder, then the model's conversions on that die: the production trim (trim/db_trim.py itself, step by step on the model's counts) and every model row |
| `agreement.py` | the agreement bench: the session at the conversion's temperature alone, a 128-cycle transistor conversion of the same die at tt's trim code 26/41 (benches/include/conversion.sp, as benches/trimmed.py runs it), and the model's 128 cycles beside it |
| `fit.json`, `fit.py` | the fixed second-order fit (the trim's part of the issue: its generator says how it is made) |

## What the session takes from the die

At every temperature of the grid (-40, -10, 25, 60, 95, 125 C; the temperature read back from a
probe resistor and printed):
- the differential current into the nodes at the mid code 31/31 with BS = 0 and BS = 1 (the arms,
  the mid code's trim and the RDAC as the netlist gives them; the RDAC's step is their difference),
  with the nodes held together (V(VGP) = V(VGN)) by a differential current, their common mode left
  to the bridge as in the modulator, and the integrator's outputs at VDD/2, so the integrator's
  inputs draw what they draw in the modulator (their leakage is read apart on ammeters);
- the nodes' differential conductance (the same with the nodes 1 mV apart);
- the trim's currents at the coarse codes 0, 16, 32, 48, 63 (fine 31) and the fine codes 0, 63
  (coarse 31); at 25 C all 64 coarse and 64 fine selections, and four mixed codes on which the
  coarse and fine terms are checked to add (`superposition_c`, in C at 25 C);
- the integrator: its input with the outputs servoed together, CHOP held at 0 and at 1 (the
  chopped residual is their mean), and with the outputs 0.4 V apart (A0);
- at 25 C, one AC point at 100 kHz: the OTA's gain there (GBW) and Cint (at tt they moved 1.1 %
  from -40 to 125 C in a first session that took them at -40, 25 and 125 C).
The bias block's current and the OTA's output levels are printed and checked.

A mismatch sample's session (signoff sets its seed) takes the 25 C part alone, and the mid code's
two points at 30 C for the die's slope: the specification's mismatch rows (trim_error_mismatch,
trim_step_mismatch, untrimmed_offset_mismatch) are all at the trim temperature, and the whole grid
costs ~2.5 times the CPU (see signoff/pending, ci_cpu_budget).

## What it does not take (yet)

- The comparator's offset: it needs a transient of the whole die (minutes per microsecond on the
  extracted bridge); a first-order loop absorbs it (it moves the integrator's state, not the
  density), and the model runs with 0. A test (`tests/test_model.py`) shows the density does not
  move with it.
- The input pair's nonlinearity (design review R6): the model takes the linear part of the input's
  transfer, the swing per ampere of ramp 1/(2 pi GBW Cint); a linear swing scales both phases' net
  currents alike and leaves the density, so only the nonlinearity would move it. The agreement
  rows at -40 and 125 C (signoff/long.toml) are the check.
- The DAC's charge per run of ones (design review G5): the model's RDAC is the static step, so the
  pattern-dependent loss that the trimmed conversion's fractional count shows is not in the model.

Rules already fixed for it:
- The extraction takes each mismatch sample's integrator OTA input offset (and its drift over the
  temperature grid) as a block parameter.
- Own row (unlocked), from the second review of the plan: each mismatch sample is trimmed at 1.8 V
  and 25 C, then measured at 1.62 V and 1.98 V from -40 to 125 C; its inaccuracy is held to the
  specification's 2.5 C. An OTA offset shifts mu by about (Rd/R_arm) Vos/VDD, which is not
  ratiometric, so this is the row that sees it.
- The fault of the design review R7 (5 nA into VGP above 100 C) must fail inaccuracy at ss_cold as
  well as at ff_hot.

## The fixed fit (built)

`model/fit.json`, generated by `model/fit.py` (`make fit`) from tt's committed curve
(tables/bridge_tt.csv, mu at tt's trim code 26/41 every 5 C from -40 to 125 C): T = c0 + c1 mu +
c2 mu^2, minimax over the curve's 34 points with zero error at 25 C (the 25 C point fixes c0; the
least largest error over (c1, c2) is a linear programme solved exactly on its three-point sets).
From the curve committed on 2026-12-21: c0 = 139.2458, c1 = -215.1256, c2 = 24.6308; worst
residual +0.205 C at -40 and 75 C and -0.205 C at 125 C (the architecture's budget line, curvature
after the fixed fit, is 0.3 C). The model reads c0, c1, c2 from this file, as `make trim` does
(trim/db_trim.py, through fit.load and fit.inverse); tests/test_fit.py checks that the committed
file is what the generator gives from the committed curve and that a short or garbled curve is
refused.
