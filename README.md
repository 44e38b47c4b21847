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
bench. The fixed second-order fit and the production trim (`make trim`) are built, tested on
synthetic dice; the controller is taken through OpenROAD's flow on sky130hd (flow/, make flow), with
an LVS of its GDS against its netlist. The real-number model is not built yet; the datasheet (`make
datasheet`, doc/datasheet.md) is generated from a sign-off run and lists the model's rows and curves
as not made. signoff/pending lists all that is open, with the rows still missed.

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
| db_ctrl | rtl/db_ctrl.sv | conversion controller, with CHOP at f_clk/2 on CLK's falling edges while the decisions run; rtl/db_ctrl_cosim.sv runs it in ngspice through d_cosim; flow/ takes it through OpenROAD-flow-scripts on sky130hd to a routed block (75 x 75 um) |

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

From the runs of 2026-12-21 on this tree (the binary rheostats' bridge; the circuit of d03b675), on
the extracted bridge (capacitance only) and the other leaves' schematics:
- **run F**, a clean clone's `.ci/run` of d03b675 in a folder with capitals: exit 0; pytest 49
  passed; `signoff run signoff/db_bridge.toml`: SIGNOFF PASS (DRC, LVS, extraction, its row; the core
  893.2 x 1117.0 um, 0.998 mm2, 0.938 before);
  `signoff run signoff/dense-bridge.toml`: SIGNOFF OPEN, 33 of 43 rows passed, every failure on
  signoff/pending, both planted faults caught; 37.1 min wall on this 8-core machine; 161.2
  CPU-minutes as `make test` counts them, over the budget of 150, on a shared machine: three
  trimmed conversions of `make corners` (run T3) ran beside it for ~32 of its 37 minutes;
- **run G**, a clean clone's `.ci/run` of e0d5b7d (d03b675 with docs, a row's words and the
  reader of the benches' logs moved into measure/bitstream.py) on a quiet machine (one `make rdac`
  run shared its first ~9 minutes): exit 0, pytest 49 passed, SIGNOFF PASS for the drawn bridge,
  SIGNOFF OPEN for the macro with the same 33 of 43 rows and the same figures as run F, row for
  row; 33.6 min wall; 160.8 CPU-minutes, over the budget of 150 (140.8 on the former bridge, run
  E): the bridge_codes bench's 23 codes take 34.4 minutes at its three corners and the trimmed
  conversions 41.3 (met since, run H);
- **run H**, a clean clone's `.ci/run` of 806d639 (d03b675's circuit; bridge_codes as one DC sweep
  a condition and the bridge's DC decks saving only what they read: doc/failures.md, Simulating the
  extracted bridge): exit 0, pytest 49 passed, SIGNOFF PASS for the drawn bridge, SIGNOFF OPEN for
  the macro with the same 33 of 43 rows and the same figures as runs F and G, row for row; 23.3 min
  wall; **107.1 CPU-minutes, within the budget of 150**, on a machine shared with low-priority
  (nice 19) work: one or two ngspice runs of the model's development and, for part of the run, one
  `make flow`;
- **run FL**, `make flow` on 615ccbd (flow/run.py: the controller's flow, its timing at the
  flow's two corners, DRC, area and its bench at gate level): 212.0 CPU-seconds, one thread, 13.0
  min wall at nice 19 beside the mismatch run; the same figures, row for row, from `make flow` on
  21a76e7 (234.5 CPU-seconds) and under `signoff sim signoff/dense-bridge.toml flow` on 4a23333
  (run FL2: 249 CPU-seconds; 4a23333 differs only in flow/sta.tcl's handling of an unannotated
  input port and in comments);
- **run FL3**, `make flow` on the merge of the trim and the flow with the controller's bench reading
  its outputs for unknown values 1 ps after each change: 0 failing cases of 34 on both netlists,
  every other figure as run FL, 225.4 CPU-seconds;
- **run FL4**, `signoff sim signoff/dense-bridge.toml flow -j 1` on 023cd34 (the flow with its LVS,
  flow/lvs.py): LVS matched (netgen: "Circuits match uniquely", 223 instances of 6_final.v, the
  45 kinds of standard cell each compared transistor for transistor with the kit's SPICE), every
  other figure as run FL; 185.5 CPU-seconds for the whole command, of which the LVS alone takes ~3
  (`python3 flow/lvs.py` on the same results: 3.0); **run FL5**, the same command on b566a13 (the
  verdict's reader mended: doc/failures.md, The controller's LVS): the same figures, 196.8
  CPU-seconds; then, on feca2df (the reader's parse made stricter, the same netlist written),
  `python3 tests/lvs_fault.py` on FL5's results (what `make lvsfault` runs): the clean netlist 0,
  the planted swapped pair of connections lvs_mismatches = 10 (netgen: "Netlists do not match"),
  6.4 CPU-seconds;
- **run I**, a clean clone's `.ci/run` of 170a8dc (run H's tree with the fixed fit, the production
  trim, the controller's flow with its LVS and gate-level bench, and the datasheet merged): exit 0,
  pytest 150 passed and 2 listed misses (tests/test_trim.py), SIGNOFF PASS for the drawn bridge,
  SIGNOFF OPEN for the macro, 42 of 52 rows passed (the flow's 9 gated rows met, its 2 area rows reported; the other
  rows and figures as run H), both planted faults caught, the datasheet written into
  build/datasheet; 23.0 min wall; 103.1 CPU-minutes, within the budget of 150, on a machine shared
  with one helper's nice-19 ngspice runs;
- **run L**, a clean clone's `.ci/run` of 549a676 (run I's circuit and benches; the inaccuracy
  written as failing on the transistor conversion, documents only) on 2026-12-22: exit 0, pytest 151
  passed and 2 listed misses, SIGNOFF PASS for the drawn bridge, SIGNOFF OPEN for the macro with
  42 of 52 rows passed and every figure as run I, both planted faults caught; 18.3 min wall; 64.8
  CPU-minutes as `make test` counts them, on this 8-core machine with nothing else running;
  doc/datasheet.md and its plots are generated from this run (make datasheet);
- **run T3**, `make corners`' command at the three corners CI leaves out (`signoff sim
  signoff/dense-bridge.toml trimmed --corner tt,ss_cold,ff_hot -j 3`), on the same circuit;
- **runs A1**, the bridge benches at the corners and crossings (`signoff sim
  signoff/dense-bridge.toml` and `signoff/crossed.toml` bridge_dc, bridge_codes, bridge_mm) on the
  extraction of 8cc6c36, whose circuit this tree keeps (later commits changed comments and removed
  unused subcircuits; LVS matched): doc/bridge.md, Results of the binary rheostats;
- **runs c1 to c5**, the trimmed bench's one-die check (doc/failures.md, One die trimmed and
  converted), on the bridge before the binary rheostats (the same bench, conversion and RDAC).

| Row | Limit | Worst | Unit | Where | Status (run) |
|---|---|---|---|---|---|
| Wake-up from power-down to the first valid decision | at most 20 | 11.203 | us | every corner | met (F) |
| Active supply current, whole macro converting | at most 50 | 32.37 | uA | tt | met (F) |
| Power-down current of the analog blocks | at most 500 | 2.57 | nA | ff_hot | met (F) |
| Integrator OTA phase margin with its loads (the lower chop state) | at least 55 | 61.1 | deg | ff_hot | met (F; 61.1 to 65.0) |
| Quantization step, trim error and step, model agreement, untrimmed offset (model) | | | | | not built (signoff/pending) |
| Inaccuracy from -40 to 125 C after a one-point trim and the fixed second-order fit | within 2.5 | | C | 125 C | failing on the transistor conversion at 125 C: after the one-point trim at 25 C it reads low by more than the limit, from the fractional count's density error below (the RDAC's make-before-break overlap, design review G5), which a one-point trim cannot remove; the model is not built (signoff/pending) |
| Thermal noise of a 512-cycle conversion, chopped .noise estimate (reported) | no limit | 7.45 | mC | ss_hot | 2.99 to 7.45 mC at five corners (F) |
| Trimmed 128-cycle conversion against the same die's ideal ratio | at most 2 | 1.68 | counts | ff_hot | met at all five (F: 1.28 ss_hot, 0.46 ff_cold; T3: 0.33 tt, 0.24 ss_cold, 1.68 ff_hot) |
| Its fractional count against the same die's ideal ratio (design review G5) | at most 0.4 | 1.164 | counts | ss_hot | missed (F: 1.164 ss_hot, 0.327 ff_cold; T3: 0.917 tt, 0.221 ss_cold, 1.038 ff_hot; signoff/pending after four attempts) |
| The DAC's charge per run of ones, in decision steps (reported) | | -0.121 | | ss_hot | (F; T3: +0.015 tt, +0.024 ss_cold, -0.118 ff_hot) |
| Integrator input swing on the real RDAC edges, trimmed conversion | at most 8 | 7.40 | mV | ss_cold | met at all five (F: 4.39 ss_hot, 6.92 ff_cold; T3: 3.35 tt, 7.40 ss_cold, 5.17 ff_hot) |
| The trim search's and the conversion's ratio at the conversion's code and temperature (one die, G4) | 1e-4 | 10.9e-6 | | ss_hot | within it at all five (F, T3) |
| Bridge DC trimmed at 25 C, error at -40 C against tt's curve | within 0.5 | -0.287 | C | ff_hot | met (F) |
| Bridge DC trimmed at 25 C, error at 125 C against tt's curve | within 0.5 | +0.583 | C | ff_hot | missed, out of reach (F; -0.090 at ss_cold; +0.778 on the former bridge; design review G3, signoff/pending) |
| Density after the trim at -40 C / at 125 C | at most 0.97 / at least 0.03 | 0.933 / 0.065 | | ff_hot | met (F) |
| Trim target's margin to the range's ends (coarse steps) | at least 5.4 | 18.6 (low), 10.7 (high) | steps | ff_hot, ss_cold | met (F) |
| The same at the six crossings of transistor and resistor corners | at least 5.4 | 9.9 (low, ff with nominal resistors), 10.7 (high) | steps | | met (A1, make crossed's corners) |
| The same margins over 30 mismatch samples | at least 5.4 | 24.9 (low), 35.1 (high) | steps | tt | met (F) |
| Trim terms from -40 to 125 C against 25 C, 1.8 V, every fourth coarse code and the mid-rail codes | at most 0.05 | 0.140 | C | ss_cold (32/31) | missed (F: 0.088 tt, 0.062 ff_hot; A1: 0.098 and 0.077 at tt with high and low resistors; signoff/pending after seven attempts) |
| Fine range in coarse steps | at least 1.25 | 1.285 | steps | ff_hot | met (F; 1.285 to 1.295) |
| Bridge supply current at 25 C | at most 18 | 17.05 | uA | tt | met (F) |
| Bridge density slope at 125 C (stretch) | at least 3906 | 4656 | ppm/C | tt | met (F) |
| Chopped residual's change after a one-point trim, 30 samples | at most 0.05 | 0.0372 | C | tt, sample 20 | met (F; constants from `make chopk` on this bridge) |
| Chopped residual untrimmed, 3 sigma / mean (reported) | | -0.232 / -0.016 | C | tt | (F) |
| Offset without chopping, 3 sigma / mean (reported) | | -6.8 mV, -16.7 C / 1.05 C | | tt | (F) |
| Integrator bench: swing at the largest ramp, current, A0, GBW, CM margin, power-down | 8 mV, 18 uA, 70 dB, 5 MHz, 45 deg, 100 nA | 5.91, 17.04, 71.87, 11.0, 57.8, 2.13 | | every corner | met (F) |
| Bias: current, settling, power-down | 3 uA, 5 us, 50 nA | 2.20, 1.53, 0.28 | | every corner | met (F) |
| Comparator: 1 mV decision, delay spread, current, power-down, every decision right | 50 ns, 2 ns, 1 uA, 50 nA, 1 | 7.42, 0.34, 0.148, 0.28, 1 | | every corner | met (F) |
| Controller bench failures; co-simulated count and CHOP | 0 | 0, 0, 0 | | tt | met (F; 34 cases) |
| Controller's routed block: worst setup / hold slack at 1 MHz (data, recovery and removal, clock gating, ports), with the flow's parasitics | at least 0 | 297.363 / 0.110 | ns | slow / fast | met (FL: slow ss 1.60 V 100 C 297.363 / 0.266, fast ff 1.95 V -40 C 298.900 / 0.110; tt, no row, 298.472 / 0.162) |
| Its DRC after routing: the detailed router's, the kit's KLayout deck on the GDS | 0 | 0, 0 | | | met (FL) |
| Its LVS: the GDS extracted by Magic (the kit's sky130A tech) against 6_final.v, netgen with the kit's setup: mismatches | 0 | 0 | | | met (FL4, FL5: a unique match, 223 instances; a planted swapped pair read 10) |
| Its standard-cell area (fill excluded) / core area (reported) | | 2537.4 / 4174.0 | um2 | | (FL; die 75 x 75 um, 60.8 % of the core used) |
| The controller's bench on the synthesised / routed netlist (gate level, zero delay): failing cases | 0 | 0 / 0 | | | met (FL3: 34 cases each; FL read 1 / 1, a monitor that read the outputs between the first reset's delta steps: doc/failures.md, The controller's flow) |
| Drawn bridge's density at 25 C, mid code (signoff/db_bridge.toml) | 0.03 to 0.97 | 0.142 | | ss_cold | met (F; 0.142 to 0.823) |
| Planted faults: no Miller compensation; CHOP stuck at 0 | must fail ota_phase_margin; ctrl_failures | | | | both caught (F) |

Outside CI, on this tree:
- `make corners`: run F's two corners and run T3's three (above); all five met on the count and
  the swing, the fractional count missed at ss_hot, tt and ff_hot.
- `make chopk` (2026-12-21, this bridge): the chopped residual's constants rewritten (7.2 % off on
  the former constants); a second run on the new constants read 0.002 % (row chop_factor_const).
- `make typical` (run TY, `signoff sim signoff/long.toml typical --corner tt`, code 31/31): count
  82 against the same die's 82.23 (count error 0.23, met), fractional count 81.08 (error 1.149
  counts against 0.4: missed, signoff/pending), the DAC's charge per run of ones +0.025 steps
  (about 47 runs), swing 3.73 mV (met).
- `make crossed`' leaf benches at the four crossed corners (run XF: the command of its first line,
  `-j 5`): nothing stopped working; every row met but the bridge's trimmed error at 125 C at the
  two low-passive crossings (+0.592 and +0.924 C, out of reach as at ff_hot); its bridge lines at
  the four combinations that complete the nine: runs A1 (doc/bridge.md).
- `make rdac` (run RD, `signoff sim signoff/long.toml rdac_cap --corner tt`, the binary rheostats'
  bridge with 0.25 pF more at every Rd piece end): the fractional count moves by 0.053 counts
  between BS held at 0 and at 1 through the wake (82.018, 82.072), against 0.2 (met).
- `make mismatch` (run MM, below): the short benches and the trimmed conversion over 30 samples.

### Mismatch (run MM, 30 samples at tt, on this bridge)

Run MM: `make mismatch`'s two commands on 0306ccf (the circuit of d03b675), 2026-12-21, on a
machine shared with other work; the trimmed conversion on the bridge's schematic (mismatch moves
the DC ratio, which the extraction's capacitance does not; the Makefile says why). Each sample's
figures: doc/mismatch.md (generated by measure/mismatch_table.py from the run).

| Row | Limit | Worst over 30 samples | Status |
|---|---|---|---|
| OTA phase margin with its loads (ota_loop) | at least 55 deg | 60.29 deg (60.29 to 65.94) | met |
| Integrator DC gain (integrator bench) | at least 70 dB | 71.97 dB (71.97 to 75.09) | met |
| Comparator: every +-300 mV decision right, held, glitch-free | 1 | 1 in all 30 | met |
| Comparator: every decision right from 1 mV (reported) | | 0 in all 30: each sample's offset exceeds 1 mV, which the first-order loop absorbs | reported |
| Bias supply current | at most 3 uA | 1.72 uA (1.18 to 1.72) | met |
| Trimmed 128-cycle conversion against the same die's ideal ratio | at most 2 counts | 1.36 (0.32 to 1.36; the nominal die 0.33) | met |
| Its fractional count against the same die's ideal ratio (design review G5) | at most 0.4 counts | 0.80 (0.12 to 0.80, 13 of 30 outside; the nominal die 0.23) | missed (signoff/pending) |
| Integrator input swing on the real RDAC edges, trimmed conversion | at most 8 mV | 12.21 mV (3.26 to 12.21, 6 of 30 outside; the nominal die 4.10) | missed (signoff/pending) |
| One die trimmed and converted: the trim session's ratio at the conversion's code and temperature against the conversion's (G4) | within 1e-4 | 2.0e-5 (0 in 15 samples) | met in all 30 |

Every sample trimmed to a density of 0.5571 to 0.5575 at the conversion's temperature (the
ideal ratios above), so the trim takes each die's own offset out. On the schematic bridge the
nominal die's fractional count misses by 0.23 counts against 0.917 on the extracted bridge (run
T3): the G5 error comes with the Rd pieces' and switches' capacitance, which the schematic lacks,
so these 30 figures understate what the extracted bridge would read. The swing rows' figure is the
largest |V(VGP) - V(VGN)| during the conversion; with the input chopper the integrator's offset
appears there as a square wave, on top of the DAC edges' swing, so a sample's figure carries its
offset (up to ~5.5 mV in the integrator bench's 30 samples, run IM2): a cause inferred, not
measured, since the run prints no offset (doc/failures.md, One die trimmed and converted).

The integrator bench's input-pair swing (no row under mismatch; the row is judged at the corners)
reads 0.53 to 9.75 mV over the 30 samples of run IM2 (on the bridge before the mirror selection;
the bench simulates no bridge), above 8 mV in six: the bench holds CHOP at 0, so the figure carries
each sample's offset (up to 5.5 mV).

`python3 measure/mismatch_table.py OUT [OUT ...]` prints each sample's figures from a `make
mismatch` run, with the trimmed bench's one-die check from each sample's log.

## Commands

    make test       # pytest; the layout, its extraction and the drawn bridge's sign-off (DRC, LVS);
                    # the whole sign-off; prints signoff/pending, each bench's wall time and the
                    # runs' CPU-minutes
    make typical    # one 128-cycle conversion at tt, code 31/31: the count and the fractional count
                    # beside the same die's ideal count
    make corners    # the trimmed conversion (trim at 25 C, then 128 cycles, on one die) at the five
                    # corners
    make trim TEMP=25.0 COUNTS=run.csv [OUT=build/trim/trim.txt]
                    # the production trim at one insertion at TEMP (C): reads every conversion done
                    # so far and writes the next one to run, or the final trim code, to OUT
    make flow       # the controller through OpenROAD-flow-scripts on sky130hd, then its slack at the
                    # flow's slow and fast corners, DRC after routing, the LVS of its GDS against
                    # 6_final.v (flow/lvs.py), area, and its bench on the synthesised and the routed
                    # netlists (build/flow; ~4 CPU-minutes, one thread)
    make lvsfault   # after make flow, outside CI: the LVS on build/flow as it is (must match) and
                    # with a planted swapped pair of connections (tests/faults/lvs_swap_nets.patch on
                    # a copy of flow/lvs.py; must mismatch); a few CPU-seconds
    make datasheet [RUN=build/signoff/dense-bridge] [WAKE=folder] [NOTE="text"]
                    # doc/datasheet.md and its plots doc/datasheet_*.png from a sign-off run folder
                    # (default the one make test leaves): every row with its limit, worst value and
                    # where, pins, corners, the curves, and what was not measured with its reason;
                    # exits 1 and writes nothing on a missing or garbled file (doc/datasheet.py)

`make trim`, step by step (trim/db_trim.py's docstring has the whole procedure and every refusal).
COUNTS is a CSV file: the header `code,count,cycles`, then a row for each conversion run so far, in
order (code 0..4095 = coarse x 64 + fine, the count of ones, the cycles). Start with the header
alone; call `make trim`; read OUT, `name = value` lines beginning `done`, `code`, `cycles`,
`step`: with `done = 0` run a conversion of `cycles` cycles at `code`, append its row to COUNTS
and call again; with `done = 1`, `code` is the trim-pin code (with the check conversion's count,
error and bound on the lines after). Six 128-cycle conversions (successive approximation of
TRIM[11:6] at fine code 31), one 4096-cycle conversion (the fine code, with a carry into the
coarse code when needed), and a 4096-cycle check at the final code unless that is the previous
conversion's code: 7 or 8 conversions. The target is the fixed fit's density at TEMP
(model/fit.json); the steps assumed are the design's nominal trim transfer at tt
(trim/steps_tt.json). In the coarse search a saturated 128-cycle count is a direction: 128 of 128
reads above the target, 0 of 128 below (a successive approximation needs only each comparison's
sign, which a saturated count gives without doubt; without it a die whose 25 C code is below
coarse ~10 or above ~61, the kit's ff transistors with nominal resistors among them, could not be
trimmed at 25 C). On any bad input (a count at 0 or 4096 in the fine conversion or the check,
whose count value is used: design review R9, a saturated count gives an unknown error; a count
above its cycles, a code outside 0..4095, a repeated, missing, garbled or unexpected row, TEMP
outside -40 to 125 C, a target beyond the trim range, a check outside its bound) it exits 1 with a
message and writes nothing (an old OUT is removed). `make fit` regenerates model/fit.json from tt's curve; `make
trimsteps` regenerates trim/steps_tt.json (one bridge_codes run at tt).

Other targets: `make layout` (build/layout/db_bridge.gds, its area, layout/db_bridge.png), `make
extract` (the extracted bridge that the benches simulate), `make rdac` (the steered RDAC's test,
design review F7), `make chopk` (the chopped residual's conversion constants against the bridge),
`make crossed` (each leaf's shortest bench at the four crossed corners, then the bridge's DC
benches at the four combinations of transistor and resistor corners that complete the nine), `make
mismatch` (the short benches over 30 samples, and the trimmed conversion over 30 samples on the
bridge's schematic, with a table of each sample's figures and its one-die check), `make tables` (gm/ID tables), `make ctrl` (the controller's bench), `make
cosim` (the controller compiled for d_cosim), `make fit` and `make trimsteps` (above). `make
model` is not built yet and says so. Outside CI: typical, rdac, chopk, corners, crossed and mismatch (signoff/long.toml,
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
- For the controller's flow: OpenROAD-flow-scripts under $FLOW_HOME (platform sky130hd, run where
  they lie; the flow's `make lvs` fails as installed and is not used), OpenROAD, Yosys (its built-in
  read_slang reads the SystemVerilog), KLayout (the kit's DRC deck), Magic and netgen (the LVS, with
  the kit's sky130A tech and netgen setup and the SPICE of sky130_fd_sc_hd), and the kit's
  sky130_fd_sc_hd Verilog models for the gate-level bench.

## Tree

`spice/` leaves and the analog top, `rtl/` the controller, `flow/` the controller's OpenROAD flow
(config, SDC, its timing script and bench), `benches/` ngspice decks (one a row;
`benches/include/` holds what they share: the co-simulated controller, the die that the conversion
and its trim search both instantiate, the conversion, the bridge fixture, the trim search and tt's
committed bridge curve), `measure/` the measurement and
generator scripts, `layout/` the bridge core's drawing script and picture, `tables/` gm/ID tables,
tt's bridge curve and their generators, `model/` the fixed fit and its generator, `trim/` the
production trim with its nominal steps and their generator, `signoff/` the sign-off configurations and the pending
list, `tests/` pytest, the controller's bench and planted faults, `doc/` the datasheet
(doc/datasheet.md with its plots, generated by doc/datasheet.py), the review table (doc/review.md), the design failures (doc/failures.md) with the out-of-reach records (doc/attempts/)
and the blocks' design notes
(doc/bridge.md, doc/chop.md, doc/layout.md).
