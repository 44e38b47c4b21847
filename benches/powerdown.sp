dense-bridge: power-down current of the analog blocks, after the macro has slept
* The macro wakes (EN at 1.3 us; PD_N rises at 5.5 us, INT_RST falls at 11.5 us) and takes three
* decisions (CMP_CLK rising at 12.5, 13.5 and 14.5 us), so the comparator's SR latch holds a real
* decision, not the DC point's metastable one (BS = BSB = 0.735 V at tt, doc/failures.md); EN falls at
* 12.7 us, which aborts the conversion: the controller lowers PD_N at the third CLK edge, 15.5 us. The
* supply currents are averaged from 35 to 40 us, 19.5 us after PD_N fell, as long as the former deck
* waited (its PD_N fell at 10.5 us, its window 30 to 40 us); the transient ends at 40 us as it did.
* A 55 us run of this deck (50 ns steps) gave the total over 3 us bins: 2.58 nA at 34 to 37 us, 2.574
* at 37 to 40 and 2.5685 at 52 to 55 at ff_hot, the row's corner; 0.222, 0.201 and 0.156 nA at tt (a
* slow tail, far below the limit).
* The figures are printed only when power-down really followed a decision:
*   t_dec3     the third CMP_CLK rise, before PD_N's fall;
*   t_pdn_fall PD_N's fall after its rise, before 25 us (10 us ahead of the window);
*   latch_v    |BS - BSB| / VDD at PD_N's fall and at the window's end, above 0.8 at both (the latch
*              resolved, and it held its decision in power-down).
* Otherwise the deck prints why and no figure, so the row is not measured (a check that cannot run
* fails). The leaves are instantiated here as db_analog joins them, each on its own 0 V supply probe,
* so each block's share is printed beside the total (the design review R8). The bridge is fed through
* db_pdsw, so the header's leakage is the bridge's share.
* Figures: i_pd_na (total), pd_pdsw_na (header and bridge), pd_bias_na, pd_int_na, pd_cmp_na.
.include include/ctrl.sp
Ven en 0 PWL(0 0 1.3u 0 1.301u {vdd} 12.7u {vdd} 12.701u 0)
Vosr1 osr1 0 0
Vosr0 osr0 0 0
Vspd vdd s_pd 0
Vsbi vdd s_bi 0
Vsin vdd s_in 0
Vscm vdd s_cm 0
XPDSW s_pd 0 pd_n vdd_br db_pdsw
XBIAS s_bi 0 pd_n vbn vbp db_bias
XBR vdd_br 0 bs bsb thi thi thi thi thi tlo thi thi thi thi thi tlo vgp vgn db_bridge
XINT s_in 0 pd_n int_rst chop vbn vbp vgp vgn outp outn db_integrator
XCMP s_cm 0 cmp_clk outp outn bs bsb db_comparator
* ngspice's default sparse solver, not KLU: with KLU the transient stopped at 1 ns ("timestep too
* small" on the integrator's supply probe) at two crossed corners (ss with low passives at 1.62 V,
* -40 C; ff with high passives at 1.98 V, 125 C), where the sparse solver runs (doc/failures.md,
* Crossed corners)
.control
set num_threads=1
save i(vdd) i(vspd) i(vsbi) i(vsin) i(vscm) v(pd_n) v(cmp_clk) v(bs) v(bsb) v(vdd)
* maximum step 200 ns (the default would be 50 ns, the print step), as the wake-up deck: asleep, the
* time points follow the clock's edges; at tt the run took 128 s instead of 173 s and gave the same
* figure to five digits (0.20726 against 0.20725 nA)
tran 50n 40u 0 200n
* sentinels: a measure that fails keeps the value set before it
let t_dec3 = 1
let t_pdn_rise = 1
let t_pdn_fall = 1
meas tran t_dec3 when v(cmp_clk)=0.9 rise=3
meas tran t_pdn_rise when v(pd_n)=0.9 rise=1
meas tran t_pdn_fall when v(pd_n)=0.9 fall=1 from=4u
let vd = v(vdd)[0]
let bsd = abs(v(bs) - v(bsb))
let t_latch = t_pdn_fall - 10n
let latch_fall = 0
let latch_end = 0
meas tran latch_fall find bsd at=t_latch
meas tran latch_end find bsd at=39.9u
let latch_v = latch_fall/vd
if latch_end < latch_fall
  let latch_v = latch_end/vd
end
let t_dec3_us = t_dec3*1e6
let t_pdn_fall_us = t_pdn_fall*1e6
echo "t_dec3_us = $&t_dec3_us"
echo "t_pdn_fall_us = $&t_pdn_fall_us"
echo "latch_v = $&latch_v"
meas tran i_tot avg i(vdd) from=35u to=40u
meas tran i_pd avg i(vspd) from=35u to=40u
meas tran i_bi avg i(vsbi) from=35u to=40u
meas tran i_in avg i(vsin) from=35u to=40u
meas tran i_cm avg i(vscm) from=35u to=40u
let i_pd_na = -1e9*i_tot
let pd_pdsw_na = 1e9*i_pd
let pd_bias_na = 1e9*i_bi
let pd_int_na = 1e9*i_in
let pd_cmp_na = 1e9*i_cm
let valid = 1
if t_dec3 > 20u
  let valid = 0
end
if t_pdn_rise > 20u
  let valid = 0
end
if t_pdn_fall > 25u
  let valid = 0
end
if t_pdn_fall < t_dec3
  let valid = 0
end
if latch_v < 0.8
  let valid = 0
end
if valid = 1
  echo "pd_pdsw_na = $&pd_pdsw_na"
  echo "pd_bias_na = $&pd_bias_na"
  echo "pd_int_na = $&pd_int_na"
  echo "pd_cmp_na = $&pd_cmp_na"
  echo "i_pd_na = $&i_pd_na"
else
  echo "powerdown: no decision before PD_N fell, PD_N did not fall in time, or the latch did not hold a decision; no figure"
end
.endc
.end
