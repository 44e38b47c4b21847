* The bridge alone, as the integrator sees it: VGP and VGN held at VDD_BR/2 by ideal sources (their
* currents are the bridge's), VDD_BR fed from VDD (the corner's supply) through the power-down header
* db_pdsw with PD_N high at VDD, as in the macro (design review G2: the header's drop, up to 40 mV,
* is in every bridge row), BS = 0, trim code 31/31 on the sources vt0 .. vt11 (T5..T0 = 011111,
* T11..T6 = 011111). Included by the bridge's DC decks and the trimmed conversion's trim search;
* mu = i0 / (i0 - i1) by charge balance, i0 and i1 the differential currents into the nodes with
* BS = 0 and BS = 1. The logic levels (BS, BSB, T0..T11) are VDD's, as from the controller;
* i(vdd) is the bridge's supply current and the header's (its gate driver draws only leakage).
VDD VDD 0 {vdd}
XPD VDD 0 VDD VDD_BR db_pdsw
.include bridge_core.sp
