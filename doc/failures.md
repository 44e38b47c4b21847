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
- **The input swing at each DAC edge (first cut).** With a 5 ns ideal DAC edge the peak input swing
  reaches 13.7 to 19.6 mV (the 8 mV budget holds on the ramp itself, 3.9 to 5.9 mV). The real RDAC
  edge is slowed by Rd's distributed RC; the conversion decks show +-2.2 mV at the sampling points
  at tt. Left for the corner closure, which fixed it on the real edges (The RDAC edge, below).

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
- **The noise deck found no valid operating point at ss_cold (first cut).** Symptom: gmin and source
  stepping fail and ngspice's transient fallback leaves the outputs ~1.17 V apart, so the deck
  stops and prints noise_c_rms = -1 there (the other four corners converge). Tried, each through
  signoff at ss_cold: rshunt = 1 Tohm (hung in the fallback); nodesets on the OTA's pins with
  noopiter (wrong point, 1166 mV); the same with gmin = 1e-11 (the first operating point was right,
  0.17 mV, but the noise analysis's own re-solve failed); nodesets on the bias and the OTA's inner
  nodes from a converged ss_cold point, with and without noopiter (wrong point); without the
  sensitivity copy of the bridge (wrong point). ota_loop, with the same DC set-up, converges at
  ss_cold. Left for the corner closure, which fixed it (Simulating the extracted bridge, below).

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
  bridge (recentred arms, Rd and Rt of the arms' width, the range sized on the spread), run again
  at the crossings below.

Runs of 2026-12-21 on the corner closure's extracted bridge (`signoff sim signoff/crossed.toml BENCH
--corner ...`, one bench at a time; the chopped integrator's bench at the crossings is in doc/chop.md):
- **bridge_dc:** the trimmed ratio stays inside 0.063 to 0.936 at both ends, the trim's margins are
  9.3 steps or more, the 125 C slope 4499 to 4582 ppm/C, the trimmed error at -40 C -0.38 to +0.16 C:
  met. The trimmed error at 125 C misses at the two crossings with low passives: +0.573 C (ss
  transistors, 1.62 V) and +0.768 C (ff, 1.62 V), against -0.428 C (ss, high passives, 1.98 V) and
  -0.240 C (ff, high passives, 1.98 V). Its sign follows the resistor corner, not the transistors':
  the kit's res-low corner moves res_high_po's head and body apart (the same cause as ff_hot's +0.78
  C; pending row bridge_trim_err_hot, three attempts above). The bridge's own current is 18.20 and
  18.46 uA at the low-passive crossings against its 18 uA share of the budget, a row set at tt
  only; the whole macro's active current there is 32.3 and 37.3 uA (wake-up deck) against 50.
- **bridge_dc again, on the mirror selection's bridge** (run x2, second session): codes 53/47
  (ss, 1.98 V), 8/29 (ff, 1.62 V), 53/51 (ss, low passives), 7/61 (ff, high passives); -40 C errors
  +0.137, -0.271, -0.371, +0.184 C (met); 125 C errors -0.273 and -0.006 C (met; -0.428 and -0.240
  before) and +0.804 and +0.769 C at the two low-passive crossings (missed, the resistors' as
  before); margins 9.46 steps or more; the bridge's current 16.8 to 18.5 uA (18.49 at ff, 1.62 V).
  The power-down and integrator decks' runs at the crossings since their mends: Integrator bench
  under mismatch and Power-down deck, below.
- **wakeup:** 11.203 us at all four, every validity check passed; active current 27.8 to 37.3 uA.
- **ota_loop:** 57.6 to 66.8 deg (both chop states) against 55.
- **powerdown: the deck stopped at two crossings.** Symptom: the transient aborted at 1 ns ("timestep
  too small" on the integrator's supply probe) at ss with low passives and at ff with high
  passives, so no figure. Cause: KLU, set in the deck for speed; the sparse solver runs the same
  deck. Fix: the power-down deck runs on the sparse solver: 0.15 nA (x_ss_rlow) and 2.57 nA
  (x_ff_rhigh), and ff_hot's figure is unchanged (2.56 nA); with KLU the other two crossings gave
  0.17 and 2.51 nA.
- **On the binary rheostats' bridge (issue 13; run XF, 2026-12-21, `signoff sim signoff/crossed.toml
  bias comparator integrator ota_loop bridge_dc powerdown wakeup --corner
  x_ss_cold_hv,x_ff_hot_lv,x_ss_rlow,x_ff_rhigh -j 5`, the circuit of d03b675):** nothing stopped
  working. Met at all four: wake-up 11.203 us, power-down 0.17 to 2.57 nA, ota_loop 59.3 to 66.8 deg,
  every integrator, bias and comparator row (integrator CM margin 54.7 deg at ss with low passives,
  the least), the bridge's -40 C error (-0.384 to +0.138 C), its densities after the trim and its
  margins (18.5 low, 10.7 high). Missed: the trimmed error at 125 C at the two low-passive crossings
  (+0.592 C at ff, 1.62 V; +0.924 C at ss), as at ff_hot and at tt with low resistors (+0.671 C):
  the resistors' head/body split, out of reach (db_bridge: the corner closure, below). The bridge's
  current 16.3 to 17.8 uA (its row binds at tt). The four combinations that complete the nine
  (x_ss_rnom, x_ff_rnom, x_tt_rhigh, x_tt_rlow): bridge_dc and bridge_codes, db_bridge: the coarse
  trim on all nine combinations, below; doc/bridge.md.

## db_bridge: the corner closure (design review F2, F7, F8, F9)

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
- **Open: the trimmed error at 125 C (F8) and the coarse trim terms' drift (F9).** Trimmed at 25 C, the
  bridge DC reads -0.61 C (ss) and +0.78 C (ff) at 125 C against 0.5, and the coarse codes' trim
  terms drift 0.28 to 0.42 C against 0.05 (doc/bridge.md, Results). Attempts on the F8 and F9 misses: (1) W 0.35 segments replaced by the W 1 mix (the first cut's 
  ff gain error was +1.5 %, now +0.8 %); (2) coarse trees widened (NMOS W 8 L 0.5 -> W 16 L 0.35, 
  PMOS W 16 L 0.5 -> W 64 L 0.35): the PMOS path at ff 25 C fell from 5686 to 1484 ppm, but the 
  ss drift stayed (0.64 -> 0.42 C at 50/31) and leakage appeared at 125 C; (3) the half selection 
  made two T-switches (a single final switch with VGS ~ 0 leaked ~1 nA into Rt_c at 125 C at the 
  mid code): tt's curve moved by 1e-4 at 125 C, the drifts little. A hand model of the kit's 
  resistor equations (head without TC, body tc1 5.14e-4 tc2 1.22e-6, generic tc1 8.916e-4 tc2 
  8.443e-7, the corners' head, body and sheet factors) gives ff +0.66 C at 125 C (simulated 
  +0.78) and ss -0.07 C (simulated -0.61): ff's miss is the resistors' (the res-low corner moves 
  the head -12.5 % and the body -14.8 %, so Rn's TC falls), ss's is the trim path's. In the model a 
  res_generic_po share of ~0.55 in Rd, Rt and the strings (0.50 now) brings ss and ff to ~+0.47 C: 
  not simulated for lack of time. For F9 the remaining choices are the architecture's other one, 
  a follower between each tree and its Rt (a bias port; the trees then carry no current and can 
  be long and narrow), or fewer series switches (one decoded level) with pfet_01v8_lvt on the 
  upper half; neither was tried.
  (4) (session of 2026-12-21, second) the trees narrow at minimum length, once the coarse trim
  had a mirror selection and each Rt_c doubled (The trimmed conversion's common mode, below): the
  junctions' leakage into the string at 125 C was the larger part of the drift. Term drift 0.124,
  0.126, 0.191 C at tt, ss_cold, ff_hot; trimmed error at 125 C -0.273 C at ss_cold (met) and
  +0.778 C at ff_hot (the resistors', unchanged).
  Out of reach (issue 13, 2026-12-21; design review G3): what misses is the kit's res-low corner,
  which scales res_high_po's TC-free head by 0.875 and its body by 0.852, so Rn's head share rises
  from 0.290 to 0.2955 and its TC falls: a change of the bridge's slope that a one-point trim
  cannot remove. The review's hand model of the kit's resistor equations gives +0.66 C (ff), +0.75
  C (tt) and +0.97 C (ss) at 125 C with low resistors; none of the pair's levers brings every
  transistor corner within 0.5 C (a larger res_generic_po share in Rd and Rt moves ss three times
  faster than ff and the other way; longer res_high_po segments in Rd and Rt leave tt and ss at
  +0.72 and +1.16 C; longer arm segments move tt and ff apart and push the 512-cycle step at 125 C
  to 0.51 C, past 0.5). The row keeps printing its figure as unmet, with out_of_reach records
  (doc/attempts/bridge_trim_err_hot-1.md to -4.md: the three simulated attempts above and this
  analysis), and the error budget carries up to +1.0 C at 125 C for low resistors.

## The RDAC edge and the trimmed conversion (design review F5, F3)

Diagnostic decks outside CI: the trimmed conversion's deck stopped after 10 decisions, with the
swing split by the last event before each time point (tt, code 31/31, 2026-12-21).
- **The integrator's input swing on the steered RDAC's edges read 21 to 28 mV against 8.** Split at
  tt (24.4 mV in all): after a BS edge 24.4 mV, after CMP_CLK's rising edge ~2 mV above the quiet
  level, after a CHOP edge ~1.5 mV, quiet 2.7 mV. Ideal switches alone gave 15.5 mV (the DAC current
  step against the integrator's ~10 ns loop); the gates' charge and the latch's skew add the rest.
  Tried: an RC on BS and BSB at the gates (tau 50 ns: 13.3 mV; 200 ns: 7.2 mV): a transmission gate
  at mid-rail breaks before it makes, so DA or DB floats through the edge and dumps Rd's current
  when the other switch closes. Fix: four gate lines (db_bridge_gdrv: an inverter on VDD_BR with one
  strong and one weak long device, and a MOS capacitor), each switch closing on a fast edge and
  opening on a ~2 mV/ns ramp (make before break), the two transitions mirror images; 12 MOS, area
  0.870 -> 0.879 mm2, LVS and DRC clean; bridge_dc at tt unchanged. Trimmed conversion swing 7.70 mV
  (ff_cold) and 6.38 mV (ss_hot), typical 5.07 mV (tt).
- **The comparator's kickback moved the integrator's outputs by 4 to 5 mV at ff_cold**, where they
  stand ~0.5 V apart, and Cint carried the step to the bridge nodes. Fix: an RC in front of the
  input pair (res_high_po W 0.35 L 200, ~0.19 Mohm; nfet W 5 L 5, ~0.21 pF): < 0.4 mV. Comparator
  rows still met (1 mV decision 7.41 -> 7.77 ns at ss_cold, spread 0.33 -> 0.70 ns); ota_loop 61.4
  to 66.2 deg at tt, ss_cold, ff_hot.
- **The trimmed count missed by 2.35 (ff_cold) and 2.87 counts (ss_hot)** (fixed: The trimmed
  conversion's common mode, below). Not the swing (the
  mean input is ~0.04 mV, ~0.06 counts). Cause: the trim currents flow into VGP alone, so they move
  both nodes together by -14.9 mV (ff_cold, code 7/30) and +13.0 mV (ss_hot, 54/49) from VDD_BR/2,
  where the bench's ideal ratio is taken; the trim paths' ~2 uS into VGP then carry that much less.
  The ideal ratio at the nodes' own common mode (reported, count_error_cm) agrees with the count
  within 0.005 (ff_cold) and 0.36 counts (ss_hot). Attempt (reverted): Rcm from the coarse string's
  mid tap to VGN, so that a common-mode move draws alike from both nodes: the sensitivity fell from
  2.36 to 0.95 counts per 15 mV, but mu at VDD_BR/2 moved 0.5679 -> 0.5433 (the mid tap is loaded
  by the coarse trim current); a clean mid-supply reference costs ~0.8 uA against the bridge's
  17.63 of 18 uA. Next: a trim injection free of common mode (the trim's topology), or the model
  and the production trim taking the nodes' own common mode (the next issue).

## The trimmed conversion's common mode (design review F3, F9)

Runs of 2026-12-21 (second session), `signoff sim signoff/dense-bridge.toml BENCH --corner ...`
on the extracted bridge; scratch decks (the bridge_codes deck's header with the schematic of a
variant, one operating point each) outside CI.
- **The trimmed count missed by 2.35 (ff_cold) to 3.97 counts (ff_hot).** Cause (previous entry
  of "The RDAC edge and the trimmed conversion"): the coarse trim flowed into VGP alone and moved
  both nodes by up to 15 mV from VDD_BR/2. The architecture's Principle takes the bridge, RDAC and
  trim as symmetric, so that their common-mode currents cancel: the trim was not. Fix (attempt 3
  on trimmed_count_error after the gate lines and the filter, which mended the swing, and the
  reverted Rcm): a mirror selection, the same trees on taps C0..C63 with each bit's lines swapped,
  so code k passes C(63-k) = VDD_BR - V_C into VGN through its own Rt_c; each Rt_c 20 half pieces
  (twice the single one's, the same range). With the first cut's tree sizes (run tr1, ss_hot and
  ff_cold): the nodes' common mode 0.59 and 0.77 mV from VDD_BR/2 (was -14.9 and +13.0), counts
  0.70 (ff_cold, was 2.35) and 1.16 (ss_hot).
- **The mirror doubled the trees' leakage into the string at 125 C.** Symptom: bridge_codes' term
  drift rose to 0.60 C at tt (0.34 before), bridge_dc's trimmed error at 125 C at tt against the
  former curve +0.69 C. Cause, from scratch decks at tt, 125 C: the string bows outward (C44 +11.7
  mV, C8 +0.1 mV at the mid code), which raises every coarse term by ~1 %; with the PMOS trees'
  junctions removed (ad = as = pd = ps = 0) the bow's upper half disappears, and L 0.35 -> 0.5
  changed nothing: the PMOS trees' drain junctions in the n-well (W 64, twice as many now) feed the
  upper taps, the NMOS trees' pull the lower ones. Narrower trees trade this against their path
  resistance at ss, -40 C, 1.62 V. C51 - C13 change from 25 to 125 C at code 50/31 (tt; ff at
  1.98 V) and the PMOS path at code 50 (ss, -40 C, 1.62 V), schematic: W 64 L 0.35 +9.8 mV (ff
  +8.5), 1786 ppm; W 32 L 0.35 +6.5 mV, 3166 ppm; W 24 L 0.25 +4.1 mV, 2268 ppm; W 24 L 0.15 (NMOS
  W 6) +3.6 mV, 958 ppm (W 32 at L 0.15 +15.5 mV at the mid code's bow: minimum length leaks
  below threshold when wide); W 16 L 0.15 +3.6 mV, 1354 ppm; W 12 L 0.15 +2.7 mV (ff +4.7), 1827
  ppm; W 8 L 0.15 (NMOS W 4, half selection W 24 / W 8) +2.0 mV (ff +3.4), 2687 ppm. Kept: W 8 /
  W 4 at L 0.15 (attempt 4 on bridge_trim_term_drift). bridge_codes (run b2): term drift 0.124 C
  (tt), 0.126 (ss_cold), 0.191 (ff_hot), from 0.337, 0.417, 0.278 before the mirror: still above
  0.05. The codes next to mid-rail drift 0.25 C at tt (4.96 before). bridge_dc with tt's curve
  regenerated (code 19/39; run b3): trimmed error at 125 C -0.273 C at ss_cold (met; -0.612
  before), +0.778 C at ff_hot (missed, as before: the resistors' head/body split at the res-low
  corner, not the trim). The bridge's area 0.879 -> 0.938 mm2; with the first cut's tree sizes it
  was 1.61 mm2 (the switch column).

- **Under mismatch the trimmed bench trims one die and converts another.** Symptom (run
  mm7, `signoff sim signoff/mismatch.toml trimmed --corner tt --samples 7`, samples 1 to 6): the
  ideal counts spread 66.0 to 73.4 where every die trimmed on itself should read ~71 at tt (the
  nominal die: 71.35). Cause, as far as read: benches/trimmed.py runs the trim search and the
  conversion as two ngspice sessions, and the kit's mismatch is drawn per session (the same seed,
  other instances and order), so the code found is another die's. The count error is still taken
  against the conversion's own die (0.14 to 1.95 counts, met in the six). Next: one session for
  both, or the search's operating points inside the conversion's session. Mended (issue 13):
  One die trimmed and converted, below.

## db_integrator and db_ctrl: the chopper (design review F1)

- **CHOP high for half a period after an abort (first sketch, not committed).** Cause: a toggle flop
  on CLK's falling edges alone clears half a period after the rising edge that lowers PD_N. Fix:
  CHOP is the toggle flop ANDed with the clock-gate enable; the two change on opposite edges, so the
  AND cannot glitch, and CHOP falls on the edge that lowers PD_N (the bench's case chop_abort runs
  the abort with CHOP at 0 and at 1).
- **ota_loop's DC point railed at ss_cold with NMOS-only choppers.** Symptom: outputs 1163 mV apart
  in both chop states (pm_deg = -999; the first cut converged there). Cause: the input pins sit at
  VDD_BR/2 (0.79 V at 1.62 V), where a pfet_01v8 of L 0.5 carries 13 nA/um at VSG 0.8 V
  (tables/gmid.csv), so the first switches were nfet_01v8_lvt W 2 L 0.5 alone; above ~0.8 V they
  turn off and leave a pair's gate floating, and the DC solve found such a railed point. Fix:
  transmission gates (a pfet_01v8 W 1 L 0.5 beside each NMOS) at both choppers; the NMOS still
  carries the signal at mid-rail. Then CHOP = 0 converged (PM 80.1 deg) and CHOP = 1, solved after
  it in the same session, railed (1169 mV); a nodeset at VDD/2 on the pair's gates (g1, g2, behind
  the input chopper) made both converge (80.1 deg each).
- **ota_loop's DC point at ss_cold, whatever the nodesets (three attempts, then a new set-up).** With
  the transmission gates and a nodeset on g1/g2, signoff's run railed CHOP = 0 (1169 mV) and left
  CHOP = 1 at -13.4 mV (transient fallback), while the same deck with the nodeset line one place
  higher converged in both states. Tried, each at ss_cold as signoff runs ngspice: no noopiter
  (railed, 1.0 and 1.18 V); nodesets on d1, d2, m1, m2 as well (railed); gminsteps = srcsteps = 40
  (railed); inductors of 10 mH so that the transient fallback could move their current (13 and
  34 mV off). Cause: with 1 TH across each Cint the OTA sits in unity feedback with its inputs' common
  mode tied to its outputs' (VDD/2) against the bridge's (VDD_BR/2, ~20 mV lower), gmin and source
  stepping fail, and the transient fallback cannot move the inductors' currents. Fix: a DC servo in
  place of the inductors (the outputs' difference, low-passed at 1e9 s, drives a floating current
  into INP and out of INN; open at AC), as the integrator bench's XA does with its source: converged
  at all five corners in both chop states, PM 74.9 (ff_hot) to 79.1 deg. This departs from the design
  review R5's wording (1 TH across each Cint) and keeps its purpose (a DC point that the bridge's
  imbalance cannot rail, open at AC); the noise deck keeps 1 TH (its inductors' admittance is
  negligible from 1 Hz, and it converged at all five corners with the nodesets below).
- **Runs outside signoff mislead.** ngspice run by hand on signoff's run.sp converged at ss_cold
  where signoff's run did not; signoff's start-up file holds `set num_threads=1`, `set
  ng_nomodcheck`, `set norefvalue`, `set numdgt=10` and `set ngbehavior=hsa`. The same lines in a
  `.spiceinit` beside a copied run.sp reproduce signoff's result (25 s an operating point instead
  of a 3- to 5-minute bench); `ngbehavior=hsa` alone did not.
- **Integrator bench: timestep too small at a CHOP edge.** A transient of the offset instance XK with
  CHOP running, inside the deck's 20 us transient, stopped at a CHOP edge at tt (1 ns edges, from a
  B source and from a plain pulse source) and at ff_hot (5 ns edges). Not solved: the transient
  check of the switching term moved to chop_mismatch (its own short deck, 1 ns edges, tighter
  tolerances), which ran 60 samples without a stop; the integrator bench keeps XK's two static
  operating points (vos0_mv, vos1_mv, resid_mv).
- **chop_mismatch printed no row figure after its transient.** Cause: the conversion constants were
  read as node voltages after the transient, so each became a 10,000-point vector and `echo`
  refused it ("too many args"). Fix: their first point.
- **Miller nodes float in power-down behind the output chopper.** Cause: the pull-ups sat on d1/d2,
  and an NMOS switch passes only VDD - Vt to the second stage's gates. Fix: their own pull-ups on
  m1/m2.
- **The residual with CHOP running read ~5 % of the unchopped offset (sigma 0.13 mV over 30 samples).**
  Cause: the offset servo was frozen at the CHOP = 0 operating point, so in the CHOP = 1 half periods
  the source and the input differed by 2 Vos, a current flowed into Cint in those halves only, the
  outputs ramped one way, and the input error that a ramp needs (ramp/(2 pi GBW), the R6 effect)
  added to one state's mean alone. Fix: for the transient the servo is proportional (input
  difference = -(V(OUTP) - V(OUTN)), loop time constant ~0.2 us), so no mean current flows into
  Cint: the switching term then reads 2.6 uV sigma (-4.6 to +6.5 uV) against a DC residual of
  30.5 uV sigma (chop_mismatch, tt, 30 samples).
- **The bridge copy makes a sample cost 90 s.** Symptom: chop_factor (db_bridge with its nodes held,
  in the same session as the offset) took 1 min 33 s at tt: ~30 s of expansion and 2.4 s an
  operating point for the bridge, against 26 ms an operating point and < 1 s of set-up for the
  integrator and bias alone. Fix: the 30-sample deck (chop_mismatch) carries no bridge and takes the
  bridge's d mu/d Vos and d mu/dT from benches/include/chop_k.sp, written from chop_factor at tt;
  the row chop_factor_const fails if the two differ by more than 1 % (after any change of
  db_bridge: rerun chop_factor and rewrite chop_k.sp).
- **ngspice names plots by a counter over all analyses.** Symptom: the integrator bench's CM loop
  read `ac1.yoo` as missing once a second operating point ran before the AC runs (the AC plots
  became ac2, ac3). Fix: the second operating point (CHOP = 1) runs after the AC runs.
- **The noise deck's operating point at ss_cold (the first cut's open item, design review F4).** With
  the choppers in, gmin stepping from the start (noopiter) failed at ss_cold and the transient
  fallback left the outputs 13.4 mV apart, CM -25 mV (CHOP = 0; CHOP = 1 with the gates' nodeset:
  railed). The transient fallback cannot work in these decks: the 1 TH inductors hold their
  current at 0, so the bridge's imbalance cannot flow. Fix: nodesets on the pins and on g1, g2,
  and Newton's method before gmin stepping (no noopiter): both states converge at ss_cold (0.17 mV).
  A deck whose operating point is off now prints no noise figure at all (post_noise.py), so the row
  reads not measured instead of -1.
- **Strings in ngspice's `if`.** `if $cond eq ref` compares vectors: conditions are numbered.

## Layout of the core

- **Notches at the MOS pins.** Symptom: Magic's metal1 spacing (met1.2) and area (met1.6) errors at
  the gate and source/drain vias of the small MOS. Cause: a 0.2 um strap joining a 0.4 um via pad
  to the generator's contact metal left 0.05 um slots; and with only the top gate contact the
  generator shifts the device off the cell's origin, so the strap missed the contact. Fix: straps
  as wide as the pads, and the gate and contact positions read back from the generated cell.
- **Rp's drawn total moved the density.** Symptom: the extracted bridge gave mu 3.4e-4 below the
  schematic at tt (~0.06 C). Cause: Rp drawn as 38 units of 63.16 um is 2400.08 um, not 2400, and
  mu moves by (Rd/2)/Rp = ~10 times Rp's relative error. Fix: equal units on a 0.01 um grid with
  the last unit taking the remainder, so every drawn total equals the schematic's; the extracted
  and schematic mu then agree to 1e-6.
- **Magic marks a large top cell as a chip.** Symptom: a layer 81/14 (LOWTAPDENSITY) shape over the
  middle of the core. Cause: Magic's GDS style emits it on any top cell over 500 um, for the chip
  level latch-up rule (15 um to a tap instead of 6). Fix: `layout/finish.py` deletes it; every MOS
  has its own ring anyway.
- **Straps of two interleaved arms met.** Symptom: the script's own check stopped on metal2 straps
  of both arms in one column. Cause: both arms' straps were metal2; with A B A B rows a strap over
  the other arm's rows meets that arm's via pads. Fix: A B B A rows, the second arm's straps on
  metal3; rows of two arms need an odd count a row (an even one turns a row's exit back to its top,
  onto the other arm's straps).

## Simulating the extracted bridge

- **Every whole-macro bench ran ~5 times slower on the extracted bridge.** Symptom: the wake-up deck
  at tt took 680 s on Magic's extraction against 144 s on the schematic (2026-12-20). Cause: the flat
  extraction holds ~33,500 capacitors, ~27,000 of them between two nets, whose off-diagonal entries
  slow ngspice's default solver (Sparse 1.3). Tried: KLU (315 s); the coupling between two nets that
  stay static during a conversion moved to ground, each capacitor kept at its value on both nets
  (201 s, same figures: t_wake 11.2032 us, active current 29.846 uA). Fix: both (make extract,
  layout/ground_static_coupling.py; `.option klu` in the whole-macro transient decks).
- **KLU everywhere made the chopped residual's deck ~80 times slower.** Symptom: one sample of
  chop_mismatch took over 20 minutes in the clean-clone run (15 s with Sparse 1.3). Cause: KLU had
  been set for every deck through the configuration. Fix: `.option klu` only in the decks of the
  whole macro's transient (wake, conversion, powerdown).
- **make extract could not start on a clean clone.** Symptom: `signoff extract` of the sign-off
  configuration refused to run because the netlist that its `extracted` key names did not exist
  yet. Fix: the extraction runs through the drawn bridge's own configuration (signoff/db_bridge.toml).
- **chop_factor did not finish on the corner closure's bridge (fixed).** Its operating points
  through the trim trees fell to gmin stepping after 1,000 failed Newton iterations each (its
  tolerances, reltol 1e-5, keep direct Newton from converging). Fix: gmin stepping from the start
  (`.option noopiter`): ~4 min at tt. The constants were 6.2 % off the first cut's; chop_k.sp was
  regenerated from that run (`make chopk`, 2026-12-21), and chop_factor_const then read 0.00034 %.
- **The noise deck's operating point railed at ss_cold on the extracted bridge (fixed).** Cause: the
  1 TH inductors across Cint tie the inputs' common mode to the outputs' (VDD/2, ~20 mV above the
  bridge's own), and the transient fallback cannot move the inductors' currents. Fix: ota_loop's
  DC servo with a 1e11 s time constant (0.07 % of Cint's admittance at 1 Hz). All five corners
  converge (outputs 0.01 to 0.12 mV apart; `signoff sim signoff/dense-bridge.toml noise --corner
  tt,ss_cold,ss_hot,ff_hot,ff_cold`, run N4 of 2026-12-21: 2.83 to 7.34 mC). The input pair now
  sits at the bridge's common mode: tt moved 4.303 -> 4.264 mC, ff_hot 5.039 -> 5.033 mC.
- **The noise deck took 6 to 14 min a corner.** Cause: six operating points of 40 to 75 s each
  (Newton failing, then gmin stepping) and a second extracted bridge for the sensitivity. Fix: no
  copy (after the noise analysis, switches hold the nodes at VDD_BR/2 and the outputs at VDD/2 and
  one DC sweep over BS and temperature reads the currents), the operating-point gate read from the
  noise analysis's own point through reverse-biased probe diodes, gmin stepping from the start,
  10 points a decade (0.01 % on the chopped figure): ~36 s a corner (run N4).
- **The bridge's DC benches spent most of their time failing Newton below 0 C.** Each operating
  point starts afresh in ngspice; below 0 C direct Newton never converged within 1,000 iterations
  (~16 s) before gmin stepping (~6 s). Fix: the first Newton try cut to 100 iterations below 0 C,
  `.option klu` in the bridge's DC decks (the same figures as Sparse 1.3 at tt, ss_cold, ff_hot),
  operating points simulated once and shared (bridge_dc 49 -> 31, bridge_codes at tt 53 -> 39), and
  a trim search that narrows a bracket of simulated codes by interpolation: the same code as the
  successive approximation (162 targets on a mock bridge, and the corners' codes 1151, 54/49, 7/30
  on the extracted one) in 5 to 9 operating points instead of 22 to 29. bridge_dc at tt 576 -> 154 s,
  the trim session of the trimmed conversion 153 -> 61 s (ss_hot); every printed figure the same.
- **bridge_codes took 34 minutes of CI at its three corners (fixed).** Symptom: after the
  binary rheostats (23 codes, 72 to 96 operating points a corner) the bench took 508 to 827 s a
  corner (run G), over half of CI's budget overshoot. Cause: each operating point's plot kept the
  extracted bridge's ~11,000 node vectors, and setting a code (set_code's lets and alters) slowed
  with every plot kept; each op also started afresh. Fix: the bridge's DC decks save only the
  vectors they read; bridge_codes runs each condition's 24 points as one DC sweep of an index
  source that sets the code and BS through B sources (benches/include/bridge_swept.sp), each
  point starting from the one before. Every printed line the same at tt, ss_cold and ff_hot
  (2026-12-21, fourth session, on a machine shared with niced mismatch runs): 611 -> 149, 682 ->
  117, 770 -> 197 s of CPU; bridge_dc at ss_cold 225 -> 187 s and bridge_mm on three samples
  218 -> 199 s, their lines the same.
- **Transient decks: the time points follow the logic edges.** 73 % of a conversion's time points
  lie within 30 ns after a CLK edge (the 1 ns ramps of the clock and of the controller's outputs
  through the digital-to-analog bridges); ngspice forces trtol to 1 with XSPICE devices, and gear,
  device bypass, itl4 and minbreak did not help. The wake-up deck's maximum step 50 -> 200 ns: 7 %
  fewer points, the same figures (run W2, five corners). The conversion keeps 50 ns (its swing is
  read on the time points; 200 ns saved 4 % and swapped two decisions of the bit-stream).
- **The power-down deck crawled or stopped.** Symptom: at tt it did not finish within signoff's 30
  minutes (KLU, 2026-12-21), and at two crossed corners KLU stopped it at 1 ns (Crossed corners,
  above). A lead: the DC point leaves the comparator's SR latch metastable (BS = BSB = 0.735 V at
  tt) and this deck aborts the wake-up before the first decision; a nodeset on BS/BSB fixed tt but
  moved the trouble to ss_hot and ff_hot. Fix so far: the sparse solver (ff_hot, the row's corner,
  2.56 nA as before; both crossings measured). Then (session of 2026-12-21, second): the power-down
  state taken after three real decisions (Power-down deck, below).

Symptom, cause, fix, with the runs that showed each (2026-12-21, on the tree before the coarse
trim's mirror selection; the extracted bridge rebuilt by `make extract` from that tree).

- **CI's CPU went over its budget on the mirror selection's bridge.** Symptom: the clean-clone
  .ci/run of 4a5323c (run D0, 2026-12-21, second session; other runs sharing the machine for part
  of it) passed, but its benches took 217.9 CPU-minutes against 150 (125.8 before): bridge_mm
  3375 s of runs (931 before), bridge_dc 1292 (507), bridge_codes 1694 (942), trimmed 2802 (1704),
  wakeup 1322 (750), layout_dc 400 (100). Cause: besides the bigger netlist (7,111 res_high_po
  against 5,311; 430 MOS against 300), direct Newton now fails within 1,000 iterations at the
  bridge's operating points (every one of bridge_mm's under mismatch, 0 of 6 before; 18 of 31 in
  bridge_dc at tt, 8 before) and ngspice then starts gmin stepping afresh. Fix: noopiter in the
  bridge fixture (bridge_dc, bridge_codes, bridge_mm, bridge_tt, layout_dc, the trim search) and in
  ota_loop: the same printed figures (bridge_dc and ota_loop at tt, bridge_mm samples 2 and 6 to the
  last digit; bridge_codes at tt to 2e-4 of a figure), 2 to 2.4 times faster (bridge_mm sample 2:
  111 s -> 46 s, bridge_dc tt 480 -> 225 s, bridge_codes tt 455 -> 316 s, ota_loop tt 152 -> 91 s;
  the first figures under CI's load, the second alone). The CI run after it (run D, the clean clone
  of e9fb4f4): 161.0 CPU-minutes, still over 150 (trimmed 2296 s of runs, bridge_mm 1324,
  bridge_codes 1162, wakeup 1100, bridge_dc 693, ota_loop 583, the no_miller fault's five ota_loop
  runs ~710; seven other simulations shared the machine during its last ~9 minutes, the faults').
  On a quiet machine (run E, the clean clone of 7d4f8d1): 140.8 CPU-minutes, within 150.

## Integrator bench under mismatch

- **The transient stopped in 3 of 30 samples.** Symptom: `signoff sim signoff/mismatch.toml
  integrator --corner tt --samples 30` (run IM0) voided samples 8, 27 and 29: "timestep too small;
  time = 9.5e-06, timestep = 2.5e-21: trouble with node vck#branch", so mm_integrator_a0 had 27 of
  30 values though each log held its a0_db (signoff voids a run on any ngspice error). The deck
  itself then printed transient figures from the truncated window (i_pd_na = 0 over 16 to 9.5 us).
- **Cause, as far as it was traced.** On sample 27 by hand (its run.sp and signoff's start-up file):
  - XT alone (XA, XL, XK, XC and their servos removed) stops the same way, at RST's rise;
  - the stop is at the first step after a voltage source's breakpoint from ~9 us on, whatever the
    source and the edge: RST's rise at 9.0, 9.45, 9.5 or 9.55 us, a breakpoint on RST's PWL with no
    edge at 9.4 us, an unconnected PWL source's corner at 9.4 us, RST as a PULSE; a breakpoint at
    8.4 us runs, and the current sources' pulse breakpoints (Idp, Idn, every 0.5 us) always run;
  - with RST's rise taken off breakpoints the full deck stopped at PD_N's fall (12 us) in all
    three samples;
  - it needs `set ngbehavior=hs` (signoff's start-up file has hsa): without it sample 27 runs;
    more Newton iterations a step (itl4 = 100) and reltol = 1e-4 did not help; looser charge
    tolerance (chgtol = 1e-12), a 10 ns maximum step and Gear's method ran all three, xmu = 0.495
    one of three. Why a voltage source's breakpoint fails there was not found.
- **Fix.** RST's rise at 9.5 us and PD_N's fall at 12 us come from B sources (the same 10 ns
  ramps), so no voltage source has a breakpoint after 6.01 us; the deck prints no transient figure
  when the transient ends before 20 us (the operating-point and AC figures above it still print;
  checked by hand on sample 27's run.sp with the former PWL sources put back: a0_db, gbw_mhz and
  cm_pm_deg printed, then "the transient stopped at 9.5 us; no transient figure").
  Chosen over Gear, chgtol and the maximum step because every figure before 12 us stays bit for bit
  the same at tt (the others moved t_wake_us by 0.05 to 0.6 % and swing_peak_mv by up to 1.7 %);
  i_pd_na (16 to 20 us, after the new PD_N ramp) moved 0.57691 -> 0.579997 nA at tt.
- **Runs after the fix.** `signoff sim signoff/dense-bridge.toml integrator --corner
  tt,ss_cold,ff_hot,ss_hot,ff_cold` (run I1, against the former deck as run I0): every row figure
  the same to its six printed digits (swing 3.9375 to 5.9075 mV, current 8.0868 to 17.037 uA, A0
  71.874 to 74.834 dB, GBW 10.998 to 21.309 MHz, CM margin 57.764 to 64.271 deg) but i_pd_na:
  0.57691 -> 0.579997 (tt), 0.466997 -> 0.469811 (ss_cold), 2.12891 -> 2.12987 (ff_hot), 2.09203 ->
  2.0928 (ss_hot), 0.467667 -> 0.465774 nA (ff_cold); leak_na moved by under 3e-5 of itself. `signoff sim
  signoff/mismatch.toml integrator --corner tt --samples 30` (run IM2): all 30 samples ran;
  mm_integrator_a0 71.973 to 75.089 dB (worst sample 1), met; GBW 11.73 to 19.53 MHz, CM margin
  55.59 to 75.07 deg, current 9.92 to 14.26 uA, power-down 0.577 to 0.582 nA, t_wake 0.45 to 4.04 us,
  headroom 254.5 to 295.1 mV, offset (vos0_mv) -4.94 to +5.53 mV.
  `signoff sim signoff/crossed.toml integrator --corner x_ss_cold_hv,x_ff_hot_lv,x_ss_rlow,x_ff_rhigh`
  (run IX): all four ran; swing 4.25 to 5.43 mV, current 8.88 to 16.07 uA, A0 72.26 to 74.45 dB, GBW
  11.80 to 19.87 MHz, CM margin 54.69 to 66.96 deg, power-down 0.48 to 2.13 nA: met.
- **Open: the input swing under mismatch.** swing_mv reads 0.53 to 9.75 mV over the 30 samples, above
  8 mV in samples 1, 5, 8, 16, 22 and 24 (9.09, 9.10, 8.30, 8.32, 9.75, 8.00 mV). The bench's swing
  holds the sample's input offset as well as the ramp's error (sample 22: offset -4.94 mV; sample 1:
  0.81 mV, with the lowest GBW, 11.7 MHz). The row integrator_swing is judged at the corners only and
  signoff/mismatch.toml has no integrator swing row (mm_trimmed_swing is the conversion's); not
  changed here.
- **cm_pm_deg read -999 in every mismatch sample.** Cause: the copy of the CM sense branch draws its
  own mismatch, so its element-by-element equality with the leaf's failed. Fix: the check compares
  the drawn sizes (the resistors' W and L; the MIM's capacitance within 2 %, which the kit gives
  without sizes), then the copy takes the leaf's element values.

## Power-down deck

- **Fragile start.** Symptom (doc/failures.md, The power-down deck crawled or stopped): the deck
  aborted the wake-up at 8 us, before any decision, so the comparator's SR latch kept the DC point's
  metastable state (BS = BSB = 0.735 V at tt), and its figure depended on when PD_N fell. Fix: EN
  falls at 12.7 us, after the first decision; the controller's abort lowers PD_N at 15.5 us after
  three decisions (12.5, 13.5, 14.5 us). The figure is printed only when the third CMP_CLK rise came
  before PD_N's fall, PD_N fell before 25 us, and |BS - BSB| was above 0.8 VDD at PD_N's fall and
  at the window's end. The window is 35 to 40 us (19.5 us after PD_N's fall, as before), so the
  transient still ends at 40 us. Sparse solver kept.
- **Runs.** Former deck (run P0) against this one (run P1), `signoff sim signoff/crossed.toml
  powerdown --corner tt,ss_cold,ff_hot,x_ss_rlow,x_ff_rhigh` (the former deck under another bench
  name, the same configuration): i_pd_na 0.1844 -> 0.20726 nA (tt), 0.14779 -> 0.17023 (ss_cold),
  2.5587 -> 2.5764 (ff_hot, the row's corner; limit 500), 0.14334 -> 0.1646 (x_ss_rlow), 2.5669 ->
  2.5902 (x_ff_rhigh). Every run: third decision at 14.503 us, PD_N fell at 15.503 us, latch_v 0.9998
  to 1. The figures rise by 1 to 15 %. Both windows start 19.5 us after PD_N's fall, but
  the state before it differs (three decisions and integration here, the wake-up's reset before), and
  the sub-nA corners' tail still decays in the window (tt: 0.222 to 0.201 nA from 34-37 to 37-40 us);
  not traced further. Time at ff_hot, the two decks side by side: 3 min 24 s
  against 3 min 14 s (ngspice 137 s against 123 s). The same deck with EN falling at 8 us, before any
  decision, printed "no figure" (t_dec3 not found), run by hand on P1's tt run.sp.

## One die trimmed and converted (design review G4)

Issue 13, 2026-12-21 (third session of the corner closure), runs c1 to c5 below.

- **Symptom** (run mm7, before the mend): under mismatch the ideal counts of samples 1 to 6
  spread 66.0 to 73.4 where a die trimmed on itself reads ~71 at tt.
- **Cause.** The kit's resistor and MOS subcircuits (the combined models that signoff's header
  includes) carry `AGAUSS(0,1,1)` in their parameter expressions, scaled by `MC_MM_SWITCH` (1 in a
  sample's header, with `.option seed=N`); each instance's expressions are evaluated as the session
  expands its netlist, so a device's draw depends on what was expanded before it (as read from the
  models and shown by run c3 below; ngspice's source was not read). The trim session expanded the
  bridge alone (XB db_bridge in bridge_fixture.sp), the conversion the whole macro (XA db_analog:
  XPDSW and XBIAS before XBR), so the bridge's devices took other draws: another die.
- **Fix.** Both sessions now instantiate one file, benches/include/macro.sp: the trim pins, XA
  db_analog and the forcing's switches and sensors that the conversion used for its ideal ratio.
  XA is the only subcircuit instance of either deck; the rest (sources, switches, B sources, the
  controller's XSPICE models) draws nothing. The trim session (benches/include/trim_at_25.sp)
  replaces the controller by sources at the levels it leaves asleep after READY (PD_N 0 and
  INT_RST 1 through the same 1 ohm, CMP_CLK 0, CHOP 0, READY 1), turns the forcing on (ctl 1, no
  lift) and sets BS through the forcing's switches from vbs and vbsb. So the search's operating
  points see what the conversion's ideal ratio sees: the nodes at VDD_BR/2 behind the real header
  (db_pdsw), the integrator's outputs at VDD/2, PD_N held high and INT_RST low through 1 mohm, the
  currents read through the same sensors vfxp and vfxn. trim_search.sp takes the sensors' names in
  ts_ip and ts_in (default i(vxp), i(vxn): bridge_dc and bridge_tt are unchanged).
- **The check.** After its search the trim session takes one more pair of operating points (BS 0,
  BS 1) at the code found and the conversion's temperature (the header's .temp, passed as
  `.csparam check_temp`): trim_check_mu. benches/trimmed.py prints it, the conversion's mu_ideal and
  their difference (trim_check_diff, trim_check_ppm), and exits non-zero, printing no count, when
  they differ by more than 1e-4 (0.0128 counts at 128 cycles).

### Runs c1 to c5 (2026-12-21)

On the extracted bridge unless said. c1 ran just before commit 6952e9c (the same
bench less its trim_check_ppm line), c5 at a later commit with the same benches;
c2 to c4 in copies of 6952e9c whose signoff/dense-bridge.toml
left out the rows trimmed_count_error and trimmed_swing, so that `--samples` ran the samples alone
(without them it adds a nominal run at the overridden corner); the bench files are the commit's.

| run | command | code | trim_check_mu | mu_ideal | difference | count error | swing |
|---|---|---|---|---|---|---|---|
| c1 | `signoff sim signoff/dense-bridge.toml trimmed --corner ss_hot` (nominal die) | 53/47 | 0.0667423 | 0.0667432 | -9e-7 | 1.457 counts | 4.45 mV |
| c2, sample 1 | `signoff sim signoff/mismatch.toml trimmed --corner tt --samples 2 -j 1` | 20/54 | 0.557409 | 0.557412 | -3e-6 | 0.349 counts | 3.52 mV |
| c2, sample 2 | the same run | 18/51 | 0.557022 | 0.557027 | -5e-6 | 1.300 counts | 7.20 mV |
| c5 | `signoff sim signoff/dense-bridge.toml trimmed --corner ff_cold` (nominal die) | 8/29 | 0.934824 | 0.934824 | 0 | 0.658 counts | 7.28 mV |
| c3, sample 1 | c2's command on a copy with tests/faults/other_die.patch applied | 18/56 | 0.557342 | 0.528856 | +2.85e-2 | (none: exit 1) | |

- c1: the nominal die passes; code, count error (1.457) and swing (4.45 mV) as CI's run D (1.46,
  4.45): the trim session's whole-macro operating points find the bridge-alone search's code. The
  difference is at the echo's six digits; the conversion's i0 still moves by 14.5 ppm of i0 - i1
  between 144 and 146 us (ideal_settle_ppm), of the same order.
- c5: the other corner CI runs the bench at: the same code, count error and swing as run D (8/29,
  0.66 counts, 7.28 mV); no difference at the echo's six digits.
- c2: under mismatch both sessions hold one die: the ideal counts of samples 1 and 2 are 71.35 and
  71.30 (the nominal die's at tt: 71.35), where run mm7's samples read 66.0 to 73.4. Both samples
  meet mm_trimmed_count_error (2 counts) and mm_trimmed_swing (8 mV) and the new
  mm_trimmed_one_die (3 and 5 ppm against 100); mm_trimmed_frac_count_error is not measured (no
  frac_count_error in that tree: it came with the fractional count, below). measure/mismatch_table.py on this run's folder
  printed the table and both checks (and exits 1: the short benches' rows and frac_count_error
  were not printed there).
- c3: the planted difference (one kit resistor expanded before XA in the trim session only) gives
  the trim session another die: it trims to 18/56 where the same sample's own die trims to 20/54,
  and the check fails by 2.85e-2 (bench exit 1, no count printed); its conversion's ideal count,
  67.7, lies in run mm7's spread. The run's sample 2 was stopped
  after its trim session (not needed).
- c4 (make mismatch's path): `signoff sim signoff/mismatch.toml trimmed --corner tt --samples 2 -j 1
  --schematic`, sample 2: code 17/55 (the schematic's devices expand in another order than the
  extracted netlist's, so its sample 2 is another die than c2's), trim_check_mu 0.557262 and
  mu_ideal 0.557262 (no difference at the echo's six digits), count error 0.670 counts, swing 5.14
  mV. Wall time on the shared machine: trim session 2.0 min, conversion 18.2 min (c2 on the
  extracted bridge: 1.6 to 1.8 and 26.2 to 28.0 min).
  Sample 1: code 18/52, trim_check_mu and mu_ideal 0.557365 (no difference), count error 1.343
  counts, swing 6.71 mV; trim session 1.7 min, conversion 19.4 min. On the schematic the
  conversion's forced currents settle to 0.07 and 0.55 ppm (ideal_settle_ppm) against 13.6 to 30.6
  ppm on the extracted bridge, whose capacitance slows the forcing's settling: the extracted runs'
  differences of a few 1e-6 are of that order. measure/mismatch_table.py on this folder printed
  both samples' checks (and exits 1: frac_count_error not printed, the short benches not run).

### CPU of the trim session

The whole macro's operating points against the bridge alone's, at ss_hot (nominal), on run c1's
header and cells, each session run by hand with /usr/bin/time and signoff's .spiceinit
(SPICE_USERINIT_DIR on c1's spice/ folder), one after the other on the shared machine: the former
bridge-alone session (benches/include/trim_at_25.sp as at 62e9220) 70.6 s user, 9 operating
points, code 53/47; the whole-macro session (6952e9c) 87.3 s user, the same 9 search points and
code, and the check's 2: +16.7 s, +24 %. CI runs the trimmed bench at ss_hot and ff_cold: about
+0.6 CPU-minutes if ff_cold's share is alike (ff_cold not timed). Without signoff's .spiceinit the
same two sessions took 117 and 155 s. The search's mu at 25 C behind the real header (0.5681) and
the bridge-alone one (0.56813) give the same code: the header's drop cancels in the ratio, so tt's
committed curve (made on the bridge alone) stays the search's aim.

### The mismatch run's tooling

- `make mismatch`: the short benches as before (build/mismatch), then the trimmed conversion over 30
  samples at tt on the bridge's schematic (`--schematic`, build/mismatch-trimmed), the reason beside
  the target: mismatch moves the bridge's DC ratio, which the extraction's capacitance does not. What
  the schematic leaves out: the extraction's capacitance moves the RDAC's edges, so the count error
  and the swing over the 30 samples are without the wiring's capacitance; make corners judges those
  on the extracted bridge at five corners. A sample took ~20 minutes of wall time on the schematic
  (run c4) against ~28 on the extracted bridge (run c2), on a shared machine.
- signoff/mismatch.toml: mm_trimmed_frac_count_error (trimmed.frac_count_error, at most 0.4 counts;
  the figure comes with the conversion's fractional count, design review G5) and mm_trimmed_one_die (trimmed.trim_check_ppm, at most 100 ppm, the bench's 1e-4).
- measure/mismatch_table.py OUT [OUT ...]: reads both folders; a row's column reads "not printed"
  when no sample printed its figure, "none" for a sample
  without a value; either exits non-zero. Then the one-die check of each sample from its run log
  (trim_check_mu, mu_ideal, the difference, within 1e-4 or not), so that a sample whose check failed
  (its bench exited non-zero, no row judged) still shows its two ratios. Not run on a 30-sample run.

### Trap: a deck run by hand is not the deck signoff runs

- **Symptom.** The planted trim session, run by hand with `ngspice -b` on sample 1's header and
  cells, trimmed to 18/53 (mu 0.567925 at 25 C); the same deck (comments and include paths apart)
  under signoff trimmed to 18/56 (0.568102).
- **Cause.** signoff runs every simulation, a command bench's sessions too, with
  SPICE_USERINIT_DIR on its run's spice/ folder, whose .spiceinit sets `ngbehavior=hsa` among
  others ("Compatibility modes selected: hs a" in the log); by hand ngspice ran without a
  compatibility mode, which draws and evaluates the kit's expressions otherwise.
- **Fix.** A hand run of a deck that signoff wrote sets SPICE_USERINIT_DIR to that run's spice/
  folder. Figures from hand runs without it are not used here (the CPU comparison above was run
  with it).

### Run MM: the 30 samples on this bridge (2026-12-21, fourth session)

`make mismatch`'s two commands on 0306ccf (the circuit of d03b675), trimmed conversion on the
bridge's schematic; each sample's figures in doc/mismatch.md. One die in every sample (the check
at most 2.0e-5, 0 in 15 samples); count error 0.32 to 1.36 counts (met); every sample trimmed to
0.5571 to 0.5575. Two own rows missed:
- **The swing over 8 mV in 6 of 30 samples (up to 12.21 mV, sample 22; the nominal die 4.10).**
  Cause inferred, not measured: the figure is the largest |V(VGP) - V(VGN)|, and with the input
  chopper the integrator's offset stands at the bridge nodes as a square wave of its own size (up
  to ~5.5 mV over the integrator bench's 30 samples), on top of the DAC edges' swing; the input
  pair itself sits at its offset's balance, so the figure overstates what the pair sees. Not
  fixed: a bench that reads the swing about each chop phase's mean, and the samples run again
  (~17 CPU-hours), come next; the row stays pending with this figure.
- **The fractional count over 0.4 counts in 13 of 30 (up to 0.80, sample 30; the nominal die
  0.23 on the schematic, 0.917 extracted at tt).** The G5 error (the RDAC's make-before-break
  overlap, pending after four attempts, The DAC's charge and the bit pattern), which mismatch
  spreads; the two largest errors fall on samples with large swings (22: 12.21 mV, 0.80; 30: 8.94
  mV, 0.80), but over the 30 samples the two correlate weakly (r = 0.34, from doc/mismatch.md's
  columns). Pending with the G5 row.
Time: ~36 to 40 minutes of wall time a sample on 8 shared cores (31 runs in four waves, 20:08 to
21:46 UTC), the short benches ~10 minutes after.

## db_bridge: the coarse trim on all nine combinations (design review G1, G2)

Issue 13, 2026-12-21 (third session of the corner closure). Figures are from scratch runs on the
schematic bridge (plain ngspice decks outside the tree, one corner each, the kit's files as `signoff
sim` writes them, the bridge through db_pdsw as in the new fixture), unless a note names a `signoff
sim` run. Attempts 1 to 3 below are attempts 5 to 7 on bridge_trim_term_drift.

### The nine combinations of transistor and resistor corners (G1)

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

### Coarse trim, attempt 1: two shared rheostats tapped by four trees (not kept)

- Symptom: at tt, 125 C, every coarse term shrank by ~5.4 % against 25 C: 6.82 C at code 0/31,
  4.80 C at 4/31 (bridge_codes on the schematic, `signoff sim ... bridge_codes --corner tt
  --schematic`, the first run of this work); -40 C moved them by only 1.5e-4 in mu (~0.03 C), so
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

### Coarse trim, attempt 2: four binary rheostats with bypass switches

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

### Coarse trim, attempt 3: the rheostats' feet lifted off the rails (kept)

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
  RDAC's transmission gates sit at mid-rail and their resistance in series with
  Rd rises at ss, -40 C, 1.62 V (inferred, not measured on the gates).
- The fine trim's tree (W 4) leaked into its string at 125 C (31/0 moved 0.063 C at ff, low
  resistors, 1.98 V); at W 1 0.039 C. Its rail part (2 half pieces of Rt_f between VSS and F0)
  made no difference there (0.057 C without it at W 4): its junctions, not subthreshold current.

### Switch widths (attempt 3's sizing)

On the extracted bridge, `signoff sim signoff/dense-bridge.toml bridge_codes --corner tt` with the
coarse switches at W 12/36 and Rt_f 12 half pieces (a run of this work, not kept): term_drift_c
0.122 C at 48/31, every code from 32 to 63 0.06 to 0.12 C, 0 to 28 0.015 to 0.05 C, fine
range 1.50. The same bench on the schematic at W 8/24: 0.087 C at 48/31 (0.06 to 0.09 above
the middle), ss_cold 0.14 C at 32/31 (125 C) and 0.09 C at 0/31 (-40 C). The codes above the
middle move with W, so at tt and 125 C the junctions rule; at ss, -40 C the gain change of the
RDAC step (above) and the switches' resistance. W 8/24 kept.

### The fine range against trim_step

With Rt_f = Rt_fc = 12 half pieces the fine range was 1.51 of the largest coarse step (0.0221, at
the range's ends; 0.0188 at the middle; tt, schematic), but its largest step ~0.00057 in mu,
~0.106 C at tt's slope at 25 C, past the specification's trim_step (0.1 C; judged by the model,
not built). Back at 13 half pieces (as before this work): ~1.3 of the largest coarse step and
~0.09 C. The margin of the fine range row is then ~4 %; a smaller coarse step would widen it
(the coarse range is ~+-0.60 against the ~0.53 that the nine combinations and the 5.4-step rows
need), not tried.

### Figures on the extracted bridge (commit 8cc6c36)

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
bench's time at tt was not measured in this work).

### Still missed: bridge_trim_term_drift (attempts 5 to 7 above; four before)

Best figures, on the extracted bridge of commit 8cc6c36 (bridge_codes, runs
r_codes_tt, r_codes_corners, r_codes_crossed3): 0.088 C at tt (48/31), 0.140 C at ss_cold
(32/31), 0.062 C at ff_hot (0/31), 0.098 C and 0.077 C at tt with high and with low resistors
(48/31), against 0.05. Every code now in the row (0 to 60 by fours, 63, 28/31, 34/31, 31/0,
31/63); the mid-rail codes no longer stand out. Not tried: a coarse step split so that the mid
code does not sit at the MSB's transition (e.g. the mid code's paths at 31.5 units by a half
unit in each path), longer feet (more of Rt_c at the rail, less overdrive), the RDAC's gates'
share at ss, -40 C.

### The drawn bridge's row and the header

- Symptom: `signoff run signoff/db_bridge.toml` ended SIGNOFF FAIL, spec: "drawn_mu_25: db_pdsw
  has no layout yet; met on the schematic".
- Cause: with the bridge fixture feeding VDD_BR through db_pdsw, layout_dc needed db_pdsw, which
  was listed there as a schematic-only cell; the drawn block's configuration holds one row on
  that block alone, and a cell without layout fails it.
- Fix: layout_dc feeds the bridge from VDD directly again; the fixture's sources and the bridge
  moved to benches/include/bridge_core.sp, which bridge_fixture.sp (with the header, for the
  macro's rows) and layout_dc.sp (without) include. bridge_tt re-run through the split fixture
  gave tables/bridge_tt.csv's 34 points to the last digit; signoff run: SIGNOFF PASS.

## The DAC's charge and the bit pattern (design review G5)

Issue 13, 2026-12-21 (third session of the corner closure).

Status: the RDAC is unchanged (the corner closure's); the fractional count, its row and
the DAC's charge per transition are built. trimmed_frac_count_error is unmet at ss_hot (1.033
counts against 0.4; met at ff_cold, 0.345) and typical_frac_count_error at tt (1.414) after the
four attempts below, the best of which (3) read 0.075 at ss_hot but failed the swing rows (tt not
run on it).

- **Symptom, measured.** Trimmed conversion at ss_hot on the corner closure's tree (62e9220: the bridge before the binary rheostats, the same RDAC) before any change (run
  build/before_ss_hot, `signoff sim signoff/dense-bridge.toml trimmed --corner ss_hot`, code 53/47,
  2026-12-21 14:33 to 14:56): count 10 against the die's ideal 8.543 (count_error 1.457), fractional
  count 9.576, frac_count_error 1.033 counts against the new 0.4 row; dac_step_ratio 0.892 (the
  review read 0.88), dac_rise_charge -0.248 and dac_fall_charge +0.132 decision steps, so each run
  of ones delivers 0.115 of a step less than its count (dac_run_charge -0.115); swing 4.45 mV.
  The stream is one isolated 1 every 13 cycles; read per interval, the 1's own interval moves the
  integrator by -156.6 mV, the 0 after it by -15.0 mV against +15.25 mV for a plain 0, against the
  -213 mV a decision should give (forced currents: a / mu = 228.6 mV a step).
  At ff_cold on the same tree (run build/before_ff_cold, code 8/29, 2026-12-21 15:08 to 15:31):
  count 119 against 119.66 (count_error 0.658), fractional count 119.31, frac_count_error 0.345
  (met), dac_run_charge +0.042 (its runs of zeros, isolated there, lose the charge), swing 7.28 mV.
  Typical conversion at tt on that tree (`signoff sim signoff/long.toml typical --corner tt`, run
  build/typical_tt, code 31/31, 2026-12-21 16:38 to 17:05): count 93 against 93.847 (count_error
  0.847), fractional count 92.433, frac_count_error **1.414** against the new 0.4 row (unmet),
  dac_step_ratio 1.015, dac_rise / fall / run charge -0.083 / +0.122 / +0.039 steps: ~36 runs of
  a density 0.73 stream at +0.039 each make the 1.4 counts; swing 4.31 mV.
- **Not the gate lines' shape.** The bridge alone with its nodes held at VDD_BR/2 by ideal sources
  (as benches/include/bridge_fixture.sp), BS and BSB from db_comparator with its inputs set per cycle,
  the nodes' differential current integrated per cycle, code 31/31: the charge moves late by the
  same amount both ways, and a run of ones delivers its count to within a few thousandths of a step.
  Schematic bridge, the charge a transition's own interval misses (+) and the next one gains (-),
  in decision steps, and the sum over the pattern's runs of ones: ss_hot +0.062 / -0.063 (54-cycle
  pattern, 9 runs: -0.002 to +0.010 a run); on a 21-cycle pattern with 4 runs, tt +0.034 / -0.034
  to -0.037 (sum -0.007), ss_cold +0.031 / -0.031 to -0.033 (-0.003), ff_hot +0.048 / -0.048 to
  -0.049 (-0.003), ff_cold +0.021 / -0.020 to -0.021 (+0.007).
  Extracted bridge (that tree's extraction) at ss_hot: rise +0.066 to +0.071, fall -0.070 to -0.071,
  -0.011 over 4 runs. The four lines are mirror images by construction (XDN1 = XDN0, XDP1 = XDP0,
  XCN1 = XCN0, XCP1 = XCP0, each line drives one switch of DA and one of DB) and measure so.
- **Cause: the make-before-break overlap shunts the integrator's input.** A loop scratch (the
  real db_pdsw, db_bias, db_integrator with CHOP toggling mid-cycle, db_comparator for BS, and a
  reduced bridge: the real arms, switches, gate drive and lines, each Rd piece lumped into two
  devices, no trim networks, an ideal current into VGP setting the density) reproduces the
  conversion at ss_hot: rise +0.226, fall -0.112, a run loses 0.114 steps (with CHOP held: the same,
  +0.114); the same reduced bridge held by ideal sources gives +0.059 / -0.063. Waveforms read at
  ss_hot: after each BS edge the closing switches close in ~15 ns and the opening ones stay fully on
  for ~200 ns while their slow line ramps from the rail to the switch's threshold (GN0 1.61 -> 1.27 V,
  GP0 0 -> 0.24 V). For that time DA and DB each connect VGP to VGN through two switches (~3 kohm
  each), a shunt of ~1/3 kohm across the integrator's input, of the order of the integrator's own
  input transconductance (its input error is ~3.8 mV while it ramps at ~1.3 uA: ~340 uS). The DAC's
  differential current is zero while both switches are on, but the arms' and trim's is (i0 + i1)/2,
  which the integrator must still take in; about half of it goes through the shunt instead for
  ~200 ns, at the rise and at the fall alike: the two losses add instead of cancelling, and they
  grow with |mu - 1/2| (ss_hot, ff_cold) and with the time a slow line needs from its rail to the
  switch's threshold (longest where the thresholds are low: hot, and ff). Attempt 3 below, which
  raised that path ~30 times, took the conversion's run loss at ss_hot from 0.115 to 0.016 steps:
  the cause holds on the extracted bridge too. At ff_cold it did not move the run charge
  (+0.042 -> +0.046): the cause there was not found.
- **Attempt 1 (not kept): a tail resistor between each switch and its node end.** Each Rd made of
  9 pieces and a half piece, then a half piece (db_bridge_ph, ~124 kohm) after each of its two
  switches to VGP and VGN, so that Rd is still 10 pieces in the current's path but the overlap's
  shunt passes two tails (~250 kohm): loop scratch at ss_hot, run loss 0.114 -> 0.015 steps
  (whole pieces as tails: 0.009), held nodes still mirror images (-0.003). But the integrator's
  input swing in the 450 ns after an edge rose from 4.9 to 11.4 mV in the same scratch (either
  tail size): DA and DB, no longer tied to a held node by a closed switch, take the switches' gate
  kick at the fast edges (DA 0.857 -> 0.767 V in 6 ns) and return it through the tails, one into VGP
  and the other into VGN, so a common-mode kick becomes a differential one. The 8 mV swing row
  would fail; not carried into the schematic or the layout.
- **Attempt 2 (not kept): smaller switches.** The same loop scratch with the four gates at W 12/24
  and 6/12: run loss 0.072 and 0.045 steps (swing 5.2 and 5.5 mV after the edges); not enough, and
  a W 6/12 gate is ~0.5 % of Rd in series, with its MOS temperature drift, in the steady state.
- **Attempt 3 (reverted): a weak steering gate and a strong bypass gate on each path.** The four
  gates on the slow lines became steering gates of W 1/2 (15 kohm at ss_hot, 10 at tt, 2.3 to 3.6
  at ff, 379 at ss_cold, by an operating point at VDD_BR/2; the W 24/48 gate: 0.09 to 0.5, 4.8 at
  ss_cold), so that the overlap's path from VGP through DA (or DB) to VGN is ~30 times higher; a
  W 24/48 bypass gate beside each carried the steady state, opened by a NOR of the new BS level
  (BN1 = NOR(BSB, GN0), BN0 = NOR(BS, GN1), BP = NOT BN; NOR pfet W 0.42 L 8 in series, nfet
  W 0.42 L 0.5; BP inverter nfet W 0.42 L 8, pfet W 2) and closed once the old path's slow NMOS
  line had fallen through the NOR's threshold. 20 MOS more (450), area 0.938 -> 0.986 mm2 (the NOR
  gates and inverters in the last MOS row), `signoff run signoff/db_bridge.toml` SIGNOFF PASS (DRC,
  LVS). Loop scratch at ss_hot: run loss 0.114 -> 0.019 steps, swing after the edges 5.0 -> 5.4
  mV. Trimmed conversions on its extraction (runs build/after_ss_hot, build/after_ff_cold,
  2026-12-21 15:32 to 15:58, against build/before_ss_hot and build/before_ff_cold on that tree):

  | corner | figure | before | steering and bypass |
  |---|---|---|---|
  | ss_hot (53/47) | count_error | 1.457 | 0.542 |
  | | frac_count_error | 1.033 | 0.075 |
  | | dac_step_ratio | 0.892 | 0.991 |
  | | dac_rise / fall / run charge (steps) | -0.248 / +0.132 / -0.115 | -0.157 / +0.142 / -0.016 |
  | | swing_mv | 4.45 | **8.20** |
  | ff_cold (8/29) | count_error | 0.658 | 0.657 |
  | | frac_count_error | 0.345 | 0.383 |
  | | dac_run_charge | +0.042 | +0.046 |
  | | swing_mv | 7.28 | **9.58** |

  The pattern error at ss_hot went, but the swing rows (8 mV) failed at both corners, and ff_cold's
  run charge did not move (its cause there was not measured). Read afterwards in the scratch: the
  NOR's threshold with the long PMOS sits near 0.45 V, so at ss_hot the bypass began to close only
  at the end of the cycle (GN0 at 0.39 V after 1 us), and where it closes it closes in ~10 to 30 ns
  onto a DA held only by the steering gate, so its gate kick lands in one node (at ss_cold, with
  DA ~0.16 V above its node, the scratch read 25 mV at that moment); the 8.2 and 9.6 mV themselves
  were not located (the conversion's deck keeps no waveform of the nodes, and the scratch, with its
  reduced bridge, read 5.4 mV). Reverted to keep the swing rows; kept in the project's history
  (commits 911d929 and ead7cb8) for the next attempt.
- **Attempt 4 (never committed): the same steering gates, the bypass closed from the
  PMOS line on a ramp.** The
  close is started by a NAND of the new BS level and the old path's PMOS line (db_bridge_nand2,
  strong series nfet W 1, weak pfet W 0.42 L 8: threshold on the line near 0.5 V, after the old
  steering gate's PMOS is off at ~VDD_BR/2 - |Vtp|), and BN and BP are driven through line drivers
  with one weak W 0.42 L 16 device and a MOS capacitor (~8 mV/ns), so the bypass opens within
  ~30 ns of an edge and closes over ~0.1 us around 0.45 to 0.65 us into the cycle at ss_hot
  (0.45 to 0.7 us at ss_cold). 32 MOS more than that tree (462), area 0.938 -> 0.987 mm2,
  `signoff run signoff/db_bridge.toml` SIGNOFF PASS (DRC, LVS). Loop scratch: ss_hot run loss
  0.024 steps, swing 6.0 mV after the edges and 7.8 mV at the chop edge (7.5 mV on that tree's
  gates in the same scratch); ss_cold run loss -0.002, swing 11.3 / 5.9 mV (11.6 / 6.1 on this
  tree's gates). Trimmed conversion at ss_hot on its extraction (run build/after4_ss_hot,
  2026-12-21 16:05 to 16:29): count 9 against 8.543, frac_count_error **1.738** (before: 1.033),
  dac_step_ratio 0.831, dac_rise / fall / run charge -0.344 / +0.171 / -0.173 steps, swing
  **9.18 mV**: worse than that tree on both figures, while the loop scratch had read it better.
  The scratch (reduced bridge: lumped Rd pieces, no trim networks, an ideal current setting the
  density, schematic wiring) read attempt 3's pattern error as the conversion did (0.019 against
  0.016 steps a run) but neither its swing nor attempt 4's pattern error, so it cannot judge the
  bypass's timing: the next attempt needs a faster bench on
  the extracted bridge (the conversion's deck stopped after ~20 decisions, with the nodes, DA, DB
  and the gate lines written out) before any layout. ff_cold's run (build/after4_ff_cold) had not
  finished when the design was reverted.
- **Directions not tried:** a kick of each opening line towards its switch's threshold (the
  distance runs from ~0.06 V at ss_cold to ~0.5 V at ff_hot, so a fixed kick overshoots at
  ss_cold); the return-to-zero timing of the architecture with a balanced dummy path.

### The fractional count (built, met in the synthetic tests)

- bitstream.fractional (moved from measure/post_rdac_cap.py, which now calls it) and
  bitstream.transition_charge: the rise and fall terms of the integrator's steps fitted with the
  step fixed by the same die's forced ratio. A strictly periodic 1010 stream leaves them
  undetermined; post_typical then says so in words and prints no such figure (no row reads them).
- First attempt at the transition fit took the interval before the first decision as following
  its own value; the synthetic stream starting with a 1 then read -0.11 for a planted -0.12. Fix:
  the transition fit starts at the second interval (its predecessor known).

## The production trim and the fixed fit (issue 8)

- **The carry with the mean coarse step.** Symptom (by arithmetic on bridge_codes' lines at tt,
  run TS1): the coarse step is 0.0221 in mu at the range's ends and 0.0180 to 0.0188 about the
  mid code against a mean of 0.01939, and the fine steps fall ~8 % from fine code 0 to 63; a
  fine code computed from the two mean steps misses by up to ~14 % of a coarse step after a carry
  (~0.0027 in mu, ~0.5 C at 25 C) and by ~1.2 fine steps at the fine range's ends without one.
  Cause: the rheostats' current V / (R + k u) is not linear in k (doc/bridge.md, Coarse steps and
  fine range). Fix: trim/steps_tt.json holds the nominal transfer at the 23 codes bridge_codes
  prints (coarse codes at fine 31, linear between them; fine codes 0, 31, 63, a parabola), and the
  successive approximation compares each count with the target plus half the nominal coarse step
  below the code tried, so that it ends at the nearest coarse code and the fine code moves at
  most about half a coarse step.
- **The first conversion saturates for dice at the range's ends at 25 C.** Symptom: in
  tests/test_trim.py a die whose 25 C trim code is 2/31, 8/46 or 62/31 was refused: the first
  128-cycle conversion, at 32/31, read 128 of 128 (or 0), and the script refused every saturated
  count. Cause: from 32/31 to a code below coarse ~10 (or above ~61) the trim moves mu by more
  than the target's distance to 1 (to 0): 0.568 + 0.45 > 1 for 8/46, the trim code of the kit's
  ff transistors with nominal resistors (doc/bridge.md, x_ff_rnom), one of the nine combinations
  the range is sized on; no first code avoids it, since the dice's mid-code density spans the
  target +-0.6 and the density is bounded to 0..1. Fix: the coarse search reads a saturated
  128-cycle count as a direction (128 of 128 above the target, 0 below): a successive
  approximation needs only each comparison's sign, and a saturated count gives it without doubt
  (it means mu above 127/128 or below 1/128, while the threshold's count lies between 9.7 and
  120.8 from -40 to 125 C; a saturated count against a threshold within 2 counts of an end is
  refused). The fine conversion and the check, whose count values are used, still refuse a count
  at 0 or 4096 (design review R9: a saturated count gives an unknown error). The three dice now
  trim within one fine step at 25 C (tests/test_trim.py, the same three cases, no longer listed
  misses).
- **One fine step.** Symptom: of 4800 synthetic dice at 25 C (1 % step errors, seeds 100 to 114),
  25 end 1.002 to 1.042 fine steps from the target. Cause: half a fine step of rounding plus the
  4096-cycle fine conversion's quantization (one count, 0.54 fine step). Not fixed (the
  procedure has one fine conversion); two such dice stay in the tests as listed misses. ~0.09 C.
- **Carries are rare.** The first carry cases were guessed and did not carry; a scan found 71
  carries (+1) in the 4800 dice and none down; a scan at -40 C (2520 dice, coarse 50 to 58) found
  the fine conversion at most about 0.012 in mu above the target, inside the fine range's reach below
  fine code 31 (0.0149): with the half-step comparison an ideal modulator's count (within one
  count of N mu) does not leave the approximation that far above. The carry down is tested on
  counts written to need it.

## The controller's flow (db_ctrl through OpenROAD-flow-scripts, sky130hd)

### The clock-gate latch's reset seen as a clock enable

- **Symptom:** the first flow (flow/config.mk, flow/db_ctrl.sdc without the exception) stopped in
  clock tree synthesis's timing repair with RSZ-0060 (max buffer count) after 168 hold buffers:
  one endpoint, the clock-gating check at the B pin of a NAND2, hold slack -499.8 ns.
- **Cause:** `always_latch if (!rst_n_i) cg_q = 0; else if (!CLK) cg_q = cg_en;` has no latch
  with a reset in ORFS's latch map, so synthesis builds it as a plain latch with
  GATE = !(CLK & rst_n_i) and D = cg_en & rst_n_i. OpenSTA infers a clock-gating check on that
  NAND; rst_n_i, the output of the flop rst_q[1], rises just after a CLK rise, while CLK is high,
  so the check fails by half a period, and no buffer can mend it. It is no clock enable: while
  rst_n_i is 0 the latch's D is 0, and when it rises the latch closes holding 0 (cg_en is cleared
  by the same reset and still 0 after that edge).
- **Fix:** the SDC disables the NAND's arc from rst_n_i to the latch's GATE (set_disable_timing),
  finding the NAND from the latch (net cg_q) and its reset pin as the input that no clock reaches,
  and stops if the netlist has another shape. OpenSTA has no set_disable_clock_gating_check; the
  flow's write_sdc drops set_disable_inferred_clock_gating, so the next stage saw the check again
  (global routing's repair then stopped the same way); a false path to the NAND's inputs served
  but OpenSTA warned (STA-1551, not a valid endpoint). The gating check of CMP_CLK's AND gate
  (CLK & cg_q) stays. After it the repairs after the tree and after global routing found no setup
  or hold violation; hold slack 0.266 ns slow, 0.110 ns fast.

### The gate-level bench: an unknown output at the first reset (fixed)

- **Symptom:** tests/ctrl/tb_db_ctrl.sv on the synthesised and on the routed netlist (zero delay,
  the kit's FUNCTIONAL models): 33 of 34 cases pass; outputs_registered fails with "change at 1 ns
  (PD_N 0 INT_RST 1 READY 0 COUNT xxxxxxxxxxxxx, RST_N 0)" (READY x too on the routed netlist).
- **Cause:** at 1 ns RST_N first falls (from x). In the RTL every output is updated by one
  nonblocking assignment; in the netlist each flop's reset reaches its output in its own delta
  step, and the monitor, woken by PD_N's change, reads COUNT while its flops are still x. All are
  0 within the same time step: a probe of the routed netlist reads every output 0 at 1.001 ns,
  and reset_idle passes.
- **Fix:** the monitor reads the outputs for unknown values 1 ps after each change, once the time
  step's zero-delay events have settled (an output still unknown then fails, as before); the
  off-edge check stays at the change itself. RTL: 34 cases, 0 failures (make ctrl); `make flow` on
  the merge of the trim and the flow with this bench (run FL3, 2026-12-21): 0 failures of 34 on
  the synthesised and on the routed netlist, the other figures as run FL, 225.4 CPU-seconds.

## The controller's LVS (flow/lvs.py)

### A transistor's size difference read as an unknown verdict (fixed)

- **Symptom:** by hand, on run FL4's extraction, netgen compared against a copy of the kit's SPICE of
  sky130_fd_sc_hd with one PMOS of sky130_fd_sc_hd__dfrtp_1 widened from 0.42 to 2.5 um: the
  first reader of the verdict (flow/lvs.py's verdict() of 1cc8cc6, run on that report) raised
  "unknown verdict", which stops the check with exit 1: a failure, not a pass, but no figure.
- **Cause:** netgen still writes "Final result: Circuits match uniquely." for a wiring that matches
  when device properties differ; the property errors follow that line ("The following cells had
  property errors:" and the cell's name), and the first reader knew only "Property errors were
  found." after the verdict.
- **Fix:** a unique match followed by a list of cells with property errors, or of subcells that
  failed to match, is a mismatch (the JSON's property entries counted: lvs_mismatches = 1 on that
  copy); anything else after the verdict still stops the check. tests/test_lvs_parse.py holds the
  report's form.

## The inaccuracy after a one-point trim on the transistor conversion (design review G5)

Issue 20, 2026-12-22. No simulation was run for this note; it records a report's run.

- **Symptom.** The report behind issue 20 ran the whole macro on transistors (db_analog with the
  drawn bridge's extraction, db_ctrl co-simulated, 1 MHz), trimmed the die at 25 C with
  trim/db_trim.py on its own counts, then read it with the code held through model/fit.json from
  128-cycle conversions at -40, 25 and 125 C: at tt, 1.8 V and on the ss die at 1.62 V the
  reading was low at 125 C by more than the inaccuracy limit of 2.5 C. Its figures are the
  report's; this project has not rerun that conversion, and no bench of it reads the fit after
  the trim.
- **Cause.** The loop balances at a density that departs from the die's own DC bridge ratio by the
  error of the row trimmed_frac_count_error (0.917 counts in 128 at tt, run T3), the RDAC's
  make-before-break overlap. It depends on the bit pattern, so on the density, so on the
  temperature; a one-point trim at 25 C takes out only its 25 C part, and through the fit's slope
  the rest reads as more than 2.5 C at 125 C. The benches judged the bridge alone (bridge_dc) and
  the conversion against its own die's ratio at one temperature, never the two together.
- **Fix.** None yet: the inaccuracy row is on signoff/pending as unmet on transistors (the model is
  not built), and the fractional count's row stays missed after its four attempts (The DAC's
  charge and the bit pattern; not tried: the architecture's return-to-zero timing).
