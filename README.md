# dense-bridge

dense-bridge is a resistor-based temperature-to-digital hard macro for the on-die thermal manager
of a many-core processor, on SKY130 at transistor level. A Wheatstone bridge of res_generic_po
against segmented res_high_po is read directly by a first-order continuous-time delta-sigma
modulator: a two-stage Miller OTA integrator, a StrongARM comparator with an SR latch, and a
resistive DAC switched into the bridge arms close the loop, and the bit-stream density is a ratio
of resistors that gives temperature. A trim of binary rheostats sets the one-point trim, a
beta-multiplier biases the OTA, a header powers the bridge down, and a SystemVerilog controller
wakes the core, counts the bit-stream as a sinc1 decimator and sleeps it again. Its specification
asks 0.5 C per 512-cycle conversion, 2.5 C from -40 to 125 C after one trim, 50 uA active and a
fast wake-up. This tree is the corner closure with its review's faults answered in part (design
review, G1 to G6): the integrator chopped, the RDAC steered at the virtual ground, every bridge
resistor of one width and one mix, a coarse trim whose every switch sits at a rail (four binary
rheostats, no common mode at the nodes) over a range that holds all nine combinations of the kit's
transistor and resistor corners, the one-point trim found at 25 C and the trimmed conversion run on
the same die at the extreme corners with its fractional count, 30-sample rows on the bridge and the
chopped residual, and the bridge core drawn (DRC, LVS) with its extraction simulated by every
bench. The real-number model, the production trim, the controller's flow and the datasheet are not
built yet; signoff/pending lists all that is open, with the rows still missed.

## Block diagram

    EN RST_N OSR[1:0] CLK                                        COUNT[12:0] READY
          |                                                            ^
       db_ctrl (SystemVerilog) --PD_N, INT_RST, CMP_CLK, CHOP-->       |
          ^ BS (counted)                                               |
    db_pdsw -VDD_BR-> db_bridge --VGP/VGN--> db_integrator --OUTP/OUTN--> db_comparator --BS/BSB--+
                      ^ TRIM[11:0], BS/BSB    ^ VBN/VBP, CHOP                                      |
                      |                      db_bias <- PD_N                                      |
                      +---------------------------------------------------------------------------+

| block | file | what it is |
|---|---|---|
| db_bridge | spice/db_bridge.sp | bridge arms (Rp of 24 res_generic_po units, Rn of 120 res_high_po segments), RDAC steered at the virtual ground (two Rd of ten pieces, four transmission gates on make-before-break gate lines that open on a slow ramp), coarse trim of four binary rheostats of 63 equal units at the rails (segments of 1 to 32 units, each bypassed by one NMOS next to VSS or PMOS next to VDD_BR), each into its own Rt_c: VGP draws I(k) and takes I(63 - k), VGN the mirror, so the trim moves no common mode; fine rheostat next to VSS; every resistor W 1 um; drawn: layout/db_bridge.tcl |
| db_integrator | spice/db_integrator.sp | fully differential two-stage Miller OTA, lvt input pair, choppers at the OTA input and at the first stage's output (CHOP), resistive CMFB, Cint 3.9 pF MIM a side, reset switches |
| db_comparator | spice/db_comparator.sp | input RC filter (~20 ns, keeps the clock's kickback off the integrator), StrongARM latch, buffers, NOR SR latch holding the decision |
| db_bias | spice/db_bias.sp | beta multiplier with start-up detector and power-down pull-offs |
| db_pdsw | spice/db_pdsw.sp | hvt header feeding VDD_BR, with its gate driver |
| db_analog | spice/db_analog.sp | joins the five leaves (included by the benches, not a cell) |
| db_ctrl | rtl/db_ctrl.sv | conversion controller, with CHOP at f_clk/2 on CLK's falling edges while the decisions run; rtl/db_ctrl_cosim.sv runs it in ngspice through d_cosim |

## Pins and use

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 1 MHz conversion clock |
| RST_N | in | asynchronous reset, low active (hold low over two CLK rising edges at power-up) |
| EN | in | rising edge starts a conversion (wake, convert, sleep); falling edge clears READY or aborts |
| OSR[1:0] | in | conversion length, latched when EN rises: 00 = 128, 01 = 512 (product), 10 = 1024, 11 = 4096 |
| TRIM[11:0] | in | trim code: [11:6] coarse, [5:0] fine; 31/31 is about the middle of the nine corner combinations' spread at 25 C; the one-point trim at 25 C finds the code (26/41 at tt) |
| COUNT[12:0] | out | ones among the conversion's decisions (sinc1) |
| READY | out | COUNT is valid; the macro has put itself to sleep |

Handshake: after lowering EN, keep EN low for at least 3 CLK cycles and until READY is 0 before
raising it again; a shorter low pulse may be missed, and READY would stay high over the old COUNT.

## Results

From the runs of 2026-12-21 on this tree, on the extracted bridge (capacitance only) and the other
leaves' schematics:
- **run D**, a clean clone's `.ci/run` of e9fb4f4 (pytest 32 passed; `signoff run
  signoff/db_bridge.toml`: SIGNOFF PASS, DRC 0 errors in Magic's rules and the kit's KLayout deck, LVS
  matched, area 0.938 mm2; `signoff run signoff/dense-bridge.toml`: SIGNOFF OPEN, 33 of 42 rows
  passed, every failure on signoff/pending, both planted faults caught; 161.0 CPU-minutes as `make
  test` counts them, over the budget of 150 (seven other simulations shared the machine in its last ~9 minutes; run E below); 34.1 min wall on this 8-core machine);
- **run E**, a clean clone's `.ci/run` of 7d4f8d1 (docs, the pending list and one pytest file after
  run D) on a quiet machine: exit 0, pytest 34 passed, the same verdicts and rows, 140.8 CPU-minutes,
  within the budget of 150 (run D's 161.0 shared the machine), 28.7 min wall;
- **run tr2**, `make corners`' command (`signoff sim signoff/dense-bridge.toml trimmed --corner
  ss_hot,ff_cold,tt,ss_cold,ff_hot`) on 4a5323c (the same circuit as run D; tt stopped at the
  bench's former 30-minute limit, with five runs sharing the machine with others) and tt again
  with 60 minutes (run tr4);
- **runs b2, b3, x2**: bridge_codes and bridge_dc at tt, ss_cold, ff_hot and bridge_dc at the four
  crossed corners on the same bridge (doc/bridge.md; doc/failures.md, Crossed corners);
- **run M** and **run IM2**, `signoff sim signoff/mismatch.toml BENCH --corner tt --samples 30` for
  bias, ota_loop, comparator (run M) and integrator (run IM2), on the bridge before the coarse
  trim's mirror selection (Mismatch, below);
- **run X**, `signoff sim signoff/crossed.toml BENCH --corner ...` at the four crossed corners
  (doc/failures.md, Crossed corners), the leaves' benches on the bridge before the mirror selection.

| Row | Limit | Worst | Unit | Where | Status (run) |
|---|---|---|---|---|---|
| Wake-up from power-down to the first valid decision | at most 20 | 11.203 | us | every corner | met (D) |
| Active supply current, whole macro converting | at most 50 | 32.02 | uA | tt | met (D) |
| Power-down current of the analog blocks | at most 500 | 2.57 | nA | ff_hot | met (D) |
| Integrator OTA phase margin with its loads (the lower chop state) | at least 55 | 58.9 | deg | ff_hot | met (D; 58.9 to 62.9) |
| Quantization step, trim error and step, inaccuracy, model agreement, untrimmed offset (model) | | | | | not built (signoff/pending) |
| Thermal noise of a 512-cycle conversion, chopped .noise estimate (reported) | no limit | 7.13 | mC | ss_hot | 2.84 to 7.13 mC at five corners (D) |
| Trimmed 128-cycle conversion against the same die's ideal ratio | at most 2 | 1.46 | counts | ss_hot | met (D; 0.66 at ff_cold) |
| Integrator input swing on the real RDAC edges, trimmed conversion | at most 8 | 7.28 | mV | ff_cold | met (D; 4.45 at ss_hot) |
| Bridge DC trimmed at 25 C, error at -40 C against tt's curve | within 0.5 | -0.216 | C | ff_hot | met (D; tt, ss_cold, ff_hot cover the five corners) |
| Bridge DC trimmed at 25 C, error at 125 C against tt's curve | within 0.5 | +0.778 | C | ff_hot | missed (D; -0.273 at ss_cold, met; signoff/pending after four attempts) |
| Density after the trim at -40 C / at 125 C | at most 0.97 / at least 0.03 | 0.935 / 0.062 | | ff_hot | met (D) |
| Trim target's margin to the range's ends (coarse steps) | at least 5.4 | 9.58 (low), 11.34 (high) | steps | ff_hot, ss_cold | met (D) |
| The same margins over 30 mismatch samples | at least 5.4 | 18.3 (low), 41.9 (high) | steps | tt | met (D) |
| Non-mid codes' trim terms from -40 to 125 C against 25 C, 1.8 V | at most 0.05 | 0.189 | C | ff_hot | missed (D: 0.123 to 0.189, codes 50/31 and 12/31; signoff/pending after four attempts) |
| Fine range in coarse steps | at least 1.25 | 1.558 | steps | ss_cold | met (D; 1.558 to 1.559) |
| Bridge supply current at 25 C | at most 18 | 17.63 | uA | tt | met (D) |
| Bridge density slope at 125 C (stretch) | at least 3906 | 4641 | ppm/C | tt | met (D) |
| Chopped residual's change after a one-point trim, 30 samples | at most 0.05 | 0.0345 | C | tt, sample 20 | met (D; constants from `make chopk` on this bridge) |
| Chopped residual untrimmed, 3 sigma / mean (reported) | | -0.216 / -0.015 | C | tt | (D) |
| Offset without chopping, 3 sigma / mean (reported) | | -6.8 mV, -15.5 C / 0.98 C | | tt | (D) |
| Integrator bench: swing at the largest ramp, current, A0, GBW, CM margin, power-down | 8 mV, 18 uA, 70 dB, 5 MHz, 45 deg, 100 nA | 5.91, 17.04, 71.87, 11.0, 57.8, 2.13 | | every corner | met (D) |
| Bias: current, settling, power-down | 3 uA, 5 us, 50 nA | 2.20, 1.53, 0.28 | | every corner | met (D) |
| Comparator: 1 mV decision, delay spread, current, power-down, every decision right | 50 ns, 2 ns, 1 uA, 50 nA, 1 | 7.42, 0.34, 0.148, 0.28, 1 | | every corner | met (D) |
| Controller bench failures; co-simulated count and CHOP | 0 | 0, 0, 0 | | tt | met (D; 34 cases) |
| Drawn bridge's density at 25 C, mid code (signoff/db_bridge.toml) | 0.03 to 0.97 | 0.915 | | ff_hot | met (D; 0.231 to 0.915) |
| Planted faults: no Miller compensation; CHOP stuck at 0 | must fail ota_phase_margin; ctrl_failures | | | | both caught (D) |

Outside CI:
- `make corners` (run tr2, tt in run tr4; trim code at 25 C, then 128 cycles): count error 0.35
  (tt, 19/39), 1.46 (ss_hot, 53/47), 0.66 (ff_cold, 8/29), 0.47 (ss_cold, 53/47), 1.08 (ff_hot,
  8/29) counts, all met; the nodes' common mode 0.6 to 0.8 mV from VDD_BR/2 (up to 15 mV before the
  mirror selection, when the count missed by 2.35 to 3.97); swing 3.46 to 7.28 mV.
- `make typical` (tt, code 31/31, 2026-12-21, on the bridge before the mirror selection): count
  error 0.84 counts, swing 5.07 mV; not run again.
- `make rdac` (the steered RDAC's test with the capacitance the kit leaves out; `signoff sim
  signoff/long.toml rdac_cap --corner tt`, 2026-12-21, on the bridge before the mirror selection,
  whose RDAC is unchanged): the fractional count moves by 0.022 counts between BS held at 0 and at 1
  through the wake, against 0.2 (met); not run again.
- `make chopk` (2026-12-21, this bridge): the chopped residual's constants rewritten (3.1 % off in
  the mid code's slope at 125 C, which the former trees' leakage had lowered).
- `make crossed` (run X; the bridge DC again in run x2 on this bridge): nothing stopped working
  after two mends (the comparator's input filter, the power-down deck's solver); the bridge's
  trimmed error at 125 C misses at the two low-passive crossings (+0.804, +0.769 C) as at ff_hot,
  and is met at the other two (-0.273, -0.006 C).

### Mismatch (runs M and IM2, 30 samples at tt, on the bridge before the mirror selection)

| Row | Limit | Worst over 30 samples | Status |
|---|---|---|---|
| OTA phase margin with its loads (ota_loop) | at least 55 deg | 59.3 deg (59.3 to 64.8) | met (on the comparator before its input filter) |
| Integrator DC gain (integrator bench) | at least 70 dB | 71.97 dB (71.97 to 75.09; run IM2, all 30 samples since the deck's mend) | met |
| Comparator: every +-300 mV decision right, held, glitch-free | 1 | 1 in all 30 | met |
| Comparator: every decision right from 1 mV (reported) | | 0 in all 30: each sample's offset exceeds 1 mV, which the first-order loop absorbs | reported |
| Bias supply current | at most 3 uA | 1.72 uA (1.18 to 1.72) | met |
| Trimmed 128-cycle conversion, count error and swing | 2 counts, 8 mV | 1.95 counts (0.14 to 1.95), 7.28 mV (3.36 to 7.28) over samples 1 to 6 only (run mm7, on this bridge: `signoff sim signoff/mismatch.toml trimmed --corner tt --samples 7`, stopped for time after six; 0.35 counts and 3.46 mV on the nominal die) | met in the six run; 24 of 30 not run (~25 CPU-minutes a sample; signoff/pending, mismatch_runs). Each sample's trim search and conversion run in two ngspice sessions, whose mismatch draws differ: the ideal counts spread 66.0 to 73.4 where a die trimmed on itself reads ~71, so the code is not that die's (the count is still judged against the conversion's own die) |

The integrator bench's input-pair swing (no row under mismatch; the row is judged at the corners)
reads 0.53 to 9.75 mV over the 30 samples of run IM2, above 8 mV in six: the bench holds CHOP at 0,
so the figure carries each sample's offset (up to 5.5 mV); in the conversion the integrator chops,
and its swing there is the trimmed conversion's row, not run over mismatch (above).

`python3 measure/mismatch_table.py OUT` prints each sample's figures from a `make mismatch` run.

## Commands

    make test       # pytest; the layout, its extraction and the drawn bridge's sign-off (DRC, LVS);
                    # the whole sign-off; prints signoff/pending, each bench's wall time and the
                    # runs' CPU-minutes
    make typical    # one 128-cycle conversion at tt, code 31/31: the count beside the same die's ideal count
    make corners    # the trimmed conversion (trim at 25 C, then 128 cycles) at the five corners

Other targets: `make layout` (build/layout/db_bridge.gds, its area, layout/db_bridge.png), `make
extract` (the extracted bridge that the benches simulate), `make rdac` (the steered RDAC's test,
design review F7), `make chopk` (the chopped residual's conversion constants against the bridge),
`make crossed` (each leaf's shortest bench at the crossed corners), `make
mismatch` (the short benches and the trimmed conversion over 30 samples, with a table of each
sample's figures), `make tables` (gm/ID tables), `make ctrl` (the controller's bench), `make
cosim` (the controller compiled for d_cosim). `make model`, `trim` and `datasheet` are not built
yet and say so. Outside CI: typical, rdac, chopk, corners, crossed and mismatch (signoff/long.toml,
signoff/crossed.toml, signoff/mismatch.toml include the sign-off configuration and add their rows).

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It judges every row of the
  specification from the benches in signoff/dense-bridge.toml, which includes the locked limits
  signoff/dense-bridge.limits.toml, and the drawn bridge from signoff/db_bridge.toml (Magic's DRC,
  the kit's KLayout deck, netgen's LVS, the extraction). Only a last line of SIGNOFF PASS is signed
  off; SIGNOFF OPEN means every failure is on signoff/pending.
- ngspice 45 with d_cosim and KLU, Icarus Verilog 13 (the co-simulated controller), Magic, netgen
  and KLayout's Python module ($PYTHON_EXE), the SKY130 kit under $PDK_ROOT, Python 3 with numpy,
  matplotlib and pytest. `.ci/run` installs the Python packages and runs `make test`.

## Tree

`spice/` leaves and the analog top, `rtl/` the controller, `benches/` ngspice decks (one a row;
`benches/include/` holds what they share: the co-simulated controller, the conversion, the bridge
fixture, the trim search and tt's committed bridge curve), `measure/` the measurement and
generator scripts, `layout/` the bridge core's drawing script and picture, `tables/` gm/ID tables,
tt's bridge curve and their generators, `signoff/` the sign-off configurations and the pending
list, `tests/` pytest, the controller's bench and planted faults, `doc/` the review table
(doc/review.md), the design failures (doc/failures.md) and the blocks' design notes
(doc/bridge.md, doc/chop.md, doc/layout.md).
