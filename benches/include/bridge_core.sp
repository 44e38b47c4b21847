* The bridge's sources and the bridge itself, without its supply: VGP and VGN held at VDD_BR/2 by
* ideal sources (their currents are the bridge's), BS = 0, trim code 31/31 on the sources vt0 ..
* vt11 (T5..T0 = 011111, T11..T6 = 011111). The including file makes VDD (the corner's supply, the
* logic levels' source) and VDD_BR: bridge_fixture.sp through the header db_pdsw, the drawn
* bridge's own row (benches/layout_dc.sp) from VDD directly.
* the nodes at half the header's output: VXP and VXN are 0 V sources whose currents are read
EHP HP 0 VDD_BR 0 0.5
VXP VGP HP 0
VXN VGN HP 0
VBS BS 0 0
VBSB BSB 0 {vdd}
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
* each trim code changes the switches' states. On the former bridge (the mirror selection's narrow
* trees) direct Newton failed within 1,000 iterations at most operating points (every one under
* mismatch, 18 of 31 in bridge_dc at tt) and ngspice went on to gmin stepping: noopiter goes there at
* once, with the same printed figures, to the last digit in bridge_dc (tt) and bridge_mm (samples 2
* and 6), to 2e-4 of a figure in bridge_codes (tt), 2 to 2.4 times faster (2026-12-21, second
* session; doc/failures.md, Simulating the extracted bridge). Kept for the binary rheostats' bridge,
* where it was not measured again. itl1 still bounds each step.
.option itl1=1000 noopiter
