dense-bridge: the drawn bridge core alone, its density at 25 C
* The bridge (db_bridge; the extracted netlist when the layout is drawn) with VGP and VGN held at
* VDD/2 by ideal sources (what the integrator does), VDD_BR = VDD, trim at the mid code 31/31.
* Two operating points, BS = 0 and BS = 1, give the differential current into the nodes; charge
* balance gives the density mu = i0/(i0 - i1). The row's conditions set 25 C.
* Figures: mu_25 (density), i_bridge_ua (current from VDD_BR with BS = 0).
VDD VDD_BR 0 {vdd}
VXP VGP 0 {vdd/2}
VXN VGN 0 {vdd/2}
VBS BS 0 0
VBSB BSB 0 {vdd}
* trim code 31 on both ladders: T5..T0 = 011111, T11..T6 = 011111
VT0 T0 0 {vdd}
VT1 T1 0 {vdd}
VT2 T2 0 {vdd}
VT3 T3 0 {vdd}
VT4 T4 0 {vdd}
VT5 T5 0 0
VT6 T6 0 {vdd}
VT7 T7 0 {vdd}
VT8 T8 0 {vdd}
VT9 T9 0 {vdd}
VT10 T10 0 {vdd}
VT11 T11 0 0
XB VDD_BR 0 BS BSB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 VGP VGN db_bridge
.control
set num_threads=1
op
let isup = -1e6 * i(vdd)
let i0 = i(vxp) - i(vxn)
set i0v = $&i0
set ibr = $&isup
let vdv = v(vdd_br)
set vd = $&vdv
alter vbs dc = $vd
alter vbsb dc = 0
op
let i1 = i(vxp) - i(vxn)
let mu = $i0v / ($i0v - i1)
echo "mu_25 = $&mu"
echo "i_bridge_ua = $ibr"
.endc
.end
