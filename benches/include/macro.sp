* The die of the trimmed bench: the whole analog core (db_analog) with its trim pins, and the switches
* that force it for the same die's ideal ratio. Included by both of the trimmed bench's ngspice
* sessions (benches/trimmed.py): the conversion (benches/include/conversion.sp, also the typical
* deck's) and the trim search at 25 C (benches/include/trim_at_25.sp).
* Why one file: under mismatch the kit draws each device's deviation (AGAUSS in its parameter
* expressions) when a session expands the netlist, one instance after another from the run's seed,
* so two sessions hold the same die only when they expand the same instances in the same order
* (design review G4). XA is the only subcircuit instance of either deck; everything else in them
* (sources, switches, B sources, the controller's XSPICE models) draws no random number. Add no
* subcircuit instance before XA in a deck that includes this file; the trimmed bench prints the
* bridge's ratio from both sessions and fails when they differ (trim_check_diff).
* The including deck gives: .param tc (coarse, T11..T6) and tf (fine, T5..T0), 0 to 63; the supply
* source VDD on vdd (benches/include/ctrl.sp), with db_analog.sp included; the controller's nets
* pd_n, int_rst, cmp_clk, chop and ready; and the forcing's controls: ctl (above 0.5 V: forcing on),
* dcm (the nodes' lift above VDD_BR/2), bsl and bsh (the levels BS and BSB are forced to).
* Forcing on: VGP and VGN at VDD_BR/2 + v(dcm) through the current sensors Vfxp and Vfxn (their
* currents are the differential current into the nodes; mu = i0/(i0 - i1) by charge balance, i0
* and i1 with BS = 0 and BS = 1), the integrator's outputs at VDD/2 (Cint's voltage stands still and
* carries no current into the nodes), BS and BSB at bsl and bsh; while ready is high, PD_N held
* high and INT_RST low (the reset switches open, so the OTA cannot drive the nodes, and the bridge
* stays powered).
* trim pins from the code: bit k of n is floor(n/2^k) - 2 floor(n/2^(k+1))
Vt0 t0 0 {vdd*(floor(tf/1) - 2*floor(tf/2))}
Vt1 t1 0 {vdd*(floor(tf/2) - 2*floor(tf/4))}
Vt2 t2 0 {vdd*(floor(tf/4) - 2*floor(tf/8))}
Vt3 t3 0 {vdd*(floor(tf/8) - 2*floor(tf/16))}
Vt4 t4 0 {vdd*(floor(tf/16) - 2*floor(tf/32))}
Vt5 t5 0 {vdd*(floor(tf/32) - 2*floor(tf/64))}
Vt6 t6 0 {vdd*(floor(tc/1) - 2*floor(tc/2))}
Vt7 t7 0 {vdd*(floor(tc/2) - 2*floor(tc/4))}
Vt8 t8 0 {vdd*(floor(tc/4) - 2*floor(tc/8))}
Vt9 t9 0 {vdd*(floor(tc/8) - 2*floor(tc/16))}
Vt10 t10 0 {vdd*(floor(tc/16) - 2*floor(tc/32))}
Vt11 t11 0 {vdd*(floor(tc/32) - 2*floor(tc/64))}
XA vdd 0 pd_n int_rst cmp_clk chop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 bs bsb vgp vgn outp outn db_analog

* the forcing for the ideal ratio
Bfx fx 0 V = v(xa.vdd_br)/2 + v(dcm)
Vfxp fx fxp 0
Vfxn fx fxn 0
Sfp fxp vgp ctl 0 swf
Sfn fxn vgn ctl 0 swf
Sfbs bsl bs ctl 0 swf
Sfbsb bsh bsb ctl 0 swf
Bfo fo 0 V = v(vdd)/2
Sfop fo outp ctl 0 swf
Sfon fo outn ctl 0 swf
Vfpd fpd 0 {vdd}
Sfpd fpd pd_n ready 0 swr
Sfrst 0 int_rst ready 0 swr
* the forcing's switches 1 ohm on: with 1 mohm the transient stopped at the forcing's start at
* ss_cold ("timestep too small", 141 us); 1 ohm moves the forced nodes by microvolts at the
* bridge's currents. PD_N and INT_RST are held through 1 mohm against their drivers' 1 ohm.
.model swf sw vt=0.5 vh=0.1 ron=1 roff=1e15
.model swr sw vt=0.5 vh=0.1 ron=1m roff=1e15
