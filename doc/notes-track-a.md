# Notes of track A (issue 13, parts 1 to 3): the coarse trim, the range, the layout

Failure notes for the lead to fold into doc/failures.md (db_bridge), newest last. Figures are
from scratch runs on the schematic bridge (plain ngspice decks under /tmp, one corner each, the
kit's files as `signoff sim` writes them, the bridge through db_pdsw as in the new fixture), unless
a note names a `signoff sim` run.

## The nine combinations of transistor and resistor corners (G1)

mu(31/31) at 25 C, 1.8 V, on the first cut of the new coarse trim (two shared rheostats, below;
the arms at lu 98.65), against tt with nominal resistors (0.7371):

| transistors \ resistors | low | nominal | high |
|---|---|---|---|
| ss | -0.515 | -0.345 | -0.513 |
| tt | -0.170 | 0 | -0.168 |
| ff | +0.173 (ff_low 0.9080) | +0.341 | +0.173 |

Spread -0.515 to +0.341 about tt (the review's -0.51 to +0.34): its middle is -0.087 and its
half-spread 0.428, so the arms put tt's mid code at the target + 0.087 and the coarse range is
sized to ~+-0.6 about the mid code (0.428 and the 5.4-step margin rows at ~0.019 a step, 0.53,
with room for the 30 samples at tt, where the target sits in the middle).

## Coarse trim, attempt 1: two shared rheostats tapped by four trees (not kept)

- Symptom: at tt, 125 C, every coarse term shrank by ~5.4 % against 25 C: 6.82 C at code 0/31,
  4.80 C at 4/31 (bridge_codes on the schematic, `signoff sim ... bridge_codes --corner tt
  --schematic`, this track's first run); -40 C moved them by only 1.5e-4 in mu (~0.03 C), so
  the path resistance was not the cause.
- Design: a rheostat string of 63 units next to VSS and its mirror next to VDD_BR, each carrying
  only its paths' currents; VGP drew from tap L(k) through a 64:1 NMOS tree and Rt_c and took
  from U(63-k) through a PMOS tree, VGN the mirror; every tap within ~0.45 V of its rail, no
  common-mode current at the nodes (by symmetry), supply 16.40 uA at tt. Trees NMOS W 8,
  PMOS W 24 at L 0.15 (504 MOS).
- Cause: the trees' junctions (126 devices on each pair of trees, ~1,200 um^2 of n+ on the lower
  string and ~3,500 um^2 of p+ on the upper) leak at 125 C into the strings' taps; a rheostat's
  far end floats, so what leaks beyond the selected tap flows into the path (~46 nA of
  differential current at code 0). With the junctions' areas set to zero the shrink fell to
  ~1.1 % (the rest subthreshold leakage of the off devices). No width meets both ends: the
  junctions scale with W, the path's resistance at -40 C with 1/W.
- Fix: the taps and the trees go; see attempt 2.

## Coarse trim, attempt 2: four binary rheostats with bypass switches

- Design: each of the four paths is its own rheostat of 63 units at its rail, in segments of 1, 2,
  4, .., 32 units, each bypassed by one switch (NMOS next to VSS, PMOS next to VDD_BR): six
  switches a path instead of a 126-device tree, so ~20 times less junction on the path's nodes.
  Rt_c 7 half pieces, unit 5 segments + res_generic_po L 101 (range ~+-0.61), supply 17.16 uA
  at tt.
- Figures (tt, 1.8 V; term drift from 25 C in mu and in C at tt's slope): switches W 12/36 L 0.15:
  code 0/31 -0.00013 (0.02 C) at -40 C, -0.0042 (0.90 C) at 125 C; 63/31 +0.00007, -0.0061
  (1.31 C). W 6/18: 0.03, 0.44 C; 0.02, 0.69 C. W 12/36 with the junctions' areas set to zero:
  as with them (-0.0047 at 0/31); W 24/72 L 0.3 (the same on-resistance): +0.0012 (0.26 C) and
  -0.0003 (0.06 C) at 125 C.
- Cause: subthreshold leakage of the off bypass switches across their segments at 125 C: the
  lowest switches have their source at the rail and VGS = 0 (the leak halves with W and falls
  ~20x at twice the length with the same W/L); the junctions move the terms less (~0.13 C at W 12).

## Coarse trim, attempt 3: the rheostats' feet lifted off the rails (kept)

- Fix of attempt 2: 2 of each Rt_c's 7 half pieces moved between the rail and the rheostat's foot
  (db_bridge_rt0). Every switch node then sits 0.13 to 0.4 V from its rail, and an off switch
  has its gate at least 0.13 V beyond its source. The on switches keep VGS (VSG) >= ~1.1 V at
  1.58 V.
- Figures (schematic scratch runs, drift from 25 C 1.8 V): W 12/36: tt 0.02 C at -40 C, 0.05 and
  0.06 C at 125 C (codes 0/31 and 63/31); ff, low resistors, 1.98 V: 0.04 C at most. W 6/18: tt
  0.03/0.04 C; ss, high resistors, 1.62 V: 0.07 C at -40 C, 0.13 C at 125 C, and 0.05 C at 25 C
  from the supply alone (the switches' resistance). W 24/72 L 0.3 (the same on-resistance, twice
  the junction): 0.11 and 0.16 C at tt, 125 C, so with the feet lifted the junctions, not the
  subthreshold current, are what leaks.
- What is left, two parts. (1) At 125 C the switches' resistance rises (NMOS six in series W 12:
  0.44 to 0.60 kohm, ss) and the mid code 31/31 has four switches fewer in series in each path
  than codes 32 to 63 and four more than 0 to 30 have at most: the codes above the middle move
  together (W 8/24 at tt: +0.00035 in mu at every code from 32 to 60 against +0.0001 below;
  bridge_codes on the schematic, 0.087 C at 48/31). (2) At ss, -40 C, 1.62 V every coarse term grows
  by ~0.1 %, as a gain (-0.00055 at 0/31, +0.0005 at 56/31, proportional to the term): the trim
  paths' own resistors and currents keep their ratio to 1e-5 there (node voltages read at code 0:
  each path's current in units of its rail part the same at 25 C and -40 C to 4e-4, the PMOS's
  on-resistance), so the change is the RDAC step's, i0 - i1, which the terms are divided by: the
  RDAC's transmission gates sit at mid-rail (track B's part) and their resistance in series with
  Rd rises at ss, -40 C, 1.62 V (inferred, not measured on the gates).
- The fine trim's tree (W 4) leaked into its string at 125 C (31/0 moved 0.063 C at ff, low
  resistors, 1.98 V); at W 1 0.039 C. Its rail part (2 half pieces of Rt_f between VSS and F0)
  made no difference there (0.057 C without it at W 4): its junctions, not subthreshold current.

## Switch widths (attempt 3's sizing)

On the extracted bridge, `signoff sim signoff/dense-bridge.toml bridge_codes --corner tt` with the
coarse switches at W 12/36 and Rt_f 12 half pieces (this track's run, not kept): term_drift_c
0.122 C at 48/31, every code from 32 to 63 0.06 to 0.12 C, 0 to 28 0.015 to 0.05 C, fine
range 1.50. The same bench on the schematic at W 8/24: 0.087 C at 48/31 (0.06 to 0.09 above
the middle), ss_cold 0.14 C at 32/31 (125 C) and 0.09 C at 0/31 (-40 C). The codes above the
middle move with W, so at tt and 125 C the junctions rule; at ss, -40 C the gain change of the
RDAC step (above) and the switches' resistance. W 8/24 kept.

## The fine range against trim_step

With Rt_f = Rt_fc = 12 half pieces the fine range was 1.51 of the largest coarse step (0.0221, at
the range's ends; 0.0188 at the middle; tt, schematic), but its largest step ~0.00057 in mu,
~0.106 C at tt's slope at 25 C, past the specification's trim_step (0.1 C; judged by the model,
not built). Back at 13 half pieces (as before this track): ~1.3 of the largest coarse step and
~0.09 C. The margin of the fine range row is then ~4 %; a smaller coarse step would widen it
(the coarse range is ~+-0.60 against the ~0.53 that the nine combinations and the 5.4-step rows
need), not tried.

## Figures on the extracted bridge (commit 8cc6c36)

See doc/bridge.md, Results of the binary rheostats, for the table (bridge_dc at tt, ss_cold,
ff_hot and the six crossings; bridge_codes at tt and ss_cold). In short: the trim target's
margins hold at all nine combinations (least 9.9 steps at the low end, ff with nominal resistors,
and 10.7 at the high end, ss with high or low resistors; the rows ask 5.4); supply 17.05 uA at tt;
fine range 1.292 (tt) and 1.295 (ss_cold) coarse steps; bridge_trim_term_drift still missed,
0.088 C at tt (48/31) and 0.140 C at ss_cold (32/31), with every code in it now (0 to 60 by
fours, 63, 28, 34, 31/0, 31/63); bridge_trim_err_hot +0.583 C at ff_hot (+0.778 before), and
+0.671 and +0.924 C at tt and ss with low resistors (design review G3). Timing (this machine,
shared): bridge_dc 2 min 36 s at tt, bridge_codes 8 min 19 s at tt (23 codes, 72 operating
points at tt, 96 at the other corners, against 13 codes and 42 and 56 before; the former
bench's time at tt was not measured by this track).

## Still missed: bridge_trim_term_drift (three attempts of this track, above; four before)

Best figures, on the extracted bridge of commit 8cc6c36 (bridge_codes, this track's runs
r_codes_tt, r_codes_corners, r_codes_crossed3): 0.088 C at tt (48/31), 0.140 C at ss_cold
(32/31), 0.062 C at ff_hot (0/31), 0.098 C and 0.077 C at tt with high and with low resistors
(48/31), against 0.05. Every code now in the row (0 to 60 by fours, 63, 28/31, 34/31, 31/0,
31/63); the mid-rail codes no longer stand out. Not tried: a coarse step split so that the mid
code does not sit at the MSB's transition (e.g. the mid code's paths at 31.5 units by a half
unit in each path), longer feet (more of Rt_c at the rail, less overdrive), the RDAC's gates'
share at ss, -40 C (track B's part).

## The drawn bridge's row and the header

- Symptom: `signoff run signoff/db_bridge.toml` ended SIGNOFF FAIL, spec: "drawn_mu_25: db_pdsw
  has no layout yet; met on the schematic".
- Cause: with the bridge fixture feeding VDD_BR through db_pdsw, layout_dc needed db_pdsw, which
  was listed there as a schematic-only cell; the drawn block's configuration holds one row on
  that block alone, and a cell without layout fails it.
- Fix: layout_dc feeds the bridge from VDD directly again; the fixture's sources and the bridge
  moved to benches/include/bridge_core.sp, which bridge_fixture.sp (with the header, for the
  macro's rows) and layout_dc.sp (without) include. bridge_tt re-run through the split fixture
  gave tables/bridge_tt.csv's 34 points to the last digit; signoff run: SIGNOFF PASS.
