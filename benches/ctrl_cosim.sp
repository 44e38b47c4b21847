ctrl_cosim: db_ctrl run inside ngspice through d_cosim, one 128-cycle conversion
* The controller (rtl/db_ctrl.sv through its wrapper rtl/db_ctrl_cosim.sv) is compiled by Icarus into
* $ROOT/build/cosim/db_ctrl.vvp (command in the wrapper's header) and runs in the d_cosim code model
* (simulation = "ivlng"). Its pins are analog sources of {vdd}, read by adc_bridge at vdd/2, and its
* outputs come back through dac_bridge as 0/1 V levels (read-back only, independent of vdd).
* Stimuli: CLK 1 MHz, rising at 0.5 us + k us, falling at k us. RST_N low from t = 0 to 2.2 us (two CLK
* rising edges: the controller has no initial values and leaves reset on the 2nd edge). EN rises at 5.3 us.
* OSR = 00 (128 decisions). BS: high 3 us of every 4 us, edges at 0.75 us + k us (a quarter period after
* a CLK rising edge, a quarter period before the falling edge on which the controller samples): BS is high
* on the falling edges at t = 1, 2, 3 us mod 4 us and low at 0 mod 4 us, so any 128 consecutive samples
* hold exactly 96 ones.
* Figures: cosim_count COUNT at 160 us, after READY; cosim_expected 96; cosim_err = |count - expected|;
* t_ready_us the time READY rose; cosim_pdn_us PD_N's rise; cosim_first_us, cosim_last_us the first and
* 128th CMP_CLK rising edges; cosim_pulses all CMP_CLK pulses in the run (the integral of the 0/1 V
* read-back over 0.5 us, rounded, 128 expected); cosim_sleep_pdn PD_N at 160 us (0 = asleep).
* CHOP (design review F1; it toggles on CLK's falling edges while the decisions run): cosim_chop_high_us
* the time CHOP is high (64 expected: 128 toggles, f_clk/2); cosim_chop_on_clk_us the time CHOP and
* CMP_CLK are both high (32 expected: CHOP = k mod 2 through the high phase after decision k, which it
* is only if it toggles on falling edges, half a period from each decision); cosim_chop_first_us its
* first rise (half a period before the first decision); cosim_chop_end CHOP at 160 us (0 at rest);
* cosim_chop_err = |high - 64| + |both - 32| + |first rise - (first decision - 0.5)| in us, rounded to
* 0.1 us (the 1 ns edges of the read-back take ~13 ns off the overlap), plus the end level (0 expected).

* ---- analog stimuli
Vclk clk 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
Vrst rst_n 0 PWL(0 0 2.2u 0 2.201u {vdd})
Ven en 0 PWL(0 0 5.3u 0 5.301u {vdd})
Vosr1 osr1 0 0
Vosr0 osr0 0 0
Vbs bs 0 PULSE(0 {vdd} 0.75u 1n 1n 2.999u 4u)

* ---- bridges and the co-simulated controller
Aadc [clk rst_n en osr1 osr0 bs] [dclk drst_n den dosr1 dosr0 dbs] adc_vdd
.model adc_vdd adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

Actrl [dclk drst_n den dosr1 dosr0 dbs]
+ [dpd_n dint_rst dcmp_clk dchop dready dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] db_ctrl_model
.model db_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/db_ctrl.vvp"]

Adac [dpd_n dint_rst dcmp_clk dchop dready dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [pd_n int_rst cmp_clk chop ready c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dac_01
.model dac_01 dac_bridge out_low=0 out_high=1

* ---- COUNT as one number (bits at 0/1 V)
Bcount count 0 V = 4096*u(v(c12)-0.5) + 2048*u(v(c11)-0.5) + 1024*u(v(c10)-0.5) + 512*u(v(c9)-0.5)
+ + 256*u(v(c8)-0.5) + 128*u(v(c7)-0.5) + 64*u(v(c6)-0.5) + 32*u(v(c5)-0.5) + 16*u(v(c4)-0.5)
+ + 8*u(v(c3)-0.5) + 4*u(v(c2)-0.5) + 2*u(v(c1)-0.5) + u(v(c0)-0.5)

* ---- CHOP and CMP_CLK both high (0/1 V levels)
Bchk chk 0 V = v(chop)*v(cmp_clk)

.control
save v(count) v(ready) v(pd_n) v(cmp_clk) v(chop) v(chk)
tran 10n 160u
meas tran count_end find v(count) at=160u
meas tran pulse_area integ v(cmp_clk) from=0 to=160u
meas tran sleep_pdn_end find v(pd_n) at=160u
* no CMP_CLK pulse means the controller did not run (e.g. the .vvp is missing: d_cosim then warns of
* 0 co-simulator ports and the run goes on): stop with an error rather than print a count
if pulse_area < 1u
  echo "ctrl_cosim: error: no CMP_CLK pulse, the co-simulated controller did not run"
  quit 1
end
meas tran pdn_rise_s when v(pd_n)=0.5 rise=1
meas tran ready_rise_s when v(ready)=0.5 rise=1
meas tran first_dec_s when v(cmp_clk)=0.5 rise=1
meas tran last_dec_s when v(cmp_clk)=0.5 rise=128
let cosim_count = count_end
let cosim_expected = 96
let cosim_err = abs(cosim_count - cosim_expected)
let t_ready_us = ready_rise_s*1e6
let cosim_pdn_us = pdn_rise_s*1e6
let cosim_first_us = first_dec_s*1e6
let cosim_last_us = last_dec_s*1e6
let cosim_pulses = floor(pulse_area/500n + 0.5)
let cosim_sleep_pdn = sleep_pdn_end
meas tran chop_area integ v(chop) from=0 to=160u
meas tran chk_area integ v(chk) from=0 to=160u
meas tran chop_end find v(chop) at=160u
if chop_area < 1u
  echo "ctrl_cosim: CHOP never rose"
  let chop_first_s = 0
else
  meas tran chop_first_s when v(chop)=0.5 rise=1
end
let cosim_chop_high_us = chop_area*1e6
let cosim_chop_on_clk_us = chk_area*1e6
let cosim_chop_first_us = chop_first_s*1e6
let cosim_chop_end = chop_end
let cerr = abs(cosim_chop_high_us - 64) + abs(cosim_chop_on_clk_us - 32) + abs(cosim_chop_first_us - (cosim_first_us - 0.5))
let cosim_chop_err = floor(cerr*10 + 0.5)/10 + abs(chop_end)
print cosim_count cosim_expected cosim_err t_ready_us
print cosim_pdn_us cosim_first_us cosim_last_us cosim_pulses cosim_sleep_pdn
print cosim_chop_high_us cosim_chop_on_clk_us cosim_chop_first_us cosim_chop_end cosim_chop_err
.endc
.end
