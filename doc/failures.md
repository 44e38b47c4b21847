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

## db_bias

- **Settling read 50 to 95 us while VBN and VBP were flat to 10 uV.** Cause: trapezoidal integration
  rang in the current through an ideal source holding a capacitive drain (points alternating by
  +-8 %). Fix: `method=gear` in the bias bench.
- **2.97 uA at ff_hot against the 3 uA budget with both core branches at I_U.** Cause: the unit
  current rises ~50 % at ff_hot. Fix: the second branch runs at I_U/2 through two series units on the
  PMOS side (on the NMOS side it skewed the NMOS unit 6 to 8 % above the PMOS one; now 2 to 4 %).
- **The first start-up detector never fired on a VDD ramp.** Cause: a hvt diode plus a hvt PMOS
  needed two thresholds (> 1.62 V at ss_cold), and VDD - VBN barely separates the zero state from
  running. Fix: the detector PMOS's source sits on VBP, so it sees VBP - VBN: ~VDD in the zero
  state, -0.3 to +0.4 V running; it starts the loop from the zero state at every corner.

## db_integrator

- **CM loop stuck at a rail, then a 134 mV offset.** Cause: narrow-width threshold shift of
  pfet_01v8 (W 1 against W 4, W 2 against W 8: 40 to 50 mV), so a "4x" CMFB mirror gave 2 to 2.5x.
  Fix: every mirror built of separate unit instances of one W.
- **A0 69.8 dB at tt.** Cause: 1 Mohm CM sense resistors loading the outputs. Fix: 2 Mohm a side.
- **PM 53.6 deg at ff_hot with Rz 20 kohm.** Fix: Rz 40 kohm (60 kohm pushed the crossover to
  23 MHz at ss_cold).
- **Input swing 7.6 mV at ss_cold once db_bias was in (~0.7 uA of bias there).** Fix: Cc from 0.5
  to 0.39 pF: 5.9 mV, PM still >= 67.5 deg.
- **Bench: leakage read 7 mA at ss_cold.** Cause: an unbounded DC servo drove the inputs to +-5 V and
  forward-biased the reset switches' junctions. Fix: the servo is clipped to +-0.1 V.
- **Bench: GBW read 45 MHz.** Cause: Cint's feed-through makes |A| level out near 0 dB. Fix:
  GBW = |A| f at 100 kHz.
- **ota_loop: 1 Tohm across Cint.** Symptom: the first ota_loop put 1 Tohm resistors across Cint;
  with the real bridge's static imbalance that gives no DC point. Cause: the design review R5 asks
  for 1 TH (an inductor: a short at DC, open at AC). Fix: 1e12 H across each Cint, real db_bridge,
  db_pdsw and db_comparator at the OTA's pins.
- **Open: the input swing at each DAC edge.** With a 5 ns ideal DAC edge the peak input swing
  reaches 13.7 to 19.6 mV (the 8 mV budget holds on the ramp itself, 3.9 to 5.9 mV). The real RDAC
  edge is slowed by Rd's distributed RC; the conversion decks show +-2.2 mV at the sampling points
  at tt. Left for the corner closure.

## db_comparator

- **1 mV decisions stuck after the first cycles.** Cause: a NAND SR latch driven straight from the
  StrongARM outputs loaded them unequally (state-dependent input capacitance): hysteresis far above
  1 mV. Fix: equal inverter buffers on both outputs, then a NOR SR latch.
- **Wrong or falsely metastable 1 mV decisions in simulation.** Cause: the latch regenerates within
  ~1 ns, and default tolerances let the step outgrow it (gear also damped the growing mode). Fix:
  `reltol=1e-4 trtol=1` with a 1 ns maximum step in the comparator bench, checked against 0.2 ns.
- **Wrong decisions without the internal-node precharge (tried, rejected).** Cause: xp/xn then start
  each evaluation from the previous input's voltage. Fix: all four precharge switches kept.
- **Open: 71 ns for a 1 mV decision at 0.5 V input common mode at ss_cold** (7.4 ns at 0.9 V). The
  loop keeps the common mode at VDD/2; a wider pair would halve it and double the kickback.

## db_ctrl

- **Outputs unknown until the first CLK edge in the bench.** Cause: a reset declared low from time 0
  gives no falling edge in Icarus. Fix: the bench starts RST_N unknown and drives it low at 1 ns.
- **Co-simulated controller never reset.** Cause: no initial values in the design (as required).
  Fix: every deck holds RST_N low over two CLK rising edges (benches/include/ctrl.sp).
- **Icarus 13: `$isunknown` of a concatenation takes the wrong branch.** Fix: the bench uses
  `^{...} === 1'bx`.
- **Icarus 12 (/usr/bin) refuses the bench's constructs, and ngspice refuses its .vvp.** Fix: the
  Makefile builds with /usr/local/bin/iverilog (Icarus 13).
- **A missing .vvp makes d_cosim warn of 0 ports and carry on or hang.** Fix: the Makefile builds it
  before any bench; ctrl_cosim stops with an error when no CMP_CLK pulse is seen.
- **abort_in_wake failed after K_WAKE went from 10 to 6.** Cause: the case lowered EN 4 cycles into
  the wake, which with the synchroniser's 2 to 3 cycles now landed after INT_RST fell. Fix: the case
  lowers EN K_WAKE - 5 cycles into the wake, so it still tests an abort during wake.

## Benches (continued)

- **The typical deck's ideal count moved from run to run (73.1, 70.0, 75.8 against a count of 73).**
  Cause: two things in the forced measurement after the conversion. The macro slept for a few us
  before the forcing began, so the trim strings and trees were still recharging (sub-us time
  constants through ~600 kohm); and with INT_RST low the OTA's outputs kept drifting open-loop, so
  Cint carried C dV/dt (~20 nA) into the forced nodes. Fix: PD_N and INT_RST are held from READY on
  (the bridge never sleeps), and the OTA's outputs are forced to VDD/2 with the bridge nodes. The
  deck prints ideal_settle_ppm (change of i0 over 2 us): 79 ppm at tt, 6 to 7 at the extremes; the
  ideal density then equals the static operating point's (0.5781 at tt).
- **The noise deck's read-back of per-device noise would take ~45 min a corner.** Cause: ngspice's
  control commands slow down with the number of vectors in memory (~38,000 per-device densities).
  Fix: the deck writes the density plot as a binary raw file and measure/post_noise.py integrates
  it and sorts the devices.
- **ota_loop's operating point fell back to a transient one at ss_cold under the planted fault.**
  Symptom: gmin and source stepping failed and the transient operating point crept for over 20
  minutes (the uncompensated OTA oscillates), so the fault run would time out rather than fail.
  Cause: a stiff DC point (the OTA in unity feedback through the 1 TH inductors, against its CMFB);
  whether ngspice finds it changed with small edits of the deck, and ngspice run by signoff (in its
  HSPICE compatibility mode) converged where a plain ngspice run of the same deck did not, so only
  runs through signoff count. Tried, each clean and faulty at ss_cold: nodesets with more Newton
  iterations (railed points of 1.2 to 1.8 V at tt, ss_cold, ff_cold); nodesets on the bias as well
  (railed); rshunt = 1 Tohm (clean converged, faulty hung even with the fallback bounded by optran);
  nodesets on the OTA's pins with noopiter. Fix: the last, which found the right point at all five
  corners clean (PM 81.9 to 86.0 deg) and, with the fault, PM -7 to -12 deg at four corners and a
  wrong point at ss_cold that fails the OP check (pm_deg = -999).
- **Open: the noise deck finds no valid operating point at ss_cold.** Symptom: gmin and source
  stepping fail and ngspice's transient fallback leaves the outputs ~1.17 V apart, so the deck
  stops and prints noise_c_rms = -1 there (the other four corners converge). Tried, each through
  signoff at ss_cold: rshunt = 1 Tohm (hung in the fallback); nodesets on the OTA's pins with
  noopiter (wrong point, 1166 mV); the same with gmin = 1e-11 (the first operating point was right,
  0.17 mV, but the noise analysis's own re-solve failed); nodesets on the bias and the OTA's inner
  nodes from a converged ss_cold point, with and without noopiter (wrong point); without the
  sensitivity copy of the bridge (wrong point). ota_loop, with the same DC set-up, converges at
  ss_cold. Left on signoff/pending for the corner closure.

## Crossed corners (the issue of that name)

Each leaf's shortest bench ran once at the crossings beyond the locked corners (`make crossed`:
signoff/crossed.toml, the locked corners untouched): ss at -40 C and 1.98 V; ff at 125 C and 1.62 V;
ss transistors with low passives (-40 C, 1.62 V); ff transistors with high passives (125 C, 1.98 V).
Runs of 2026-12-20 on the first cut's leaves (`signoff sim signoff/crossed.toml BENCH --corner ...`):
- **Nothing stopped working.** db_bias (1.13 to 2.12 uA, settled in 1.21 to 1.45 us, 0.01 to 0.28 nA
  in power-down), db_comparator (1 mV in 3.9 to 7.4 ns, every decision right, 0.08 to 0.15 uA), the
  integrator bench (A0 72.3 to 74.5 dB, GBW 11.8 to 19.9 MHz, CM margin 55.9 to 68.2 deg, swing 4.2 to
  5.4 mV, 8.9 to 16.1 uA), ota_loop (79.2 to 89.8 deg), powerdown (0.14 to 2.19 nA) and the wake-up
  (11.2 us, every validity check passed) met their rows at all four.
- **The bridge's mid-code ratio leaves the range at the crossings as at the locked corners.** mu at
  25 C, code 31/31: 0.095 (ss, high passives), 0.094 (ss, low passives), 0.757 (ff, low), 0.758 (ff,
  high); mu at 125 C down to -0.392 and at -40 C up to 1.115. Cause: the kit's transistor corner moves
  the poly resistors (design review F8), and either resistor corner moves mu the same way, so
  crossing the passives against the transistors changes mu by under 0.002. Fix: the corner closure's
  bridge (recentred arms, Rd and Rt of the arms' width, the range sized on the spread); the new bridge
  was run again at the crossings (see the review table, crossed corners).
