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
fast wake-up. This tree is the first cut: every analog block at transistor level and the
controller converting at the typical corner; the real-number model, layout and the corner and
mismatch closure are not built yet (signoff/pending lists all that is open).

## Block diagram

    EN RST_N OSR[1:0] CLK                                   COUNT[12:0] READY
          |                                                       ^
       db_ctrl (SystemVerilog) --PD_N, INT_RST, CMP_CLK-->        |
          ^ BS (counted)                                          |
    db_pdsw -VDD_BR-> db_bridge --VGP/VGN--> db_integrator --OUTP/OUTN--> db_comparator --BS/BSB--+
                      ^ TRIM[11:0], BS/BSB    ^ VBN/VBP                                           |
                      |                      db_bias <- PD_N                                      |
                      +---------------------------------------------------------------------------+

| block | file | what it is |
|---|---|---|
| db_bridge | spice/db_bridge.sp | bridge arms, RDAC (Rd as ten series pieces) with its drivers, coarse and fine tapped-string trim ladders with their switch trees |
| db_integrator | spice/db_integrator.sp | fully differential two-stage Miller OTA, lvt input pair, resistive CMFB, Cint 3.9 pF MIM a side, reset switches |
| db_comparator | spice/db_comparator.sp | StrongARM latch, buffers, NOR SR latch holding the decision |
| db_bias | spice/db_bias.sp | beta multiplier with start-up detector and power-down pull-offs |
| db_pdsw | spice/db_pdsw.sp | hvt header feeding VDD_BR, with its gate driver |
| db_analog | spice/db_analog.sp | joins the five leaves (included by the benches, not a cell) |
| db_ctrl | rtl/db_ctrl.sv | conversion controller; rtl/db_ctrl_cosim.sv runs it in ngspice through d_cosim |

## Pins and use

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 1 MHz conversion clock |
| RST_N | in | asynchronous reset, low active (hold low over two CLK rising edges at power-up) |
| EN | in | rising edge starts a conversion (wake, convert, sleep); falling edge clears READY or aborts |
| OSR[1:0] | in | conversion length, latched when EN rises: 00 = 128, 01 = 512 (product), 10 = 1024, 11 = 4096 |
| TRIM[11:0] | in | trim code: [11:6] coarse, [5:0] fine; 31/31 injects nothing |
| COUNT[12:0] | out | ones among the conversion's decisions (sinc1) |
| READY | out | COUNT is valid; the macro has put itself to sleep |

Handshake: after lowering EN, keep EN low for at least 3 CLK cycles and until READY is 0 before
raising it again; a shorter low pulse may be missed, and READY would stay high over the old COUNT.

## Results

RESULTS_TABLE

## Commands

    make typical    # one 128-cycle conversion at tt: the count beside the same die's ideal count
    make test       # pytest, then the whole sign-off; prints signoff/pending and each bench's wall time

Other targets: `make tables` (gm/ID tables, tables/gmid.csv and tables/gmid.png), `make corners`
(the typical conversion at every corner), `make ctrl` (the controller's bench), `make cosim` (the
controller compiled for d_cosim). `make mismatch`, `layout`, `model`, `trim` and `datasheet` are
not built yet and say so.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It judges every row of the
  specification from the benches in signoff/dense-bridge.toml, which includes the locked limits
  signoff/dense-bridge.limits.toml. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
  means every failure is on signoff/pending.
- ngspice 45 with d_cosim and Icarus Verilog 13 (the co-simulated controller), the SKY130 kit under
  $PDK_ROOT, Python 3 with numpy, matplotlib and pytest. `.ci/run` installs the Python packages and
  runs `make test`.

## Tree

`spice/` leaves and the analog top, `rtl/` the controller, `benches/` ngspice decks (one a row;
`benches/include/ctrl.sp` is the co-simulated controller the conversion decks share), `measure/`
the bit-stream measurement, `tables/` gm/ID tables and their generator, `signoff/` the sign-off
configuration and the pending list, `tests/` pytest, the controller's bench and planted faults,
`doc/` the review table (doc/review.md), the second review's cases (doc/design_review.rst) and the
design failures (doc/failures.md).
