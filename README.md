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
| db_bridge | spice/db_bridge.sp | bridge arms (Rp of 24 res_generic_po units, Rn of 120 res_high_po segments), RDAC steered at the virtual ground (two Rd of ten pieces, four transmission gates), coarse trim string with NMOS and PMOS trees, fine rheostat next to VSS, every resistor W 1 um; drawn: layout/db_bridge.tcl |
| db_integrator | spice/db_integrator.sp | fully differential two-stage Miller OTA, lvt input pair, choppers at the OTA input and at the first stage's output (CHOP), resistive CMFB, Cint 3.9 pF MIM a side, reset switches |
| db_comparator | spice/db_comparator.sp | StrongARM latch, buffers, NOR SR latch holding the decision |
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
| TRIM[11:0] | in | trim code: [11:6] coarse, [5:0] fine; 31/31 is the middle of the corners' spread at 25 C; the one-point trim at 25 C finds the code (17/63 at tt) |
| COUNT[12:0] | out | ones among the conversion's decisions (sinc1) |
| READY | out | COUNT is valid; the macro has put itself to sleep |

Handshake: after lowering EN, keep EN low for at least 3 CLK cycles and until READY is 0 before
raising it again; a shorter low pulse may be missed, and READY would stay high over the old COUNT.

## Results

From the sign-off run of 2026-12-20 on this tree (`signoff run signoff/dense-bridge.toml`, its
spec/table.md copied here; last line SIGNOFF OPEN: every failure is on signoff/pending). All figures
are from the schematic netlists (no layout yet). The model's rows are not built. thermal_noise's
-1 at ss_cold means no valid operating point was found there (see signoff/pending).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake-up from power-down to the first valid comparator decision | at most 20 | 11.203 | us | ss_cold | 11.203 | 11.203 | met on the schematic |
| Active supply current, whole macro converting | at most 50 | 29.165 | uA | tt | 29.165 | 29.165 | met on the schematic |
| Power-down current of the analog blocks | at most 500 | 2.1873 | nA | ff_hot | 2.1873 | 2.1873 | met on the schematic |
| Integrator OTA phase margin with its loads | at least 55 | 81.854 | deg | ff_hot | 81.854 | 86.039 | met on the schematic |
| Quantization step of a 512-cycle conversion, worst over -40 to 125 C (model) | at most 0.5 |  | C |  |  |  | not measured |
| Error at the trim temperature after trim, 4096-cycle average (model) | at most 0.25 |  | C |  |  |  | not measured |
| Error at the trim temperature after trim, every mismatch sample (model) | at most 0.25 |  | C |  |  |  | not measured |
| Largest gap between neighbouring trim values over all codes (model) | at most 0.1 |  | C |  |  |  | not measured |
| Largest gap between neighbouring trim values, every mismatch sample (model) | at most 0.1 |  | C |  |  |  | not measured |
| Inaccuracy from -40 to 125 C after a one-point trim and a fixed second-order correction (model) | at most 2.5 |  | C |  |  |  | not measured |
| Stretch: inaccuracy from -40 to 125 C after a one-point trim (model) | at most 1 |  | C |  |  |  | not measured (stretch) |
| Model against a 128-cycle transistor conversion at typical | at most 2 |  | counts |  |  |  | not measured |
| Thermal noise of a 512-cycle conversion, a .noise estimate (reported) | no limit | 0.028761 | C | tt | -1 | 0.042833 | measured on the schematic (stretch) |
| Untrimmed offset at the trim temperature (reported) | no limit |  | C |  |  |  | not measured (stretch) |
| Untrimmed offset over mismatch, mean and 3 sigma (reported) | no limit |  | C |  |  |  | not measured (stretch) |
| 128-cycle transistor conversion against the same die's ideal bridge ratio | at most 2 | 0.99489 | counts | tt | 0.99489 | 0.99489 | met on the schematic |
| The same conversion at the slow-cold and fast-hot corners (printed, not binding yet) | at most 2 | 0.98999 | counts | ss_cold | 0.29174 | 0.98999 | met on the schematic (stretch) |
| Bridge density slope -d(mu)/dT at -40 C, trim mid code (design review R1) | no limit | 5640.9 | ppm/C | tt | 5581.3 | 5722 | measured on the schematic (stretch) |
| Bridge density slope -d(mu)/dT at 25 C (design review R1) | no limit | 5222.2 | ppm/C | tt | 5174.4 | 5301.1 | measured on the schematic (stretch) |
| Bridge density slope -d(mu)/dT at 125 C: 1/(512 x slope) is the 512-cycle step (design review R1) | at least 3906 | 4360.7 | ppm/C | ss_cold | 4360.7 | 4504.5 | met on the schematic (stretch) |
| Density at -40 C, trim mid code (design review R1) | at most 0.97 | 1.1151 |  | ff_hot | 0.44523 | 1.1151 | missed on the schematic (stretch) |
| Density at 125 C, trim mid code (design review R1) | at least 0.03 | -0.38568 |  | ss_cold | -0.38568 | 0.26334 | missed on the schematic (stretch) |
| Controller bench: failing cases (design review R11) | at most 0 | 0 |  | tt | 0 | 0 | met |
| The controller co-simulated in ngspice counts a known stream exactly | at most 0 | 0 | counts | tt | 0 | 0 | met |
| Integrator input-pair swing at the largest DAC ramp (design review R6) | at most 8 | 5.8992 | mV | ss_cold | 3.9319 | 5.8992 | met on the schematic |
| Integrator supply current (the architecture, block budget) | at most 18 | 17.037 | uA | ff_hot | 8.0867 | 17.037 | met on the schematic |
| Integrator OTA DC gain | at least 70 | 71.874 | dB | ss_cold | 71.874 | 74.835 | met on the schematic |
| Integrator OTA gain-bandwidth with its loads | at least 5 | 11.013 | MHz | ss_cold | 11.013 | 21.339 | met on the schematic |
| Integrator common-mode loop phase margin | at least 45 | 58.993 | deg | ff_cold | 58.993 | 65.366 | met on the schematic |
| Integrator current in power-down | at most 100 | 1.7667 | nA | ff_hot | 0.42856 | 1.7667 | met on the schematic |
| Bias supply current | at most 3 | 2.1969 | uA | ff_hot | 1.0594 | 2.1969 | met on the schematic |
| Bias within 2 % of final after PD_N rises | at most 5 | 1.5255 | us | ss_hot | 1.128 | 1.5255 | met on the schematic |
| Bias current in power-down | at most 50 | 0.28303 | nA | ff_hot | 0.011946 | 0.28303 | met on the schematic |
| Comparator resolves 1 mV (CLK rise to Q settled) | at most 50 | 7.4059 | ns | ss_cold | 3.3591 | 7.4059 | met on the schematic |
| Comparator delay spread with input, 1 mV against 300 mV | at most 2 | 0.32817 | ns | ss_cold | 0.16253 | 0.32817 | met on the schematic |
| Comparator average current at 1 MHz | at most 1 | 0.14745 | uA | ff_hot | 0.079513 | 0.14745 | met on the schematic |
| Comparator current with CLK held low | at most 50 | 0.28262 | nA | ff_hot | 0.021902 | 0.28262 | met on the schematic |
| Every decision of the comparator bench correct (1 = all) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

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
