# db_bridge's layout: method and status

`make layout` draws the bridge core (layout/db_bridge.tcl). The failures met are in doc/failures.md;
the sign-off run's figures are in the README.

## Method

`make layout` runs one Magic script, `layout/db_bridge.tcl` (batch Magic with the kit's
`sky130A.magicrc`), then `layout/finish.py` (KLayout): the GDS is `build/layout/db_bridge.gds`
(built, never committed), the picture `layout/db_bridge.png` (committed), and the area is printed.

- Every device is drawn by the kit's Magic generators (`sky130::sky130_fd_pr__res_high_po_0p35_draw`
  with W 1, `..._res_generic_po_draw`, `..._nfet_01v8_draw`, `..._pfet_01v8_draw`), one cell a size;
  the script places these cells and draws straight metal between neighbours. It reads no netlist:
  each count and length is a named constant at the top, with the SPICE instance it draws.
- **Arms**: Rn (2 x 120 res_high_po W 1 L 2) in one field of rows of 15 units, the two arms' rows
  in the order A B B A A B B A ..., and Rp in one field of 4 rows A B B A; a dummy unit at each row
  end (the dummies form metal1 rails on VSS). Rp's 24 units of L lu a side are drawn as 38 equal
  units (the last one takes the remainder, so the total is 24 lu to 0.01 um): rows of A B B A
  need an odd count a row, which 24 units cannot give in fewer than 16 rows; LVS merges series
  units, so the sizes agree. In a row the units run in series by metal1 straps between heads,
  rows of one arm join in the same column (metal1 if they touch, else a metal2 or metal3 strap).
- **Pieces**: each of Rd's 20 pieces P (120 res_high_po W 1 L 2 and res_generic_po W 1 L 2424) is a
  field of 40 rows of 3 res_high_po units beside 9 res_generic_po units (the last takes the
  remainder), both ends at the top; Rt_c, Rt_f and Rt_fc are built of half pieces PH (60 and
  1212), drawn alike at half the height in two tiers of their own. Rd's pieces are interleaved
  A B B A.
- **Strings**: the four coarse rheostats (63 units each of 5 res_high_po and res_generic_po L
  101, one cell `db_cstr` placed four times) and the fine one (63 units of 1 res_high_po and
  res_generic_po L 20.2) are rows of columns, each column one unit stacked in series, alternate
  columns running up and down, with a dummy column at each end; every junction leaves on metal2
  through the cell's top edge. Of a coarse rheostat's junctions only the segment ends (after 1,
  3, 7, 15, 31 and 63 units: its switches' nodes) and its foot are wired; the others are inner
  nets of the segments, as in the schematic.
- **Rt**: the four Rt_c are 7 half pieces each, a rail part of 2 (rail to the rheostat's foot)
  and a node part of 5, interleaved A B C D D C B A over the seven positions; Rt_f (2 half pieces
  from VSS to F0 and 10 from the fine selection to VGP) and Rt_fc (12) interleaved piece by piece.
- **Guard rings**: a p-tap ring on VSS around each of the four tiers of resistors; the dummy
  rails reach it. The strings lie turned a quarter in the first tier, so their taps leave to the
  right, each on its own metal3 track straight to its riser.
- **MOS column** (on the right): the 194 MOS, each with its own guard ring from the generator
  (p tap on VSS, or n tap in its nwell on VDD_BR), in rows of 48 over a channel: the RDAC's
  switches, drivers and line capacitors, the trim-bit inverters, the coarse rheostats' 24 bypass
  switches (rheostat by rheostat, segment by segment) and the fine tree, listed in order (left
  subtree, node, right subtree) so its inner nets stay short.
- **Wiring**: every pin is a metal2 point, joined by a metal2 stub to its net's metal3 track in the
  channel above (resistor tiers) or below (MOS rows); tracks are packed left to right; a net in
  more than one channel gets a metal2 riser in the riser column between the resistors and the
  MOS. The script checks, before drawing them, that no two wires of different nets on one layer come closer than the
  spacing allows. Every port is labelled on its riser (metal2) or its track
  (metal3) in the top cell.

## Status

Since the coarse trim's binary rheostats (issue 13, 2026-12-21): `make layout` draws the
four coarse rheostats (4 x 63 units of 5 res_high_po and res_generic_po L 101, 7 junctions of
each wired), the four Rt_c of 7 half pieces (2 at the rail, 5 at the node) interleaved A B C D D
C B A, Rt_f (2 + 11) and Rt_fc (13) interleaved, and 194 MOS (the 24 bypass switches NMOS W 8,
PMOS W 24 in place of the 260 of the trees and T-switches; the fine tree at W 1) in 5 MOS rows,
132 risers; db_bridge 893.2 x 1117.0 um = 0.998 mm2 (printed by the script). `signoff run
signoff/db_bridge.toml --only lvs`: lvs passed (matched) in 40 s; `--only drc`: drc passed (0
errors, Magic's rules and the kit's KLayout deck) in 64 s; `make extract`: 35,175 capacitors,
26,079 between static nets moved to ground. `signoff run signoff/db_bridge.toml` on commit 62a0bc0
(issue 13, machine shared): SIGNOFF PASS, lvs 45 s, pex 46 s, drc 60 s, spec 72 s (drawn_mu_25
0.6532 at tt, 0.1421 at ss_cold, 0.8233 at ff_hot). Open: the five strings stand one
over the other at tier 1's right end, which makes that tier ~170 um taller than its arms and
pieces (see the picture); two columns of strings would take most of it back (not drawn).

The drawing before, of the coarse trim's mirror selection (2026-12-21, second session;
doc/failures.md, The trimmed conversion's common mode): `make layout` drew 7,111 res_high_po units and 430 MOS (the second
selection's trees and T-switches, the two Rt_c of 20 half pieces interleaved A B B A), 9 MOS rows,
181 risers; db_bridge 1051.2 x 892.6 um = 0.938 mm2 with the narrow trees (1.61 mm2 with the
former W 64 PMOS trees, whose rows pushed the column down). `signoff run signoff/db_bridge.toml` on
the first drawing (W 64 trees): SIGNOFF PASS (LVS matched, DRC 0), 8 min 37 s on a loaded machine;
the drawing with the narrow trees is checked by CI's run of the same configuration (README, run D).
The paragraphs below are of the earlier drawing.

Runs of 2026-12-20 on this branch merged with `bridge` at 5438b05 (A's topology with the coarse
half selection as two T-switches, and the values of that commit), in a scratch worktree, the
machine shared with other runs:

- `make layout`: 8 s wall (Magic 7 s, KLayout 1 s); db_bridge 665.8 x 1139.2 um = 0.759 mm2
  (printed by the script; 0.631 mm2 before the T-switches' W 144 PMOS, drawn as one finger each).
  5,311 res_high_po and 707 res_generic_po units with 48 and 12 dummies, 288 MOS; 4 resistor
  tiers, 6 MOS rows, 170 risers.
- `signoff run signoff/db_bridge.toml`: SIGNOFF PASS in 3 min 8 s wall: drc 0 errors (the kit's
  KLayout deck and Magic's full rules) in 150 s, lvs matched in 92 s, pex in 93 s
  (db_bridge.wiring_fF = 31,743), spec: drawn_mu_25 met at every corner (0.7440 at tt, 0.2307
  at ss_cold, 0.9149 at ff_hot, 25 C). On a quiet machine (at 02234d0) the same run took 1 min
  41 s (drc 50 s, lvs 34 s). `signoff extract signoff/db_bridge.toml db_bridge`: 30 to 50 s.
- Wiring capacitance on the nets that matter (sum of the extracted capacitors, at 02234d0): VGP 0.29 pF, VGN
  0.20 pF, DA 0.17 pF, DB 0.14 pF, VTC 0.16 pF, VTF 0.11 pF, each trim tap 0.11 to 0.13 pF, T0 and
  T6 ~0.4 pF, BS and BSB 0.04 pF, inside a piece ~0.01 pF.
- Simulation cost: signoff extracts every coupling capacitor (`ext2spice cthresh 0`): the flat
  extracted bridge holds ~33,000 capacitors (at 02234d0: ~12,000 between neighbouring units,
  ~11,600 between nets of the wiring (taps, trim bits, tree nodes), which cross in the channels
  and the riser column, ~9,700 between the two). `signoff sim signoff/dense-bridge.toml bridge_dc --corner tt` (the bench at 5438b05 with its
  trim search, 22 searched operating points) took 25 min 8 s on the extracted bridge against 6 min
  5 s on the schematic (`--schematic`; the two side by side on a loaded machine), with the same
  figures: mu_25 0.74396, slope_25_ppm 5395.7, trim_code 1151, trim_err_m40_c 0.0012,
  trim_err_125_c 0.021, i_bridge_ua 17.63 (DC: the capacitors play no part). At c75fec5 it took
  14 min 52 s against 6 min 10 s. At 02234d0 the
  bench then took 5 min 48 s against 1 min 34 s; one operating point of benches/layout_dc.sp,
  ngspice alone: 77 s extracted, 42 s with the capacitors removed, ~25 s on the schematic. Every
  bench that simulates the bridge pays this; CI's CPU budget (design review F6) must count it.
- The resistor bodies carry no capacitance in Magic's extraction (the kit's tech file gives area
  capacitance to `*poly`, not to the resistor layers): a node between two pieces of Rd reads
  ~0.01 pF where the kit's poly constants give ~0.25 pF a piece end (design review F7). The
  extracted netlist does not show Rd's distributed RC; F7's bench-local capacitors are still
  needed for that.

## Open

- Area: the floorplan leaves empty corners (below the MOS column, under the coarse string; see the
  picture, not measured); the trees sit in their own column, so the 126 trim taps and the
  switches' nets cross the riser column, where many of the wire-to-wire capacitors above are.
- The arms' Rp is drawn as 38 units, not the schematic's 24 (rows of two arms need an odd count a
  row), and the res_generic_po piece of each P and PH as 9 straight units; the totals agree
  to 0.01 um (series units merge in LVS).
- MOS are drawn one finger each (the schematic's W in one gate): XMCH1 and XMCH2 (W 144) and the
  upper tree (W 64) make their rows 70 to 150 um tall, and the core grew from 0.631 to 0.759 mm2
  with them; fingers would make them shorter (not drawn).
