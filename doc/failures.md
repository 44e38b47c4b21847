# Design failures

Each failure met while designing, as symptom, cause and fix. Newest last within each block.

## Whole macro and simulation

- **Bridge deck took 4 minutes to start.** Symptom: `bridge_dc` spent 118 s of 119 s in ngspice's
  "subckt and param expansion" before the first operating point. Cause: expansion grows with the
  square of the instance count (4,096 res_high_po segments expand in 3 s, 8,192 in 15 s), and the
  first bridge had ~7,300 segments (Rd and Rt's res_high_po halves built of W 1 L 2 segments, and a
  two-sided trim); each kit MOS also carries its model bins (1,000 MOS expand in 27 s). Fix: Rd and
  Rt's res_high_po halves use W 0.35 L 1.51 segments (2.4x the resistance of W 1 L 2 with the same
  -40..125 C conductance ratio to 1e-4, so the head share and tracking hold); the trim injects into
  VGP only (one switch tree a ladder). Expansion of the whole core is now ~18 s.
- **Trim taps moved with temperature.** Symptom: at 125 C the coarse tap at code 31 sat 15.5 mV and
  the fine tap 2.6 mV above VDD_BR/2 (tt), ~2.4 C of error at 125 C. Cause: subthreshold leakage of
  the 126 off switches of each tree (L 0.15) into the strings, whose Thevenin resistance is ~600
  kohm (coarse) and ~900 kohm (fine). Fix: switches at L = 1 (coarse W 4/8, fine W 1/2: the fine
  tree's error was then mostly junction leakage, which scales with its area). At ff_hot, 125 C:
  0.8 mV (coarse) and 0.7 mV (fine), ~0.1 and ~0.07 C; left for the corner closure to budget.
- **Bit-streams depended on the time step.** Symptom: the same 31-cycle conversion gave different
  streams and counts (18, 16, 16 ones) at maximum steps of 5, 20 and 50 ns. Cause: with ngspice's
  default truncation-error tolerance (trtol = 7) the StrongARM's regeneration and the DAC edges are
  integrated loosely. Fix: `.option trtol=1` in the conversion decks: three settings (trtol = 1;
  reltol = 1e-4 with trtol = 1; gear with trtol = 1) then gave the same stream and the expected count.
- **The co-simulated controller cannot run two analyses.** Symptom: a deck that ran operating points
  before its transient got "mismatched XSPICE/co-simulator input counts: 6/0" from the second analysis
  on. Cause: d_cosim with Icarus starts the co-simulator once per session. Fix: the typical deck takes
  the same die's bridge ratio inside its one transient, after the conversion, by forcing switches.
