dense-bridge: the drawn bridge core alone, its density at 25 C
* The bridge (db_bridge; the extracted netlist when the layout is drawn) alone, as its own row asks
* (signoff/db_bridge.toml: one row on the drawn block), with VGP and VGN held at VDD_BR/2 by ideal
* sources (what the integrator does), VDD_BR = VDD (no header here: the macro's rows take the
* header's drop, benches/include/bridge_fixture.sp), trim at the mid code 31/31.
* Two operating points, BS = 0 and BS = 1, give the differential current into the nodes; charge
* balance gives the density mu = i0/(i0 - i1). The row's conditions set 25 C.
* Figures: mu_25 (density), i_bridge_ua (current from VDD_BR with BS = 0).
VDD VDD 0 {vdd}
VBR VDD_BR VDD 0
.include include/bridge_core.sp
.control
set num_threads=1
op
let isup = -1e6 * i(vdd)
let i0 = i(vxp) - i(vxn)
set i0v = $&i0
set ibr = $&isup
let vdv = v(vdd)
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
