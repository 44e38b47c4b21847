dense-bridge: active supply current of the converting macro
* The macro wakes (EN at 1.3 us) and converts; the supply current of the analog core is averaged over
* ten converting cycles, 20 to 30 us (the first decision is near 15 us). The controller's standard
* cells are not in it (they are co-simulated logic here; their share comes from the flow's power
* report once the controller is laid out).
* Figure: i_active_ua.
.include include/ctrl.sp
XA vdd 0 pd_n int_rst cmp_clk chop thi thi thi thi thi tlo thi thi thi thi thi tlo bs bsb vgp vgn outp outn db_analog
Ven en 0 PWL(0 0 1.3u 0 1.301u {vdd})
Vosr1 osr1 0 0
Vosr0 osr0 0 0
.option trtol=1
.control
set num_threads=1
save i(vdd) v(cmp_clk)
tran 50n 30u
meas tran t_dec when v(cmp_clk)=0.9 rise=1
meas tran i_avg avg i(vdd) from=20u to=30u
let i_active_ua = -1e6*i_avg
if t_dec < 20u
  echo "i_active_ua = $&i_active_ua"
else
  echo "active: the macro was not converting over the window; no figure"
end
.endc
.end
