* the one-point trim search at 25 C on the bridge's DC ratio (trimmed conversion, first session)
* Written into a deck by benches/trimmed.py after the corner's header and cells, with a line
* `.csparam check_temp = T` (T: the header's .temp, the conversion's temperature).
* The die is the conversion's (benches/include/macro.sp: the whole macro, the same instances in the
* same order, so that under mismatch both sessions draw the same die; design review G4), with the
* controller replaced by sources at the levels it leaves while asleep after READY (PD_N and CMP_CLK
* 0, INT_RST 1, CHOP 0, READY 1, each through the same 1 ohm as ctrl.sp's) and the forcing on as in
* the conversion's ideal ratio: VGP and VGN at VDD_BR/2 behind the header (db_pdsw), the
* integrator's outputs at VDD/2, PD_N held high and INT_RST low, BS and BSB from the sources vbs and
* vbsb. The search (benches/include/trim_search.sp, aimed at tt's committed curve,
* bridge_tt_curve.sp) reads the differential current through the sensors vfxp and vfxn.
* Then one more pair of operating points at the code found and the conversion's temperature: mu
* there (trim_check_mu), which benches/trimmed.py compares with the conversion's mu_ideal.
* Figures: trim_code, trim_coarse, trim_fine, trim_mu_25, mu_target, search_ops, trim_check_mu,
* trim_check_temp.
.include ../../spice/db_analog.sp
.param tc=31 tf=31
VDD vdd 0 {vdd}
* the controller's outputs as it leaves them asleep after READY (rtl/db_ctrl.sv: S_DONE)
Vpdnd pd_n_d 0 0
Rpdn pd_n_d pd_n 1
Virstd int_rst_d 0 {vdd}
Rirst int_rst_d int_rst 1
Vcclk cmp_clk 0 0
Vchop chop 0 0
Vready ready 0 1
* the forcing on, the nodes at VDD_BR/2 (no lift), BS = 0 (the search sets vbs and vbsb)
Vctl ctl 0 1
Vdcm dcm 0 0
Vbs bsl 0 0
Vbsb bsh 0 {vdd}
.include macro.sp
* KLU as in the conversion; noopiter as in the bridge fixture (bridge_fixture.sp: direct Newton
* fails at most of the narrow trees' operating points, and ngspice goes on to gmin stepping)
.option klu
.option itl1=1000 noopiter
.control
set num_threads=1
.include bridge_tt_curve.sp
set temp = 25
* the logic level: the supply source's own value (the search's first operating point is the mid
* code's, BS = 0)
let v = @vdd[dc]
set vdv = $&v
* the node currents through the forcing's sensors
set ts_ip = "i(vfxp)"
set ts_in = "i(vfxn)"
.include trim_search.sp
echo "trim_code = $ts_code"
echo "trim_coarse = $ts_coarse"
echo "trim_fine = $ts_fine"
echo "trim_mu_25 = $ts_mu"
echo "mu_target = $mu_target"
echo "search_ops = $ts_ops"
* the check: mu at the code found (the trim sources are left there) and the conversion's temperature,
* BS = 0 then BS = 1, as the conversion's forcing takes i0 and i1
set temp = $&check_temp
alter vbs dc = 0
alter vbsb dc = $vdv
op
let ck_i0 = i(vfxp) - i(vfxn)
set ck_i0v = $&ck_i0
alter vbs dc = $vdv
alter vbsb dc = 0
op
let ck_i1 = i(vfxp) - i(vfxn)
let ck_mu = $ck_i0v / ($ck_i0v - ck_i1)
echo "trim_check_mu = $&ck_mu"
echo "trim_check_temp = $&check_temp"
.endc
