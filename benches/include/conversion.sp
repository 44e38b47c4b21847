* One 128-cycle conversion of the whole macro and the same die's ideal ratio, shared by the typical deck
* (benches/typical.sp, trim code 31/31) and the trimmed conversion (benches/trimmed.py, the code found
* at 25 C). The including deck sets .param tc (coarse, T11..T6) and tf (fine, T5..T0), 0 to 63.
* The macro wakes from power-down (EN rises at 1.3 us; OSR = 00, 128 cycles), converts, and sleeps
* itself; the controller's COUNT is read after READY.
* The ideal count comes from the same die's bridge, in the same transient after the conversion
* (one analysis only: the co-simulated controller cannot be restarted within a session). When READY
* rises, switches hold PD_N high and INT_RST low (the reset switches
* open, so the OTA cannot drive the nodes), so the bridge never powers down; from 141 us they force
* the bridge nodes to VDD_BR/2, the integrator's outputs to VDD/2 (so that Cint's voltage stands
* still and carries no current into the nodes) and BS to 0, from 147 us BS to 1. The
* differential currents into the nodes, i0 (146.0 to 146.9 us) and i1 (152.0 to 152.9 us), give
* by charge balance mu = i0/(i0 - i1); ideal count 128 mu. i0 is also taken at 144.0 to 144.9 us:
* ideal_settle_ppm is the change between the two, relative to i0 - i1 (a settled measurement reads
* a few ppm). From 153 us the forcing lifts both nodes by 10 mV with BS = 0 (i0c, 158.0 to 158.9 us),
* then BS = 1 (i1c, 164.0 to 164.9 us): the ideal ratio's change with the nodes' common mode (the fine
* trim's currents flow into VGP alone and depend on its voltage; the arms', Rd's and the coarse trim's
* differential currents do not), taken to the common mode the nodes held in the conversion (reported,
* design review F3).
* Figures: count (the controller's), ideal_count, count_error = |count - ideal_count| (counts),
* mu_ideal, t_ready_us, and the integrator's input swing on the real RDAC edges (design review F5):
* swing_mv, the largest |V(VGP) - V(VGN)| from the first counted decision to the last, read on the
* simulator's time points (50 ns apart at most, closer at the edges). Reported: cm_offset_mv, the
* nodes' mean common mode over the counted decisions less VDD_BR/2; vin_mean_mv, the mean of
* V(VGP) - V(VGN) there (~0.65 mV moves the count by ~1 through the nodes' ~57 kohm); ideal_count_cm
* and count_error_cm, the ideal count and the error with the ideal ratio taken at that common mode.
* The bit-stream and the integrator's output V(OUTP) - V(OUTN) are written to
* stream.txt, the ideal count to ideal_count.txt, for the measurement code (measure/post_typical.py),
* which counts the stream independently (failing on any disagreement) and gives the fractional count
* and its error against the ideal count (design review G5).
.include ctrl.sp
* the die (trim pins, XA, the forcing's switches and sensors), the same file as the trim search's
* session (benches/include/macro.sp says why)
.include macro.sp
Ven en 0 PWL(0 0 1.3u 0 1.301u {vdd})
Vosr1 osr1 0 0
Vosr0 osr0 0 0

* the forcing's timing, after the conversion
Vdcm dcm 0 PWL(0 0 153u 0 153.01u 10m)
Vctl ctl 0 PWL(0 0 141u 0 141.01u 1)
Vbsl bsl 0 PWL(0 0 147u 0 147.01u {vdd} 153u {vdd} 153.01u 0 159u 0 159.01u {vdd})
Bbsh bsh 0 V = {vdd} - v(bsl)

* KLU: with the extracted bridge (~6,000 nets, ~6,900 capacitors) the whole-macro transient runs about
* twice as fast as with ngspice's default Sparse 1.3 (the wake-up deck at tt: 315 s against 680 s)
.option klu
.option trtol=1
.control
set num_threads=1
save v(cmp_clk) v(bs) v(clk) v(ready) v(count) i(vfxp) i(vfxn) v(vgp) v(vgn) v(xa.vdd_br) v(outp) v(outn)
tran 50n 165u
meas tran count_end find v(count) at=140.9u
meas tran ready_s when v(ready)=0.5 rise=1
meas tran dec_first when v(cmp_clk)=0.9 rise=1
meas tran dec_last when v(cmp_clk)=0.9 rise=128
meas tran ip0a avg i(vfxp) from=144.0u to=144.9u
meas tran in0a avg i(vfxn) from=144.0u to=144.9u
meas tran ip0 avg i(vfxp) from=146.0u to=146.9u
meas tran in0 avg i(vfxn) from=146.0u to=146.9u
meas tran ip1 avg i(vfxp) from=152.0u to=152.9u
meas tran in1 avg i(vfxn) from=152.0u to=152.9u
meas tran ip0c avg i(vfxp) from=158.0u to=158.9u
meas tran in0c avg i(vfxn) from=158.0u to=158.9u
meas tran ip1c avg i(vfxp) from=164.0u to=164.9u
meas tran in1c avg i(vfxn) from=164.0u to=164.9u
let vcmc = (v(vgp) + v(vgn))/2 - v(xa.vdd_br)/2
meas tran cm_avg avg vcmc from=dec_first to=dec_last
let vin = v(vgp) - v(vgn)
meas tran vin_max max vin from=dec_first to=dec_last
meas tran vin_min min vin from=dec_first to=dec_last
meas tran vin_avg avg vin from=dec_first to=dec_last
let i0 = ip0 - in0
let i1 = ip1 - in1
let count = count_end
let mu_ideal = i0 / (i0 - i1)
let ideal_count = 128 * mu_ideal
let count_error = abs(count - ideal_count)
let t_ready_us = ready_s * 1e6
let ideal_settle_ppm = 1e6 * abs((ip0a - in0a) - i0) / abs(i0 - i1)
let swing_mv = 1000 * abs(vin_max)
let mu_cm10 = (ip0c - in0c) / ((ip0c - in0c) - (ip1c - in1c))
let cm_offset_mv = 1000 * cm_avg
let vin_mean_mv = 1000 * vin_avg
let ideal_count_cm = 128 * (mu_ideal + (mu_cm10 - mu_ideal) * cm_offset_mv / 10)
let count_error_cm = abs(count - ideal_count_cm)
if abs(vin_min) > abs(vin_max)
  let swing_mv = 1000 * abs(vin_min)
end
echo "ideal_settle_ppm = $&ideal_settle_ppm"
* the forcing must start after READY, with the count latched
if t_ready_us > 140.9
  echo "conversion: READY rose at $&t_ready_us us, after the forcing began; no count is judged"
  quit 1
end
echo "count = $&count"
echo "ideal_count = $&ideal_count"
echo "mu_ideal = $&mu_ideal"
echo "count_error = $&count_error"
echo "t_ready_us = $&t_ready_us"
echo "swing_mv = $&swing_mv"
echo "cm_offset_mv = $&cm_offset_mv"
echo "vin_mean_mv = $&vin_mean_mv"
echo "ideal_count_cm = $&ideal_count_cm"
echo "count_error_cm = $&count_error_cm"
let vod = v(outp) - v(outn)
wrdata stream.txt v(cmp_clk) v(bs) v(clk) vod
echo "$&count" > ctrl_count.txt
echo "$&ideal_count" > ideal_count.txt
.endc
