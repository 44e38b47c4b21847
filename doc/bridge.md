# db_bridge: design notes of the corner closure

How the bridge was closed over corners and mismatch (design review F2, F7, F8, F9): the split of the
corner shift, the design choices, the trim target, the trim's steps, and the figures of the bridge's
own benches. Every figure names the run that made it: "sim BENCH CORNER" is `signoff sim
signoff/dense-bridge.toml BENCH --corner CORNER` of 2026-12-20 on the netlist named (commits of the
bridge's branch, merged). The sign-off run's figures are in the README.

## The split of the corner shift (F2, F8)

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
- **Coarse tap selection, into both nodes.** The full-rail string is kept. Code k selects V_C =
  C(k+1) into VGP through one Rt_c and its mirror C(63-k) = VDD_BR - V_C into VGN through another
  (the same trees with each bit's lines swapped), so the injection is 2 (V_C - VDD_BR/2)/(Rt_c +
  R_tap), zero at the mid code, and the two currents cancel in common mode at every code: the
  nodes stay at VDD_BR/2, as the architecture's Principle takes them (a selection into VGP alone
  moved them by up to 15 mV and cost the trimmed conversion 2 to 4 counts: doc/failures.md, The
  trimmed conversion's common mode). Each Rt_c is twice the single one's (20 half pieces), so the
  range is the same. Codes 0..31 pass through an NMOS tree, 32..63 through a PMOS tree, and a
  T-switch of each type chooses the half. The trees are narrow minimum-length devices (NMOS W 4,
  PMOS W 8, L 0.15): at 125 C their junctions leak into the string's taps and bow it outward,
  which raises every coarse term, and wider trees (W 64 L 0.35 PMOS) made that ~0.6 C at tt. At
  ss_cold (1.62 V, -40 C) taps within ~0.1 VDD of mid-rail see neither device on (body effect):
  those codes (about 26..37) are never needed at the slow corners, whose code lies ~17 coarse
  steps above mid. Their drift is printed (drift_28_31_c, drift_34_31_c), not bound.
- **Steered RDAC.** RdA (10 pieces) from VDD_BR and RdB (10 pieces) to VSS; four transmission
  gates at the virtual ground swap their far ends between VGP and VGN. The gates' resistance adds
  to Rd. The gates are driven by four lines (db_bridge_gdrv: an inverter on VDD_BR from BS or BSB
  with one strong and one weak W 0.42 L 16 device, and a MOS capacitor on the line): each switch
  closes on a fast edge and opens on a ~2 mV/ns ramp, so the new path is made before the old one
  breaks and the DAC current moves over ~0.1 us instead of in one edge (design review F5: the
  integrator's input swing 20.9 to 28.4 mV -> 4.8 to 7.7 mV; doc/failures.md, The RDAC edge). The
  lines carry no DC current: bridge_dc's figures are unchanged.

## The trim target and tt's curve

The trim target is a design constant, mu_target = 0.568 at 25 C (benches/bridge_tt.sp): it leaves
mu after trim ~0.035 inside 0.03 and 0.97 at both ends. The arms (Rp's unit length) put the mid
code 31/31 at the centre of the corners' spread at 25 C, so the slow corners need ~+0.34 and the
fast ~-0.34 of trim, and tt itself needs ~-0.17 (code 19/39 since the mirror selection, 17/63 before): with a linear coarse range
symmetric about the mid code, tt cannot sit at the mid code and the range stay centred (tt is not
at the centre of the corners: -0.51 and +0.18). So tt's committed curve
(tables/bridge_tt.csv) is tt's mu(T) at the code that the same trim search finds at tt, not at
31/31; its value at 25 C is the target. Sized the other way (tt at 31/31 as the target) the coarse
range would need ~+-0.72 in mu, a coarse step of ~4.3 C and a fine step of ~0.1 C at best,
against trim_step's 0.1 C.

## Coarse steps and fine range

The coarse injection 2 (V_C - VDD_BR/2)/(Rt_c + R_tap) is not linear in the code: the string's
tap resistance R_tap is largest at the middle (a quarter of the string) and least at the ends, so
the end steps are larger than the middle ones (string 0.92 Mohm; ~1.3x with the single 1.235 Mohm
Rt_c, less with each Rt_c 2.47 Mohm since the mirror selection). The fine range must cover the
largest step 1.25 times in 63 steps, and the fine rheostat's own steps shrink ~18 % from code 0 to
63. With the mirror selection the fine range is 1.56 of the largest coarse step (1.36 before). A
lower string resistance would also stiffen the string against the trees' leakage at 125 C, but
costs current (RDAC and trim are at ~2.9 uA of 3 at tt).

## Results since the mirror selection (2026-12-21, second session)

`signoff sim signoff/dense-bridge.toml BENCH --corner tt,ss_cold,ff_hot -j 3`, runs b2 (bridge_codes)
and b3 (bridge_dc, tt's curve regenerated at code 1255 = 19/39), on the extracted bridge of commit
f5ebf3c (coarse trim into both nodes, trees NMOS W 4 / PMOS W 8 at L 0.15):

| figure | tt | ss_cold (= ss_hot) | ff_hot (= ff_cold) | row |
|---|---|---|---|---|
| bridge_dc trim code (coarse/fine) | 19/39 | 53/47 | 8/29 | |
| trim_err_m40_c | 0 | +0.050 | -0.216 | +-0.5: met |
| trim_err_125_c | 0 | -0.273 | +0.778 | +-0.5: missed at ff_hot |
| trim_mu_m40 / trim_mu_125 | 0.9336 / 0.0655 | 0.9333 / 0.0667 | 0.9348 / 0.0618 | 0.97 / 0.03: met |
| margin_lo / margin_hi (coarse steps) | 20.6 / 44.3 | 53.5 / 11.3 | 9.6 / 55.3 | >= 5.4: met |
| i_bridge_ua (25 C, mid code) | 17.63 | 13.78 | 22.68 | <= 18 at tt: met |
| term_drift_c (50/31, 12/31, 31/0, 31/63) | 0.124 | 0.126 | 0.191 | <= 0.05: missed |
| fine_range_steps | 1.559 | 1.558 | 1.559 | >= 1.25: met |
| drift 28/31, 34/31 (C, printed) | 0.248, 0.245 | 2.36, 2.36 | 0.048, 0.049 | |
| PMOS path at 50/31, -40 C (ppm of Rt_c's) | 1677 | 2687 | 1324 | |

The trimmed conversion on this bridge: see the README (Results) and doc/failures.md (The trimmed
conversion's common mode).

## Results before the mirror selection (each from `signoff sim signoff/dense-bridge.toml BENCH --corner C -j 1`, 2026-12-20)

Netlist 5438b05 (T-switches) unless said; tt's curve 1d3e077 (tt code 1151 = 17/63).

| figure | tt | ss_cold (= ss_hot) | ff_hot (= ff_cold) | row |
|---|---|---|---|---|
| bridge_dc trim code (coarse/fine) | 17/63 | 54/49 | 7/30 | |
| trim_err_m40_c | 0 | +0.030 | -0.252 | +-0.5: met |
| trim_err_125_c | 0 | -0.612 | +0.784 | +-0.5: missed |
| trim_mu_m40 / trim_mu_125 | 0.9333 / 0.0665 | 0.9331 / 0.0692 | 0.9348 / 0.0628 | 0.97 / 0.03: met |
| margin_lo / margin_hi (coarse steps) | 20.4 / 44.4 | 53.5 / 11.4 | 9.4 / 55.4 | >= 5.4: met |
| i_bridge_ua (25 C, mid code) | 17.63 | 13.78 | 22.60 | <= 18 at tt: met |
| term_drift_c (50/31, 12/31, 31/0, 31/63) | 0.337 | 0.417 | 0.278 | <= 0.05: missed |
| fine_range_steps | 1.359 | 1.359 | 1.359 | >= 1.25: met |
| drift 12/31, 31/0, 31/63, 28/31, 34/31 (C) | 0.261, 0.027, 0.019, 0.004, 4.96 | 0.330, 0.032, 0.023, 0.018, 5.49 | 0.207, 0.023, 0.015, 0.006, 1.69 | 34/31 printed only |

The tt column of bridge_dc ran on the netlist before the T-switches (0959b0d's values; its
figures of range and current are unchanged by them). F7: rdac_cap at tt (netlist of 0959b0d,
the RDAC as now): counts 94 and 93, fractional counts 93.139 and 93.164 (fit residual 0.011 of
a decision's step), rdac_count_shift = 0.025 counts against 0.2: met. The fractional count is the
count over the first 127 intervals plus the integrator's change between the first and the last
decision in units of one decision's step b, scaled to 128; a and b are fitted on the same
conversion's steps (v_{k+1} - v_k = a - b d_k).

Mismatch, bridge_mm at tt, 25 C, 10 samples (`--samples 10`; the rows ask 30, not run in full
before the deadline): mu(31/31) 0.7142 to 0.7829 (sigma 0.0256), margin_lo_steps 17.9 to 22.4,
margin_hi_steps 42.5 to 47.0 (rows: >= 5.4). With the corners' half-spread (0.34) and ~2.2 sigma
for 30 samples, the range needs ~0.48 with 20 % spare: it has ~+-0.49 about the mid code (the
corners' margins above come to 9.4 and 11.4 steps).

F9 at ss_cold, trim terms (mu(code) - mu(31/31)) at 25 C 1.8 V / -40 / 25 / 125 C at 1.62 V:
50/31 +0.26460 / +0.26398 / +0.26444 / +0.26653; 12/31 -0.26476 / -0.26513 / -0.26482 /
-0.26629; 0/31 -0.47876 / ... / -0.48051; 63/31 +0.49983 / ... / +0.49793; 31/0 and 31/63 move
by 1e-4 at most. The coarse terms move by ~0.6 % at 125 C, the fine ones do not: the trees'
leakage into the string at 125 C (the trees were widened to cut their resistance at -40 C) and
the PMOS path's resistance at -40 C, 1.62 V (5502 ppm of Rt_c's path at 50/31, against 1313 at
25 C, 1.8 V) are the two ends of one trade. Codes within ~3 steps above the mid code (PMOS taps
just above mid-rail) barely conduct at -40 C at ss (34/31: +0.0003 against +0.032 at 25 C,
1.8 V); the slow corners never use them (their codes are ~54), but tt dies can.

Attempts on the F8 and F9 misses: see doc/failures.md (db_bridge).
