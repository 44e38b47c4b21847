* db_analog: the analog core of dense-bridge, joining the five leaves (the architecture,
* Block diagram). Included by the benches; never listed as a cell, so that signoff supplies
* each leaf from its own file.
* Ports: VDD VSS (supply, 1.62 to 1.98 V); PD_N (in, 1 = on), INT_RST (in, 1 = integrator
*        reset), CMP_CLK (in, comparator clock, gated by the controller), CHOP (in, the
*        integrator's chopper phase from the controller, f_clk/2, 0 at rest), T0..T11 (in, trim
*        code, from the pins); BS, BSB (out, the comparator's held decision and complement);
*        VGP, VGN, OUTP, OUTN (the bridge nodes and the integrator's outputs, brought out for the
*        benches' probes and forcing only).
* Inner nets for the benches: xa.VDD_BR, xa.VBN, xa.VBP.
.subckt db_analog VDD VSS PD_N INT_RST CMP_CLK CHOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 BS BSB VGP VGN
+ OUTP OUTN
XPDSW VDD VSS PD_N VDD_BR db_pdsw
XBIAS VDD VSS PD_N VBN VBP db_bias
XBR VDD_BR VSS BS BSB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 VGP VGN db_bridge
XINT VDD VSS PD_N INT_RST CHOP VBN VBP VGP VGN OUTP OUTN db_integrator
XCMP VDD VSS CMP_CLK OUTP OUTN BS BSB db_comparator
.ends db_analog
