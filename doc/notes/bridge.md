# Bridge: corners, mismatch, steered RDAC and tap selection (design review F2, F7, F8, F9)

Notes of the corner closure of db_bridge, for the lead to fold into doc/review.md and
doc/failures.md. Every figure names the run that made it; "sim BENCH CORNER" is
`signoff sim signoff/dense-bridge.toml BENCH --corner CORNER` on this branch unless another
configuration is named.

## The split of the corner shift (for doc/review.md, F2 and F8)

Confirmed on this branch's bridge (the W 1 netlist, mid code 31/31, 25 C) with the benches'
deck benches/bridge_mm.sp under a scratch configuration (not committed) that adds corners with
one kit corner file swapped at a time (signoff sim ... bridge_mm --corner NAME, 25 C):

| condition | mu at 31/31, 25 C | shift from tt, 1.8 V |
|---|---|---|
| tt, 1.8 V | 0.7420 | |
| tt transistors, res high | 0.5760 | -0.166 |
| tt transistors, res low | 0.5743 | -0.168 |
| ss transistors, res nominal | 0.3988 | -0.343 |
| ff transistors, res nominal | 1.0849 | +0.343 |
| tt, 1.62 V | 0.7443 | +0.002 (a), 3.2e-4 from 1.98 V |
| tt, 1.98 V | 0.7440 | |

(a) the 1.62 and 1.98 V runs came after a value change of Rt (the fine mid code's injection,
+0.002 by hand); between them the supply moves mu by 3.2e-4 (~0.06 C), three times the first
cut's 1e-4: the switches' resistance (fine tree, RDAC gates) is now in the trim and DAC paths.

The kit's element values at 25 C (scratch deck, same corners), relative to tt:
res_generic_po W 1: +15.35 % (res high), -12.66 % (res low), +2.39 % (ss), -2.28 % (ff);
res_high_po W 1 L 2: +13.46 %, -14.11 %, -1.04 %, +1.07 %; res_high_po W 0.35 L 1.51 (the
first cut's Rd and Rt segments): +13.45 %, -14.11 %, -2.96 %, +3.15 %. So: the supply moves
almost nothing; either resistor corner moves the material ratio the same way (generic against
high_po +1.7 % at res high, +1.6 % at res low), -0.17 in mu; the transistor corner moves it by
+3.4 % (ss) and -3.3 % (ff), -0.34 and +0.34 in mu. The slow-cold and fast-hot corners combine
them: -0.51 and +0.18 (sim bridge_dc: -0.513 at ss_cold, +0.169 at ff_hot). The arms now put
the mid code at the centre: mu(31/31, 25 C) = 0.742 at tt, ~0.23 at ss_cold and ~0.92 at
ff_hot, around the trim target 0.568.

Mismatch (10 samples at tt, 25 C, bridge_mm, scratch run): mu(31/31) 0.7125 to 0.7809, mean
0.7414, sigma 0.025. Sizing of the coarse range: half-spread 0.34 plus a 30-sample spread of
~+-0.055 (2.2 sigma) is 0.40; with 20 % to spare, 0.48 in mu, against the range of ~+-0.49
(Rt_c = 10 half pieces).

## Design

- **Every resistor W = 1 um, one mix.** Rd, Rt, the coarse string's units and the fine
  rheostat's units are all built of res_high_po W 1 L 2 segments in series with one
  res_generic_po W 1 piece of 20.2 um a segment: half and half by resistance at 25 C. So every
  resistor that carries DAC or trim current has the same tc1, tc2 and corner shift, and the
  arms' mean's.
- **Trim of like resistors.** A tap's Thevenin resistance is in series with Rt. With a string of
  res_high_po units only (as the architecture first had it) that resistance has the body's TC,
  not Rt's: on the bridge DC deck (scratch deck, tt, 64-unit W 1 string of ~2.3 Mohm, tap 13,
  into ~0.9 Mohm of the half-and-half mix) the injected current moved by -0.43 % at -40 C and
  +0.51 % at 125 C relative to an ideal tap into the same Rt: ~0.3 C on the ~70 C trim term of
  code 12/31 against the 0.05 C row. The strings' units are therefore of the pieces' mix (a
  tapped string's step error is one unit's mismatch, ~0.5 % here, so the R4 concern does not
  arise).
- **Fine trim as a rheostat next to VSS.** Rt_f runs from VGP to tap F(k), k units of 2.06 kohm
  above VSS, through a 6-level NMOS tree with ~1.5 V of overdrive; Rt_fc (equal to Rt_f) from
  VDD_BR into VGP carries the same standing current VDD_BR/2/Rt_f the other way. The fine
  injection VDD_BR/2 (1/Rt_fc - 1/(Rt_f + k u)) is monotonic and a ratio of like resistors; no
  divider resistor Rx is needed.
- **Coarse tap selection.** The full-rail string is kept (the injection is (V_C - Vx)/(Rt_c +
  R_tap), zero at the mid code); codes 0..31 pass through an NMOS tree, 32..63 through a PMOS
  tree, and one NMOS and one PMOS of long L choose the half. At ss_cold (1.62 V, -40 C) taps
  within ~0.1 VDD of mid-rail see neither device on (body effect): those codes (about 26..37) are
  never needed at the slow corners, whose code lies ~17 coarse steps above mid. Their drift is
  printed (drift_28_31_c, drift_34_31_c), not bound.
- **Steered RDAC.** RdA (10 pieces) from VDD_BR and RdB (10 pieces) to VSS; four transmission
  gates at the virtual ground swap their far ends between VGP and VGN (gates straight from BS and
  BSB). The gates' resistance adds to Rd.

## The trim target and tt's curve

The trim target is a design constant, mu_target = 0.568 at 25 C (benches/bridge_tt.sp): it leaves
mu after trim ~0.035 inside 0.03 and 0.97 at both ends. The arms (Rp's unit length) put the mid
code 31/31 at the centre of the corners' spread at 25 C, so the slow corners need ~+0.34 and the
fast ~-0.34 of trim, and tt itself needs ~-0.17 (code 17/62): with a linear coarse range
symmetric about the mid code, tt cannot sit at the mid code and the range stay centred (tt is not
at the centre of the corners: -0.51 and +0.18). So tt's committed curve
(tables/bridge_tt.csv) is tt's mu(T) at the code that the same trim search finds at tt, not at
31/31; its value at 25 C is the target. Sized the other way (tt at 31/31 as the target) the coarse
range would need ~+-0.72 in mu, a coarse step of ~4.3 C and a fine step of ~0.1 C at best,
against trim_step's 0.1 C.

## Coarse steps and fine range

The coarse injection (V_C - Vx)/(Rt_c + R_tap) is not linear in the code: the string's tap
resistance R_tap is largest at the middle (a quarter of the string) and least at the ends, so the
end steps are ~1.3x the middle ones (string 0.92 Mohm, Rt_c 1.235 Mohm). The fine range must
cover the largest step 1.25 times in 63 steps, and the fine rheostat's own steps shrink ~18 % from
code 0 to 63: the largest fine step comes to ~0.09 C at 25 C for a coarse range of +-0.49 in mu.
A lower string resistance or a larger Rt_c would help; the first costs current (RDAC and trim
are at ~2.9 uA of 3 at tt), the second range.

## Results so far (each from `signoff sim signoff/dense-bridge.toml BENCH --corner C -j 1`)

- F7, rdac_cap at tt (0.25 pF per 2424 um^2 at both ends of every res_generic_po instance, BS
  held at 0 then at 1 through the wake): counts 94 and 93, fractional counts 93.139 and 93.164
  (fit residual 0.011 of a decision's step), rdac_count_shift = 0.025 counts (row: 0.2).
  The fractional count is the count over the first 127 intervals plus the integrator's change
  between the first and the last decision in units of one decision's step b, scaled to 128; a
  and b are fitted on the same conversion's steps (v_{k+1} - v_k = a - b d_k).
- F8, bridge_dc (trimmed at 25 C to mu_target 0.568, error against tt's curve): ss_cold
  +0.04 C at -40 C and -0.54 C at 125 C; ff_hot -0.25 C and +0.80 C: both 125 C figures miss
  0.5 C. ss_hot and ff_cold run the same deck at the same process, resistors and supply (the deck
  sets its own temperatures), so they give the same figures.
  Attempts: (1) W 0.35 segments replaced by the W 1 mix (the first cut's ff gain error was
  +1.5 %; now +0.8 %); (2) trees widened (PMOS W 32 -> 64, L 0.5 -> 0.35; NMOS W 8 -> 16): ss at
  125 C went from -0.31 to -0.54 C with the curve regenerated (the earlier figure was against a
  curve of the previous netlist); (3) a hand model of the kit's resistor equations (head without
  TC, body tc1 5.14e-4 tc2 1.22e-6, generic tc1 8.916e-4 tc2 8.443e-7, the corners' head, body
  and sheet factors) reproduces ff (+0.66 C at 125 C against +0.80 simulated) but gives ss
  -0.07 C against -0.54 simulated: the ss excess is not resistor physics; the coarse PMOS path
  (ss's code is 54/49) is the suspect (see F9). The ff residual comes from the res-low corner's
  head and body moving differently (head -12.5 %, body -14.8 %: Rn's TC falls); in the model a
  res_generic_po share of ~0.55 in Rd, Rt and the strings (0.50 now) brings both ss and ff to
  ~+0.47 C at 125 C: not simulated for lack of time.
- F9, bridge_codes: coarse path resistance against Rt_c's path at tt (25 C 1.8 V / -40 / 125 C):
  code 50/31 (PMOS) 1576 / 2096 / 1191 ppm, code 12/31 (NMOS) 712 / 556 / 933 ppm. At ss_cold
  with the earlier, narrower trees: term drift 0.64 C (50/31) and 0.31 C (12/31), fine codes
  0.03 and 0.02 C, fine range 1.357 coarse steps. The PMOS path is ~3x too resistive for 0.05 C
  at ss: next step pfet_01v8_lvt for the upper tree and its final switch, or fewer levels.

## Failures met (symptom, cause, fix)

- **Bridge DC operating points took 5 to 14 s each at ss_cold.** Cause: after a trim code change,
  nodes of the unselected tree branches are held only by switches in subthreshold; direct Newton
  needs 1,000+ iterations and ngspice then falls back to gmin stepping (~8 ms an iteration, the
  load of ~5,300 res_high_po instances dominating). Tried: KLU (no change), rshunt = 1 Tohm
  (1.2 s an OP but each of ~11,000 resistor nodes leaks ~1 pA: mu moved by ~5e-4, ~0.1 C, so
  rejected), rshunt = 1e14 and 1e16 (no gain), gmin = 1e-10 (4 to 11 s), optran (3 to 4 s).
  Kept: itl1 = 1000 (no gmin stepping at tt); the benches keep their operating points few.
- **A garbled F9 bench.** ngspice's compose reads a negative list entry as a subtraction, so a
  list of densities with negative entries (mu at code 0 at ss) lost elements. Fix: list entries
  are read in place ($mulist[i] in parentheses).
- **`$&vector` keeps 6 significant digits.** Values handed between operating points as variables
  are densities (~0.5, 1e-6 resolution) or currents, never offsets added to them.
