* bias: db_bias from power-down, its unit currents, settling, start-up branch and power-down current
* XDUT: PD_N low 0 to 10 us, rises at 10 us (10 ns edge), high to 100 us, falls at 100 us, low after.
* Each output carries 20 unit gates (19 loads and the measured unit, drains at VDD/2 on their own
* supplies, so the DUT's supply current is the bias alone).
* XRMP: a copy whose VDD ramps from 0 to vdd over 1 ms with PD_N tied to its VDD (0.3 pF per output and
* one measured unit each). XZ: a copy with PD_N high throughout, held in the zero state (VBN = 0, VBP = VDD,
* start-up node SX = 0) by .ic during the operating point, so that only the start-up detector can start it.
* Figures: i_bias_ua XDUT supply current, 80 to 100 us; i_unit_n_ua, i_unit_p_ua unit currents (NMOS W=2 L=2
* at VBN, PMOS W=4 L=2 at VBP, drains at VDD/2), 80 to 100 us; t_settle_us from PD_N's rise until both unit
* currents stay within 2 % of those values; i_start_na the start-up devices' current (MI and MPX), 80 to
* 100 us; i_pd_na supply current 150 to 200 us (50 us after PD_N fell); vbn_v, vbp_v the outputs, 80 to
* 100 us; v_ramp_on_v XRMP's VDD when its NMOS unit first reaches 90 % of its final current;
* i_unit_n_ramp_ua, i_unit_p_ramp_ua XRMP's unit currents, 1.08 to 1.1 ms; t_zero_start_us XZ's time to
* 90 % of its final NMOS unit current, i_unit_n_zero_ua that current, 80 to 100 us.

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vss vss 0 0
Vmid vmid 0 {vdd/2}
Vpd pd_n 0 PWL(0 0  10u 0  10.01u {vdd}  100u {vdd}  100.01u 0)
XDUT vdd vss pd_n vbn vbp db_bias
* measured units: NMOS drain and PMOS drain at VDD/2 through ammeters
XUN dn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vun vmid dn 0
XUP dp vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vup dp vmid 0
* 19 further unit gates on each output
XLN0 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN1 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN3 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN4 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN5 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN6 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN7 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN8 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN9 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN10 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN11 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN12 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN13 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN14 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN15 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN16 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN17 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN18 vmid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP0 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP1 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP2 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP3 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP4 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP5 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP6 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP7 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP8 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP9 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP10 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP11 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP12 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP13 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP14 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP15 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP16 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP17 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP18 vmid vbp vddl vddl sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramped copy
Vddr vddr 0 PWL(0 0  1m {vdd})
Vmr vmr 0 {vdd/2}
XRMP vddr vss vddr vbnr vbpr db_bias
Cbnr vbnr 0 0.3p
Cbpr vbpr 0 0.3p
XURN dnr vbnr vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vurn vmr dnr 0
XURP dpr vbpr vddr vddr sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vurp dpr vmr 0

* zero-state copy: PD_N high throughout; .ic holds the loop in its zero state with the start-up's SX low
* during the operating point, so only the detector can start it
Vddz vddz 0 {vdd}
Vmz vmz 0 {vdd/2}
XZ vddz vss vddz vbnz vbpz db_bias
Cbnz vbnz 0 0.3p
Cbpz vbpz 0 0.3p
XUZN dnz vbnz vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vuzn vmz dnz 0
.ic v(vbnz)=0 v(vbpz)={vdd} v(xz.sx)=0

.control
set num_threads=1
* gear: trapezoidal integration rings in the currents of capacitive nodes held by ideal sources
option method=gear
save v(vdd) i(vuzn) @m.xdut.xmi.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmpx.msky130_fd_pr__pfet_01v8_hvt[id] i(vdd) i(vun) i(vup) i(vurn) i(vurp) v(vbn) v(vbp) v(pd_n)
tran 5n 1.1m 0 50n
meas tran ib avg i(vdd) from=80u to=100u
meas tran iun avg i(vun) from=80u to=100u
meas tran iup avg i(vup) from=80u to=100u
meas tran imi avg @m.xdut.xmi.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran impx avg @m.xdut.xmpx.msky130_fd_pr__pfet_01v8_hvt[id] from=80u to=100u
meas tran ipd avg i(vdd) from=150u to=200u
meas tran iurn avg i(vurn) from=1.08m to=1.1m
meas tran iurp avg i(vurp) from=1.08m to=1.1m
let en = abs(i(vun)/iun - 1)
let ep = abs(i(vup)/iup - 1)
meas tran tsn when en=0.02 cross=last from=10.01u to=100u
meas tran tsp when ep=0.02 cross=last from=10.01u to=100u
let i_bias_ua = -ib*1e6
let i_unit_n_ua = iun*1e6
let i_unit_p_ua = iup*1e6
let t_settle_us = (max(tsn, tsp) - 10.01e-6)*1e6
let i_pd_na = -ipd*1e9
let thr = 0.9*iurn
meas tran tron when i(vurn)=$&thr rise=1
let v_ramp_on_v = tron/1e-3*v(vdd)[0]
echo "v_ramp_on_v = $&v_ramp_on_v"
meas tran iuzn avg i(vuzn) from=80u to=100u
let thz = 0.9*iuzn
meas tran tz when i(vuzn)=$&thz rise=1
let t_zero_start_us = tz*1e6
let i_unit_n_zero_ua = iuzn*1e6
echo "t_zero_start_us = $&t_zero_start_us"
echo "i_unit_n_zero_ua = $&i_unit_n_zero_ua"
let i_unit_n_ramp_ua = iurn*1e6
let i_unit_p_ramp_ua = iurp*1e6
echo "i_bias_ua = $&i_bias_ua"
echo "i_unit_n_ua = $&i_unit_n_ua"
echo "i_unit_p_ua = $&i_unit_p_ua"
echo "t_settle_us = $&t_settle_us"
let i_start_na = (abs(imi) + abs(impx))*1e9
echo "i_start_na = $&i_start_na"
echo "i_pd_na = $&i_pd_na"
echo "i_unit_n_ramp_ua = $&i_unit_n_ramp_ua"
echo "i_unit_p_ramp_ua = $&i_unit_p_ramp_ua"
meas tran vbn_v avg v(vbn) from=80u to=100u
meas tran vbp_v avg v(vbp) from=80u to=100u
.endc
.end
