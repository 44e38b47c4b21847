* db_pdsw: power-down header that feeds the bridge rail VDD_BR from VDD.
* Ports: VDD VSS (supply, 1.62 to 1.98 V), PD_N (in, VDD logic, 1 = on), VDD_BR (out, bridge
*        rail: VDD less the header drop while on, discharged by the bridge while off).
* Budget (the architecture, Blocks and ports): R_on <= 2 kohm at ss_cold (drop <= 40 mV at
*        the bridge's ~16 uA, counted in the integrator's input headroom); <= 150 nA in
*        power-down at ff_hot. The design review R8: hvt, L >= 1 um, buffers resting with the
*        NMOS off. The header's drop cancels in the bridge ratio (the architecture, Principle).
.subckt db_pdsw VDD VSS PD_N VDD_BR
* gate driver: one inverter, so that in power-down (PD_N = 0) its NMOS is off and its PMOS
* holds the header's gate at VDD (R8: buffers rest with the NMOS off). Long L keeps the off
* NMOS's leakage to a few pA; the ~0.3 pF header gate is charged in < 0.2 us at ss_cold,
* far inside the wake budget. nfet_01v8 / pfet_01v8 L 1 strong inversion (tables/gmid.csv
* gm/ID ~1.6 at VGS 1.6).
XMN HG PD_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP HG PD_N VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* header: pfet_01v8_hvt L 1 (R8), deep triode with VGS = -VDD. tables/gmid.csv gives
* ID/W ~9 uA/um in saturation at |VGS| 1.6 (gm/ID ~3.6), so R_on x W ~ Vov/(2 ID/W) ~ 45
* kohm um at tt; W = 40 gives ~1.1 kohm at tt and leaves ~2x for ss_cold (<= 2 kohm).
* Its off-state leakage at ff_hot is the block's power-down current.
XMH VDD_BR HG VDD VDD sky130_fd_pr__pfet_01v8_hvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends db_pdsw
