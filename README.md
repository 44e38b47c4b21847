# dense-bridge

dense-bridge is a resistor-based temperature-to-digital hard macro for the on-die thermal manager
of a many-core processor, on SKY130 at transistor level. A Wheatstone bridge of res_generic_po
against segmented res_high_po is read directly by a first-order continuous-time delta-sigma
modulator: a two-stage Miller OTA integrator, a StrongARM comparator with an SR latch, and a
resistive DAC switched into the bridge arms close the loop, and the bit-stream density is a ratio
of resistors that gives temperature. A tapped-string trim ladder sets the one-point trim, a
beta-multiplier biases the OTA, a header powers the bridge down, and a SystemVerilog controller
wakes the core, counts the bit-stream as a sinc1 decimator and sleeps it again. Its specification
asks 0.5 C per 512-cycle conversion, 2.5 C from -40 to 125 C after one trim, 50 uA active and a
fast wake-up. This tree is the corner closure: the integrator chopped, the RDAC steered at the
virtual ground, every bridge resistor of one width and one mix, the one-point trim found at 25 C
and the trimmed conversion run at the extreme corners, 30-sample rows on the bridge and the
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
| db_bridge | spice/db_bridge.sp | bridge arms (Rp of 24 res_generic_po units, Rn of 120 res_high_po segments), RDAC steered at the virtual ground (two Rd of ten pieces, four transmission gates on make-before-break gate lines that open on a slow ramp), coarse trim string with two selections (code k into VGP, its mirror 63 - k into VGN, so the trim moves no common mode), each of an NMOS and a PMOS tree, fine rheostat next to VSS, every resistor W 1 um; drawn: layout/db_bridge.tcl |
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
| TRIM[11:0] | in | trim code: [11:6] coarse, [5:0] fine; 31/31 is the middle of the corners' spread at 25 C; the one-point trim at 25 C finds the code (19/39 at tt) |
| COUNT[12:0] | out | ones among the conversion's decisions (sinc1) |
| READY | out | COUNT is valid; the macro has put itself to sleep |

Handshake: after lowering EN, keep EN low for at least 3 CLK cycles and until READY is 0 before
raising it again; a shorter low pulse may be missed, and READY would stay high over the old COUNT.

## Results

From the runs of 2026-12-21 on this tree, on the extracted bridge (capacitance only) and the other
leaves' schematics:
- **run C**, a clean clone's `.ci/run` (pytest 32 passed; `signoff run signoff/db_bridge.toml`:
  SIGNOFF PASS, DRC 0 errors in Magic's rules and the kit's KLayout deck, LVS matched; `signoff run
  signoff/dense-bridge.toml`: SIGNOFF OPEN, every failure on signoff/pending; 146.8 CPU-minutes as
  `make test` counts them, within the budget of 150; 34.5 min wall on this 8-core machine);
- **run K**, `make corners`' command (`signoff sim signoff/dense-bridge.toml trimmed --corner
  ss_hot,ff_cold,tt,ss_cold,ff_hot`) on the tree before the trimmed bench's last two mends (its
  forcing switches and the controller's link), and ss_cold again after them (run K2);
- **run M**, `signoff sim signoff/mismatch.toml BENCH --corner tt --samples 30` for bias, ota_loop,
  integrator and comparator (Mismatch, below);
- **run X**, `signoff sim signoff/crossed.toml BENCH --corner ...` at the four crossed corners
  (doc/failures.md, Crossed corners).

| Row | Limit | Worst | Unit | Where | Status (run) |
|---|---|---|---|---|---|
| Wake-up from power-down to the first valid decision | at most 20 | 11.203 | us | every corner | met (C) |
| Active supply current, whole macro converting | at most 50 | 32.04 | uA | tt | met (C) |
| Power-down current of the analog blocks | at most 500 | 2.56 | nA | ff_hot | met (C) |
| Integrator OTA phase margin with its loads (the lower chop state) | at least 55 | 61.0 | deg | ff_hot | met (C; 61.0 to 65.1) |
| Quantization step, trim error and step, inaccuracy, model agreement, untrimmed offset (model) | | | | | not built (signoff/pending) |
| Thermal noise of a 512-cycle conversion, chopped .noise estimate (reported) | no limit | 7.34 | mC | ss_hot | 2.83 to 7.34 mC at five corners (C) |
| Trimmed 128-cycle conversion against the same die's ideal ratio | at most 2 | 2.35 | counts | ff_cold | missed (C; 0.87 at ss_hot; signoff/pending) |
| Integrator input swing on the real RDAC edges, trimmed conversion | at most 8 | 7.65 | mV | ff_cold | met (C; 4.85 at ss_hot) |
| Bridge DC trimmed at 25 C, error at -40 C against tt's curve | within 0.5 | -0.252 | C | ff_hot | met (C; tt, ss_cold, ff_hot cover the five corners) |
| Bridge DC trimmed at 25 C, error at 125 C against tt's curve | within 0.5 | +0.784 | C | ff_hot | missed (C; -0.612 at ss_cold; signoff/pending after three attempts) |
| Density after the trim at -40 C / at 125 C | at most 0.97 / at least 0.03 | 0.935 / 0.063 | | ff_hot | met (C) |
| Trim target's margin to the range's ends (coarse steps) | at least 5.4 | 9.43 (low), 11.37 (high) | steps | ff_hot, ss_cold | met (C) |
| The same margins over 30 mismatch samples | at least 5.4 | 17.0 (low), 41.6 (high) | steps | tt | met (C) |
| Non-mid codes' trim terms from -40 to 125 C against 25 C, 1.8 V | at most 0.05 | 0.417 | C | ss_cold | missed (C: 0.278 to 0.417, all at code 50/31; signoff/pending after three attempts) |
| Fine range in coarse steps | at least 1.25 | 1.3587 | steps | ff_hot | met (C; 1.3587 to 1.3592) |
| Bridge supply current at 25 C | at most 18 | 17.63 | uA | tt | met (C) |
| Bridge density slope at 125 C (stretch) | at least 3906 | 4494 | ppm/C | ss_cold | met (C) |
| Chopped residual's change after a one-point trim, 30 samples | at most 0.05 | 0.0345 | C | tt, sample 20 | met (C; constants from `make chopk` on this bridge) |
| Chopped residual untrimmed, 3 sigma / mean (reported) | | -0.215 / -0.015 | C | tt | (C) |
| Offset without chopping, 3 sigma / mean (reported) | | -6.8 mV, -15.5 C / 0.97 C | | tt | (C) |
| Integrator bench: swing at the largest ramp, current, A0, GBW, CM margin, power-down | 8 mV, 18 uA, 70 dB, 5 MHz, 45 deg, 100 nA | 5.91, 17.04, 71.87, 11.0, 57.8, 2.13 | | every corner | met (C) |
| Bias: current, settling, power-down | 3 uA, 5 us, 50 nA | 2.20, 1.53, 0.28 | | every corner | met (C) |
| Comparator: 1 mV decision, delay spread, current, power-down, every decision right | 50 ns, 2 ns, 1 uA, 50 nA, 1 | 7.42, 0.34, 0.148, 0.28, 1 | | every corner | met (C) |
| Controller bench failures; co-simulated count and CHOP | 0 | 0, 0, 0 | | tt | met (C; 34 cases) |
| Drawn bridge's density at 25 C, mid code (signoff/db_bridge.toml) | 0.03 to 0.97 | 0.915 | | ff_hot | met (C; 0.231 to 0.915) |
| Planted faults: no Miller compensation; CHOP stuck at 0 | must fail ota_phase_margin; ctrl_failures | PM 3.6 to 5.8 deg; 31 failing cases | | | both caught (C) |

Outside CI:
- `make corners` (run K; trim code at 25 C, then 128 cycles): count error 0.68 (tt, 17/63), 0.87
  (ss_hot, 54/49), 2.35 (ff_cold, 7/30), 3.97 (ff_hot, 7/30) counts; swing 4.85 to 7.65 mV. At
  ss_cold the forcing for the ideal ratio stopped (1 mohm switches); with 1 ohm (run K2: `signoff sim signoff/dense-bridge.toml
  trimmed --corner ss_cold` on this tree) 3.45 counts (54/49), swing 6.91 mV.
  The misses come from the bridge nodes' common mode, which the trim currents move by up to 15 mV
  from where the ideal ratio is taken (signoff/pending, trimmed_count_error; doc/failures.md).
- `make typical` (tt, code 31/31, 2026-12-21): count error 0.84 counts, swing 5.07 mV.
- `make rdac` (the steered RDAC's test with the capacitance the kit leaves out; `signoff sim
  signoff/long.toml rdac_cap --corner tt`, 2026-12-21, this tree): the fractional count moves by
  0.022 counts between BS held at 0 and at 1 through the wake, against 0.2 (met).
- `make crossed` (run X): nothing stopped working after two mends (the comparator's input filter,
  the power-down deck's solver); the bridge's trimmed error at 125 C misses at the two
  low-passive crossings (+0.573, +0.768 C) as at ff_hot.

### Mismatch (run M, 30 samples at tt)

| Row | Limit | Worst over 30 samples | Status |
|---|---|---|---|
| OTA phase margin with its loads (ota_loop) | at least 55 deg | 59.3 deg (59.3 to 64.8) | met (on the comparator before its input filter) |
| Integrator DC gain (integrator bench) | at least 70 dB | 71.97 dB (71.97 to 75.09, read from each sample's log) | not measured as a row: 3 of 30 samples stop at 9.5 us ("timestep too small"; Gear's method runs them) |
| Comparator: every +-300 mV decision right, held, glitch-free | 1 | 1 in all 30 | met |
| Comparator: every decision right from 1 mV (reported) | | 0 in all 30: each sample's offset exceeds 1 mV, which the first-order loop absorbs | reported |
| Bias supply current | at most 3 uA | 1.72 uA (1.18 to 1.72) | met |
| Trimmed 128-cycle conversion, count error and swing | 2 counts, 8 mV | | not run (~10 CPU-hours; signoff/pending, mismatch_runs) |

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
