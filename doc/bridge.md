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
them: -0.51 and +0.18 (sim bridge_dc: -0.513 at ss_cold, +0.169 at ff_hot). The arms then put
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
- **Fine trim as a rheostat near VSS.** Rt_f runs from VGP to tap F(k), k units of 2.06 kohm
  above the string's foot F0, through a 6-level NMOS tree (W 1 L 0.15) with ~1.4 V of overdrive;
  Rt_fc (equal to Rt_f, 13 half pieces) from VDD_BR into VGP carries the same standing current
  VDD_BR/2/Rt_f the other way. The fine injection VDD_BR/2 (1/Rt_fc - 1/(Rt_f + k u)) is monotonic
  and a ratio of like resistors. Two of Rt_f's half pieces sit between VSS and F0, as in the coarse
  paths. The tree is W 1 (W 4 before): its junctions on the string's taps leak at 125 C into the
  path (31/0 moved 0.063 C at ff, low resistors, 1.98 V with W 4, 0.039 C with W 1; schematic
  scratch runs, doc/failures.md, db_bridge: the coarse trim on all nine combinations).
- **Coarse trim: four binary rheostats at the rails, into both nodes (design review G1, G2).**
  Each node has two paths, each its own rheostat of 63 units at a rail and its own Rt_c (7 half
  pieces, ~0.86 Mohm): VGP draws I(k) through a rheostat of k units next to VSS (XKA) and takes
  I(63-k) from one of 63-k units next to VDD_BR (XKC); VGN the mirror (XKB: 63-k units at VSS,
  XKD: k units at VDD_BR), with I(j) = VDD_BR/2 / (Rt_c + j u). Each node's net current I(63-k) -
  I(k) is the other's with the sign changed, so the trim moves no common mode at any code (the
  architecture's Principle; doc/failures.md, The trimmed conversion's common mode), and the
  differential 2 (I(63-k) - I(k)) rises with k. A rheostat is six segments of 1, 2, .., 32 units,
  each bypassed by one switch (NMOS W 8 at VSS, PMOS W 24 at VDD_BR, L 0.15), driven by the trim
  bits or their complements. Two of each Rt_c's seven half pieces sit between the rail and the
  rheostat's foot, so every switch node lies 0.13 to 0.4 V from its rail: an on switch has VGS
  (VSG) >= ~1.1 V at 1.58 V at every code, corner and temperature, and an off switch has its gate
  at least 0.13 V beyond its source, which cuts its subthreshold leakage across its segment.
  What replaced: the full-rail string tapped through NMOS and PMOS trees and T-switches, whose
  mid-rail codes (about 26 to 37) had no overdrive at ss, -40 C, 1.62 V (28/31 and 34/31 drifted
  2.36 C at ss_cold, run b2). Tried on the way (doc/failures.md, db_bridge: the coarse trim on all nine combinations): two shared rheostats
  tapped through four 64:1 trees (the trees' junctions leaked into the floating string ends at
  125 C: every coarse term -5.4 %, 6.8 C at code 0), and the binary rheostats with their feet at
  the rails (subthreshold leakage of the off switches: 0.9 and 1.3 C at codes 0 and 63, 125 C).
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
mu after trim ~0.035 inside 0.03 and 0.97 at both ends. Since issue 13 (design review G1) the arms
(Rp's unit length, lu 99.45) put the mid code 31/31 at the centre of all nine combinations of the
kit's transistor and resistor corners at 25 C (-0.513 to +0.339 about tt): tt's mid code sits at
0.653, and tt trims to 26/41 (tt's committed curve, tables/bridge_tt.csv, is tt's mu(T) at the
code that the same trim search finds at tt; its value at 25 C is the target). Before, the arms
centred the locked corners only (-0.51 and +0.18), tt's mid code sat at 0.742 and the kit's ff
corner with nominal resistors lay ~1.3 coarse steps outside the range.

## Coarse steps and fine range

A path's current VDD_BR/2 / (Rt_c + j u) is not linear in j: with the rheostat's full 63 u ~ 0.75
Rt_c the steps at the range's ends are ~1.17x those at the middle (0.0221 at 0/31 -> 1/31 and
62/31 -> 63/31, 0.0188 at 31/31 -> 32/31, tt, schematic). The fine range must cover the largest
step 1.25 times in 63 fine steps: with Rt_f = Rt_fc = 13 half pieces it is 1.285 to 1.295 of the
largest coarse step over tt, ss_cold, ff_hot and tt with high resistors (bridge_codes, below), its
largest step ~0.0005 in mu (~0.09 C at tt's 25 C slope). With 12 half pieces it was 1.51, but
its largest step ~0.106 C, past the specification's trim_step (0.1 C, judged by the model).

## Results of the binary rheostats (issue 13, 2026-12-21)

On the extracted bridge of commit 8cc6c36 (coarse switches W 8/24, Rt_f 13 half pieces, arms at
lu 99.45, tt's curve regenerated: code 1705, mu 0.93164 at -40 C to 0.06770 at 125 C), VDD_BR
through db_pdsw; `signoff sim signoff/dense-bridge.toml BENCH --corner C -j 1` and `signoff sim
signoff/crossed.toml bridge_dc --corner ... -j 1` (runs r_dc_tt, r_dc_corners,
r_dc_crossed, r_codes_tt, r_codes_corners):

| corner (transistors, resistors) | mu(31/31), 25 C | trim code | margin lo / hi (steps) | trimmed error -40 / 125 C | supply (uA) |
|---|---|---|---|---|---|
| tt (tt, nominal) | 0.6532 | 26/41 | 27.4 / 37.1 | 0 / 0 | 17.05 |
| ss_cold (ss, high) | 0.1421 | 54/23 | 53.7 / 10.7 | +0.014 / -0.090 | 13.31 |
| ff_hot (ff, low) | 0.8233 | 17/31 | 18.6 / 45.9 | -0.287 / +0.583 | 21.87 |
| x_ss_rnom (ss, nominal) | 0.3097 | 45/38 | 45.1 / 19.4 | -0.111 / +0.117 | 15.22 |
| x_ff_rnom (ff, nominal) | 0.9924 | 8/46 | 9.9 / 54.6 | -0.082 / -0.106 | 18.96 |
| x_tt_rhigh (tt, high) | 0.4858 | 35/53 | 36.0 / 28.5 | +0.159 / -0.275 | 14.91 |
| x_tt_rlow (tt, low) | 0.4842 | 35/57 | 36.1 / 28.4 | -0.258 / +0.671 | 19.67 |
| x_ss_rlow (ss, low) | 0.1406 | 54/26 | 53.8 / 10.7 | -0.384 / +0.924 | 17.55 |
| x_ff_rhigh (ff, high) | 0.8251 | 17/27 | 18.5 / 45.9 | +0.138 / -0.343 | 16.59 |

The nine combinations span -0.513 to +0.339 about tt at the mid code; the least margins are 9.9
steps (low end, ff with nominal resistors, the case that lay 1.3 steps outside the former range)
and 10.7 (high end, ss with high or low resistors), against the rows' 5.4. The supply row is
tt's (17.05 against 18 uA); the other corners' currents are printed, not bound. The trimmed
error at 125 C misses 0.5 C with low resistors at every transistor corner (+0.58 to +0.92 C):
the kit's head and body split of res_high_po (design review G3), not the trim.

bridge_mm (`signoff sim signoff/dense-bridge.toml bridge_mm --corner tt --samples 30 -j 1`, run
r_mm, 14 min 54 s): margin_lo_steps 24.94 to 29.42, margin_hi_steps 35.06 to 39.54 (the rows ask
5.4), mu(31/31) 0.614 to 0.701 (sigma 0.022) over the 30 samples at tt, 25 C.

bridge_codes (every fourth coarse code, 28/31, 34/31, 31/0, 31/63; -40, 25, 125 C at the corner's
supply against 25 C, 1.8 V; runs r_codes_tt, r_codes_corners, r_codes_crossed3):

| corner | term_drift_c (worst code) | codes 0 to 28 | codes 32 to 63, 34 | 31/0, 31/63 | fine range (steps) |
|---|---|---|---|---|---|
| tt | 0.088 (48/31) | 0.015 to 0.041 | 0.039 to 0.088 | 0.020, 0.007 | 1.292 |
| ss_cold | 0.140 (32/31) | 0.036 to 0.111 | 0.091 to 0.140 | 0.023, 0.007 | 1.295 |
| ff_hot | 0.062 (0/31) | 0.018 to 0.062 | 0.017 to 0.041 | 0.038, 0.010 | 1.285 |
| x_tt_rhigh (crossed.toml) | 0.098 (48/31) | 0.012 to 0.040 | 0.045 to 0.098 | 0.019, 0.006 | 1.291 |
| x_tt_rlow (crossed.toml) | 0.077 (48/31) | 0.014 to 0.039 | 0.032 to 0.077 | 0.016, 0.006 | 1.295 |

The mid-rail codes that drifted 0.25 C (tt) and 2.36 C (ss_cold) in run b2 now move 0.016 and
0.075 C (28/31, 34/31 at tt) and 0.036 and 0.120 C (ss_cold), like their neighbours: every switch
has full overdrive. The row (0.05 C) is still missed: at 125 C the codes above the middle move
together against the mid code (the binary rheostats' MSB transition: the switches' junction
leakage and resistance, which pull opposite ways with W), and at ss, -40 C every coarse term
grows ~0.1 % as a gain (the RDAC step's; doc/failures.md, db_bridge: the coarse trim on all nine combinations).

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
