* The conversion controller (rtl/db_ctrl.sv) as the benches run it: co-simulated by ngspice's d_cosim
* with Icarus, with the supply, clock, reset and trim pins. Included by the conversion decks; each deck
* instantiates the analog core (db_analog, or its leaves) and gives EN, OSR1, OSR0 and its analysis.
* Nets: vdd; clk (1 MHz, rising at 0.5 us + k us, falling at k us); rst_n (low over two CLK rising
* edges: the controller has no initial values); en, osr1, osr0 (the deck's); pd_n, int_rst, cmp_clk,
* chop (controller to core, {vdd} levels, 1 ns edges; chop toggles on CLK's falling edges while the
* decisions run, rtl/db_ctrl.sv); bs, bsb (core to controller); ready, count (read-back:
* READY at 0/1 V, COUNT as one number); thi, tlo (levels for the trim pins).
* The compiled controller is $ROOT/build/cosim/db_ctrl.vvp (make cosim).
.include ../../spice/db_analog.sp
VDD vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
Vrst rst_n 0 PWL(0 0 1.2u 0 1.201u {vdd})
Vhi thi 0 {vdd}
Vlo tlo 0 0

Aadc [clk rst_n en osr1 osr0 bs] [dclk drst_n den dosr1 dosr0 dbs] adc_vdd
.model adc_vdd adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
Actrl [dclk drst_n den dosr1 dosr0 dbs]
+ [dpd_n dint_rst dcmp_clk dchop dready dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] db_ctrl_model
.model db_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/db_ctrl.vvp"]
Adrv [dpd_n dint_rst dcmp_clk dchop] [pd_n_d int_rst_d cmp_clk chop] dac_vdd
.model dac_vdd dac_bridge out_low=0 out_high={vdd}
Adac [dready dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [ready c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dac_01
.model dac_01 dac_bridge out_low=0 out_high=1
* 1 ohm of wire from the controller's PD_N and INT_RST drivers, so that a deck may force them through
* a smaller one
Rpdn pd_n_d pd_n 1
Rirst int_rst_d int_rst 1
Bcount count 0 V = 4096*u(v(c12)-0.5) + 2048*u(v(c11)-0.5) + 1024*u(v(c10)-0.5) + 512*u(v(c9)-0.5)
+ + 256*u(v(c8)-0.5) + 128*u(v(c7)-0.5) + 64*u(v(c6)-0.5) + 32*u(v(c5)-0.5) + 16*u(v(c4)-0.5)
+ + 8*u(v(c3)-0.5) + 4*u(v(c2)-0.5) + 2*u(v(c1)-0.5) + u(v(c0)-0.5)
