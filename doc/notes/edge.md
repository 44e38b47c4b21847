# The RDAC edge and the trimmed conversion (design review F5, F3): notes of this session

Figures name the run that made them. Diagnostic decks (not in CI): build/diag/mk.py writes the
trimmed conversion's deck (benches/include/conversion.sp) with the corner's header and cells of
a `signoff sim` run folder, stopped at 22 us (10 counted decisions from 12.5 us), and an
optional variant; build/diag/an.py splits |V(VGP) - V(VGN)| by the last event before each time
point (CMP_CLK rising, BS edge, CHOP edge / CMP_CLK falling, or none within 300 ns). All at tt,
trim code 31/31, 2026-12-21.

## Before (tree at 8acdd9b)

- `signoff sim signoff/dense-bridge.toml trimmed --corner tt` (build/base_tt, 25 min 5 s wall):
  code 17/63, count 72, ideal_count 71.328, count_error 0.672, swing_mv 24.41, ideal_settle_ppm 7.7.
- The swing, split (extracted bridge, 10 decisions): after a BS edge 24.4 mV; after CMP_CLK's
  rising edge (the comparator's kickback, before any BS edge) ~2 mV above the quiet level; after a
  CHOP edge ~1.5 mV; quiet (> 300 ns from any edge) 2.7 mV. The BS edge dominates.
- The BS edge itself: the latch's NOR pulls BSB down in ~4 ns, then BS up in ~15 ns (its W 1 L 0.5
  PMOS into the switches' ~0.25 pF); V(VGP) - V(VGN) goes +6 mV, then -24 mV ~10 ns later, and
  the nodes' common mode dips 70 mV.
- Its parts (same deck, variants of the bridge):
  - ideal switches (ngspice `sw`, 2 kohm, no charge) on the schematic bridge: 15.5 mV. The DAC
    current step against the integrator's loop (~10 ns) alone is twice the budget.
  - the schematic bridge with its transmission gates: 21.6 mV (extracted: 24.4 mV); the gates'
    charge and the latch's skew add ~6 to 9 mV.
  - an ideal RC on BS and BSB at the gates: tau 50 ns 13.3 mV, tau 200 ns 7.2 mV. Slower is better,
    but a plain slow edge breaks before it makes: a transmission gate at mid-rail is off while its
    gates are between ~0.4 and ~1.4 V, so DA or DB floats through the middle of the edge, stores
    Rd's current, and dumps it when the other switch closes (the 50 ns case peaked 150 ns late).
  - ideal make-before-break gate lines (each switch closes on a 1 ns edge and opens on a slow
    ramp): ramp 20 mV/ns 11.5 mV, 5 mV/ns 6.0 mV.

## Fix: make-before-break gate lines with slow opening ramps (spice/db_bridge.sp)

Four gate lines GN1 GN0 GP1 GP0 instead of BS/BSB at the switches' gates, each from an inverter
on VDD_BR with one strong and one weak long device (db_bridge_gdrv); GN1/GN0 carry an nfet W 10
L 10 capacitor each. Closing edges fast, opening ramps ~4 mV/ns at tt. The two transitions are
mirror images, so the current moves with the same delay each way. Layout: 10 MOS added to the
switch column (layout/db_bridge.tcl); layout/ground_static_coupling.py now finds the moving nets
through the gate lines (DA, DB and the lines stay coupled; the supplies are never moving).

- Same 22 us deck, extracted bridge: 6.9 mV at tt (peak ~100 ns after the BS edge).
- `signoff run signoff/db_bridge.toml`: SIGNOFF PASS (LVS and DRC clean), 2026-12-21.
