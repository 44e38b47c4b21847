dense-bridge: power-down current of the analog blocks, after the macro has slept
* The macro wakes (EN at 1.3 us), EN falls at 8 us (an abort during wake-up: the controller lowers
* PD_N), and the supply currents are averaged from 30 to 40 us, long after PD_N fell. The leaves are
* instantiated here as db_analog joins them, each on its own 0 V supply probe, so each block's share
* is printed beside the total (the design review R8). The bridge is fed through db_pdsw, so the
* header's leakage is the bridge's share.
* Figures: i_pd_na (total), pd_pdsw_na (header and bridge), pd_bias_na, pd_int_na, pd_cmp_na.
.include include/ctrl.sp
Ven en 0 PWL(0 0 1.3u 0 1.301u {vdd} 8u {vdd} 8.001u 0)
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
* KLU: with the extracted bridge (~6,000 nets, ~6,900 capacitors) the whole-macro transient runs about
* twice as fast as with ngspice's default Sparse 1.3 (the wake-up deck at tt: 315 s against 680 s)
.option klu
.control
set num_threads=1
save i(vdd) i(vspd) i(vsbi) i(vsin) i(vscm) v(pd_n)
tran 50n 40u
meas tran t_pdn_fall when v(pd_n)=0.9 fall=1
meas tran i_tot avg i(vdd) from=30u to=40u
meas tran i_pd avg i(vspd) from=30u to=40u
meas tran i_bi avg i(vsbi) from=30u to=40u
meas tran i_in avg i(vsin) from=30u to=40u
meas tran i_cm avg i(vscm) from=30u to=40u
let i_pd_na = -1e9*i_tot
let pd_pdsw_na = 1e9*i_pd
let pd_bias_na = 1e9*i_bi
let pd_int_na = 1e9*i_in
let pd_cmp_na = 1e9*i_cm
echo "pd_pdsw_na = $&pd_pdsw_na"
echo "pd_bias_na = $&pd_bias_na"
echo "pd_int_na = $&pd_int_na"
echo "pd_cmp_na = $&pd_cmp_na"
if t_pdn_fall < 20u
  echo "i_pd_na = $&i_pd_na"
else
  echo "powerdown: PD_N did not fall before the window; no figure"
end
.endc
.end
