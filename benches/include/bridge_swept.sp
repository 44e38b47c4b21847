* The bridge fixture for a DC sweep over trim codes: bridge_fixture.sp's circuit (VDD, the corner's
* supply, feeding VDD_BR through the header db_pdsw with PD_N high; VGP and VGN held at VDD_BR/2 by
* ideal sources, their currents read through the 0 V sources vxp and vxn; bridge_core.sp's options)
* with the logic pins driven by B sources from two nodes that the including deck drives, in place
* of bridge_core.sp's sources vbs, vbsb and vt0 .. vt11 (which set_code alters one operating point
* at a time): CODE, the trim code as a voltage (1 V a code, 0 .. 4095: T11..T6 coarse, T5..T0
* fine), and BSX (BS = 1 where V(BSX) > 0.5 V). The levels are VDD's, as there. Included by
* benches/bridge_codes.sp, whose deck sweeps an index source that sets CODE and BSX through tables;
* mu = i0 / (i0 - i1) as there.
VDD VDD 0 {vdd}
XPD VDD 0 VDD VDD_BR db_pdsw
EHP HP 0 VDD_BR 0 0.5
VXP VGP HP 0
VXN VGN HP 0
BBS BS 0 V = V(BSX) > 0.5 ? V(VDD) : 0
BBSB BSB 0 V = V(BSX) > 0.5 ? 0 : V(VDD)
* bit k of the code
BT0 T0 0 V = V(VDD) * (floor(V(CODE) / 1) - 2 * floor(V(CODE) / 2))
BT1 T1 0 V = V(VDD) * (floor(V(CODE) / 2) - 2 * floor(V(CODE) / 4))
BT2 T2 0 V = V(VDD) * (floor(V(CODE) / 4) - 2 * floor(V(CODE) / 8))
BT3 T3 0 V = V(VDD) * (floor(V(CODE) / 8) - 2 * floor(V(CODE) / 16))
BT4 T4 0 V = V(VDD) * (floor(V(CODE) / 16) - 2 * floor(V(CODE) / 32))
BT5 T5 0 V = V(VDD) * (floor(V(CODE) / 32) - 2 * floor(V(CODE) / 64))
BT6 T6 0 V = V(VDD) * (floor(V(CODE) / 64) - 2 * floor(V(CODE) / 128))
BT7 T7 0 V = V(VDD) * (floor(V(CODE) / 128) - 2 * floor(V(CODE) / 256))
BT8 T8 0 V = V(VDD) * (floor(V(CODE) / 256) - 2 * floor(V(CODE) / 512))
BT9 T9 0 V = V(VDD) * (floor(V(CODE) / 512) - 2 * floor(V(CODE) / 1024))
BT10 T10 0 V = V(VDD) * (floor(V(CODE) / 1024) - 2 * floor(V(CODE) / 2048))
BT11 T11 0 V = V(VDD) * (floor(V(CODE) / 2048) - 2 * floor(V(CODE) / 4096))
XB VDD_BR 0 BS BSB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 VGP VGN db_bridge
* bridge_core.sp's options: gmin stepping from the start (its comment gives the reason)
.option itl1=1000 noopiter
