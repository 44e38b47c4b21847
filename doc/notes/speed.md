# Speed of the bridge's DC benches and of the trim search (design review F6)

Helper S's notes for the lead to fold into doc/failures.md and the README. Every figure below
names the run that made it; wall times are one ngspice thread a run on the shared 8-core machine,
whose load (other workers' simulations) moved them by up to ~2x between runs.

## Profile (tt, before any change)

Runs: `signoff sim signoff/dense-bridge.toml bridge_dc --corner tt` and the same for
bridge_codes (2026-12-21, 02:38 UTC), timestamped ngspice logs; then single decks with ngspice's
`rusage` after each operating point on the same header and extracted cells.

- Set-up: `signoff sim` spends ~90 s extracting and comparing the drawn bridge before any deck
  (once a `signoff sim` call, once a CI run); ngspice then parses the ~6,000 resistor units
  and the models in ~12 to 15 s a session.
- Each operating point starts afresh in ngspice (junction initialisation), so the previous
  solution does not help: a DC sweep over temperature or over the trim code (continuation from
  the previous point) took ~155 and ~400 Newton iterations a point, no fewer than a fresh `op`.
- At 25 C to 130 C direct Newton converges in ~65 to ~550 iterations (~3 to 11 s at ~18 ms an
  iteration with Sparse 1.3). Below 0 C it never converges within the decks' `itl1=1000`: each
  operating point there spent 1,000 iterations (~16 s) failing, then ~400 in dynamic gmin
  stepping (~6 s), ~22 s in all. Newton converges linearly, not quadratically, on this netlist
  (a 5 C step from a converged point still takes ~155 iterations); not traced further.
- Gmin stepping from the start (`.option noopiter`) costs ~400 iterations everywhere: worse than
  direct Newton above 0 C, far better below.
- KLU: the same iteration counts, ~30 % less time an iteration on ~11,000 nodes.
- Operating points a run: bridge_dc 49 (search 22), bridge_codes 53, bridge_mm 6, the trimmed
  conversion's trim session 22 to 29 (the first cut's successive approximation spent 6 operating
  points of its first pass on fine bits that the second pass redid from 0).
- Numbers pass between operating points through `set x = $&v`, which keeps 6 significant
  digits: a reordering of the same arithmetic moves figures in their 6th digit (seen once:
  trim_err_m40_c 0 -> -0.0005 C). The decks below keep the first cut's expressions for every
  printed figure.

## What changed (the circuits, the tables and every figure's definition unchanged)

1. The trim search (benches/include/trim_search.sp): the same result as the first cut's
   successive approximation, found by interpolation inside a bracket of measured codes. Both
   rest on mu rising with the coarse and the fine code; the SAR then returns the largest code at
   or below the target, which the bracket (two adjacent codes, both simulated) identifies
   directly. It keeps the SAR's end steps (fine 63 still below the target: coarse up; fine 0
   above: coarse down; at most two) and its final choice between f and f + 1. Compared on a
   mock bridge (B sources, a nonlinear monotone mu(c, f) with a jump between the coarse tree's
   halves) over 162 targets from below the range's low end to above its high end: the same code
   every time, 7.6 operating points on average against 22.2. On the extracted bridge: the same
   codes at tt, ss_cold and ff_hot (table below).
2. bridge_dc: 25 C's two mid-code points simulated once (they were simulated three times), the
   range's coarse-step codes 0/31 and 63/31 simulated before the search and given to it, the RDAC
   step of part 1 reused by the search and the ends (the first cut's search re-simulated it).
3. bridge_codes: at tt, where the corner's supply is 1.8 V, condition 2 (25 C, corner supply) is
   condition 0 and is taken from it; the supply read from the source (`@vdd[dc]`) instead of an
   operating point.
4. Below 0 C the first try of direct Newton is cut to 100 iterations (`option itl1=100` in the
   session; ngspice's least), then gmin stepping, which starts afresh as before: the same
   figures, ~900 iterations saved an operating point.
5. `.option klu` in bridge_dc, bridge_codes, bridge_mm and the trim session: the same printed
   figures as Sparse 1.3 at tt, ss_cold and ff_hot (table below).
6. chop_factor: `.option noopiter` (its tolerances, reltol 1e-5, keep direct Newton from
   converging; every one of its first five operating points at tt fell to gmin stepping after
   1,000 iterations).

## Figures and times before and after

"Before": `signoff sim signoff/dense-bridge.toml BENCH --corner C` on the first cut's decks
(2026-12-21, 02:38 to 03:50 UTC; the ss_cold and ff_hot runs two at a time with the other
workers' runs, so their walls are inflated). "After": the same header and extracted cells in
ngspice directly (`ngspice -b`, the deck as signoff writes it), 03:36 to 04:30 UTC, except
bridge_mm and chop_factor (`signoff sim`). Walls are the ngspice session's alone (signoff's
~90 s of extraction a call come on top, once a CI run). Figures compared as printed (6
significant digits); "identical" means every printed figure, and for bridge_codes every
intermediate "condition c code k mu" line too.

| bench, corner | ops before / after | wall before / after (s) | figures |
|---|---|---|---|
| bridge_dc tt | 49 / 31 | 576 / 154 (220 without KLU) | identical but search_ops 22 -> 5 |
| bridge_dc ss_cold | 49 / 32 | 504 / 221 | identical but search_ops 22 -> 6 |
| bridge_dc ff_hot | 56 / 31 | 1019 (loaded) / 263 | identical but search_ops 29 -> 5 |
| bridge_codes tt | 53 / 39 | 697 / 239 (300 without KLU) | identical |
| bridge_codes ss_cold | 53 / 52 | 1104 (loaded) / 406 | identical |
| bridge_codes ff_hot | 53 / 52 | 1195 (loaded) / 348 | identical; one intermediate mu (condition 3, code 10) 0.425143 -> 0.425142 |
| trim session ss_hot (trim_at_25) | 23 / 9 | 153 / 61 | identical: 54/49, mu 0.568111 |
| trim session ff_cold (trim_at_25) | 30 / 8 | 196 / 52 | identical: 7/30, mu 0.567896 |
| bridge_mm tt, 30 samples | 6 / 6 a sample | not rerun / 1,160 in all (~39 a sample) | margins 17.695 (low, sample 2) and 41.2449 (high, sample 6): the README's run B (17.7, 41.2); samples 2 and 6 rerun without KLU: identical |
| chop_factor tt (make chopk) | 26 / 26 | did not finish in 30 min / ~240 | k_const_dev_pct 6.2 against the first cut's constants; chop_k.sp regenerated from this run (04:04 UTC); rerun with them (04:30 UTC, 6 min 16 s with signoff's extraction): row chop_factor_const met, 0.00034 % |

Check through signoff on the committed decks: `signoff sim signoff/dense-bridge.toml bridge_dc
bridge_codes --corner tt -j 2` (04:37 UTC): every row as before (bridge_trim_term_drift still
missed, 0.3366 C), ngspice sessions 145 s (bridge_dc) and 247 s (bridge_codes), 5 min 25 s wall
and 7 min 48 s of user CPU for the call with its extraction, against 22 min 11 s of user CPU for
the two calls before (each with its own extraction).

The trim sessions "before" ran the first cut's trim_at_25.sp and trim_search.sp (commit 8acdd9b)
on the ss_hot and ff_cold headers; "after" this branch's. bridge_dc's, bridge_codes' and the trim
sessions' op counts include the deck's own first operating point. Operating points that fell to
gmin stepping, before / after: bridge_dc 9, 7, 8 / 8, 8, 13 (tt, ss_cold, ff_hot: with KLU five
operating points above 0 C at ff_hot needed gmin stepping after 1,000 Newton iterations, which
Sparse 1.3 had not); bridge_codes tt 9 / 13.

chop_mismatch (helper N's bench, run unchanged here but for the regenerated constants):
`signoff sim signoff/dense-bridge.toml chop_mismatch --corner tt --samples 30` (04:10 UTC, 6 min 47
s): chop_residual_trimmed met, 0.0345 C worst (sample 20; 0.0019 to 0.0345) against 0.05
(0.033 C with the first cut's constants, doc/chop.md); untrimmed residual 3 sigma -0.215 C, mean
-0.015 C; unchopped offset 3 sigma -15.5 C (6.8 mV), mean 0.97 C. The conversion k_c_per_mv is
2.2749 C/mV at 25 C (2.2 with the first cut's bridge).

## CI's CPU for these benches (design review F6's share: ~35 CPU-minutes)

From the runs above (user CPU, one thread each, on the loaded machine): bridge_dc 152 + 204 +
241 s, bridge_codes 235 + 399 + 344 s, bridge_mm ~1,110 s (30 samples), trim sessions 60 + 51 s:
~2,800 s, ~47 CPU-minutes, against ~90 before (bridge_mm before not rerun: 30 x ~40 s). Over
the ~35 target: open (signoff/pending, ci_cpu_budget). What is left, by size:

- bridge_mm: 30 sessions of ~10 to 13 s of parsing (with mismatch) and 6 operating points of ~2
  to 6 s at 25 C each; 6 is the least that gives its figures (i0 and the RDAC step at the mid
  code, and 0/0, 63/63, 0/31, 63/31).
- bridge_codes at ss_cold and ff_hot: 52 operating points, 13 of them below 0 C. Its conditions
  1 to 3 simulate the mid code at -40, 25 and 125 C at the corner's supply, as bridge_dc does, and
  its codes 0/31 and 63/31 at 25 C are bridge_dc's range codes: one deck for both would save
  ~8 operating points and one parse a corner (~60 s), at the price of renaming their rows'
  figures (not done: the rows are the lead's).
- Newton's iteration count itself: not traced to the end. With `optran 1 0 0 0 0 0` (no transient
  fallback) and 60 iterations, ngspice's dump shows the coarse string's taps and the trim trees'
  inner nodes at -12 to -15 V mid-iteration (the MOS linearised far from the answer drive the
  high-impedance string), so the devices' voltage limiting paces the convergence. A start near
  the answer (.nodeset on the string's taps) or source stepping might cut it; source stepping
  alone (`noopiter gminsteps=0`) took ~330 iterations an operating point below 0 C against 500
  (100 + 400) and ~200 above (as direct Newton), but its results differ from gmin stepping's in
  the last digits, so it was left out until compared on every corner.

## Open, for the lead

- signoff/pending: chop_k_constants removed (the constants are remeasured on the extracted
  bridge, and chop_factor_const is met); ci_cpu_budget keeps its row with this share's figures.
- Text outside this helper's files that is now out of date: the Makefile's `chopk` comment ("the
  bridge's operating points make it slow": ~4 min now) and signoff/long.toml's chop_factor_const
  reason ("~30 CPU-minutes"); the README's chop rows (0.033 C -> 0.0345 C with the remeasured
  constants) and its bench times.
- benches/bridge_tt.sp (the committed curve's generator) was not rerun: it calls the same trim
  search, which gives the same code (1151 at tt, 1.8 V, as bridge_dc's search at tt), so the
  committed curve stands.
