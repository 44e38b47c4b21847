dense-bridge: wake-up from power-down to the first valid decision, and the active supply current
* One transient serves both rows (design review F6): the bench runs as `wakeup` at every corner and as
* `active` at tt (signoff names a figure by its bench).
* The macro sleeps (PD_N = 0 from the controller's reset), EN rises at 1.3 us, and the controller
* wakes the core (PD_N, then INT_RST for K_WAKE cycles) and starts CMP_CLK. t_wake is EN's rise to
* the first decision the controller counts: the first CMP_CLK rising edge (the architecture,
* Conversion). It is printed only if that decision is valid; otherwise the row gets no value:
*   bias within 2 % of final: VBN and VBP within 0.8 mV of their values at 30 us (a unit at
*     gm/ID <= 25 moves 2 % in 0.8 mV);
*   OTA output common mode within 20 mV of final (its mean over 25 to 30 us);
*   integrator out of reset: INT_RST below 10 % of VDD at the decision;
*   latch resolved within half a period: |BS - BSB| > 80 % of VDD 0.45 us after the edge.
* The active current is the analog core's supply current averaged over ten converting cycles, 20 to
* 30 us (the first decision is near 12.5 us); printed only if the macro was converting then. The
* controller's standard cells are not in it (co-simulated logic here).
* Figures: t_wake_us, i_active_ua, and the checks d_vbn_mv, d_vbp_mv, d_cm_mv, rst_at_dec, latch_v.
* It also writes wake_vectors.txt (EN, PD_N, INT_RST, CMP_CLK, VBN, VBP, OUTP, OUTN and the supply
* current against time) into its run folder for the datasheet's wake-up plot; no figure reads it.
.include include/ctrl.sp
XA vdd 0 pd_n int_rst cmp_clk chop thi thi thi thi thi tlo thi thi thi thi thi tlo bs bsb vgp vgn outp outn db_analog
Ven en 0 PWL(0 0 1.3u 0 1.301u {vdd})
Vosr1 osr1 0 0
Vosr0 osr0 0 0
* KLU: with the extracted bridge (~6,000 nets, ~6,900 capacitors) the whole-macro transient runs about
* twice as fast as with ngspice's default Sparse 1.3 (the wake-up deck at tt: 315 s against 680 s)
.option klu
.option trtol=1
.control
set num_threads=1
save v(cmp_clk) v(int_rst) v(bs) v(bsb) v(xa.vbn) v(xa.vbp) v(outp) v(outn) v(vdd) i(vdd) v(en) v(pd_n)
* maximum step 200 ns (the default would be 50 ns, the print step): the time points follow the
* logic edges (~20 an edge, under 1 ns apart near each); between edges the longer step took 7 % of
* the points away, kept t_wake and the active current (to 1e-5) and moved the checks by under
* 0.001 mV (doc/failures.md, Simulating the extracted bridge; 1 us took no more points away)
tran 50n 30u 0 200n
meas tran t_dec when v(cmp_clk)=0.9 rise=1
meas tran vbn_dec find v(xa.vbn) at=t_dec
meas tran vbp_dec find v(xa.vbp) at=t_dec
meas tran vbn_end find v(xa.vbn) at=29.9u
meas tran vbp_end find v(xa.vbp) at=29.9u
meas tran outp_dec find v(outp) at=t_dec
meas tran outn_dec find v(outn) at=t_dec
meas tran outp_end avg v(outp) from=25u to=30u
meas tran outn_end avg v(outn) from=25u to=30u
meas tran rst_dec find v(int_rst) at=t_dec
meas tran i_avg avg i(vdd) from=20u to=30u
let t_res = t_dec + 0.45u
meas tran bs_res find v(bs) at=t_res
meas tran bsb_res find v(bsb) at=t_res
* the wake-up transient's waveforms for the datasheet's plot (doc/datasheet.py), into the run folder:
* one time column, then each vector (a few hundred kB; build output, never committed)
set wr_singlescale
set wr_vecnames
wrdata wake_vectors.txt v(en) v(pd_n) v(int_rst) v(cmp_clk) v(xa.vbn) v(xa.vbp) v(outp) v(outn) i(vdd)
let vd = v(vdd)[0]
let d_vbn_mv = 1000*abs(vbn_dec - vbn_end)
let d_vbp_mv = 1000*abs(vbp_dec - vbp_end)
let d_cm_mv = 1000*abs((outp_dec + outn_dec)/2 - (outp_end + outn_end)/2)
let rst_at_dec = rst_dec/vd
let latch_v = abs(bs_res - bsb_res)/vd
echo "d_vbn_mv = $&d_vbn_mv"
echo "d_vbp_mv = $&d_vbp_mv"
echo "d_cm_mv = $&d_cm_mv"
echo "rst_at_dec = $&rst_at_dec"
echo "latch_v = $&latch_v"
let valid = 1
if d_vbn_mv > 0.8
  let valid = 0
end
if d_vbp_mv > 0.8
  let valid = 0
end
if d_cm_mv > 20
  let valid = 0
end
if rst_at_dec > 0.1
  let valid = 0
end
if latch_v < 0.8
  let valid = 0
end
let t_wake_us = (t_dec - 1.3u)*1e6
if valid = 1
  echo "t_wake_us = $&t_wake_us"
else
  echo "wakeup: the first counted decision is not valid; t_wake is not given"
end
let i_active_ua = -1e6*i_avg
if t_dec < 20u
  echo "i_active_ua = $&i_active_ua"
else
  echo "active: the macro was not converting over the window; no figure"
end
.endc
.end
