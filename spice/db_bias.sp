* db_bias: beta-multiplier (constant-gm) bias with start-up and power-down, giving the unit mirror gates.
* Ports: VDD VSS (supply, 1.62 to 1.98 V), PD_N (in, logic, 1 = on), VBN (out, gate of a unit nfet_01v8
*        W=2 L=2 sinking I_U = 1 uA at tt 27 C), VBP (out, gate of a unit pfet_01v8 W=4 L=2 sourcing I_U).
*        PD_N = 0 pulls VBN to VSS and VBP to VDD. Load: ~15 to 20 unit gates per output.
* Budget (the architecture, Blocks and ports): <= 3 uA; within 2 % <= 5 us after PD_N rises; start-up
*        branch off in steady state; <= 50 nA in power-down.
.subckt db_bias VDD VSS PD_N VBN VBP
* ---- core. Branch 1 (M3, M1) carries I_U: M1 is a unit, so VBN is an exact unit gate. Branch 2 (M4, M2, R)
* carries I_U/2 through two PMOS units in series: a series pair conducts half a unit's current at the same
* gate voltage, so VBP is a unit's gate at I_U, and the core draws 1.5 I_U, not 2 I_U (I_U rises ~50 % at
* ff_hot in the bias bench, against the 3 uA budget).
* M1 unit diode: 0.5 uA/um, gm/ID ~17 at VGS ~0.63 V, L=2 (tables/gmid.csv nfet_01v8)
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M2 = 2 units at I_U/2, 0.125 uA/um, gm/ID ~21 at VGS ~0.56 V (tables/gmid.csv nfet_01v8 L=2): density
* ratio K = 4 to M1; the VGS difference of ~70 mV across R at I_U/2 sets I_U
XM2A VBP VBN nr VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2B VBP VBN nr VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R ~120 kohm of res_high_po in 8 segments (8 heads ~2.4 kohm and 362 squares of ~325 ohm)
XR1 nr nr1 VSS sky130_fd_pr__res_high_po W=1 L=45.3
XR2 nr1 nr2 VSS sky130_fd_pr__res_high_po W=1 L=45.3
XR3 nr2 nr3 VSS sky130_fd_pr__res_high_po W=1 L=45.3
XR4 nr3 nr4 VSS sky130_fd_pr__res_high_po W=1 L=45.3
XR5 nr4 nr5 VSS sky130_fd_pr__res_high_po W=1 L=45.3
XR6 nr5 nr6 VSS sky130_fd_pr__res_high_po W=1 L=45.3
XR7 nr6 nr7 VSS sky130_fd_pr__res_high_po W=1 L=45.3
XR8 nr7 VSS VSS sky130_fd_pr__res_high_po W=1 L=45.3
* M3 unit mirror: 0.25 uA/um, gm/ID ~13 at VSG ~1.12 V, L=2 (tables/gmid.csv pfet_01v8); M4A/M4B two units
* in series as the diode at I_U/2 (same table point per unit equivalent)
XM3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4A p4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4B VBP VBP p4 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- start-up. Detector MPX (hvt, gate VBN, source VBP) against MNX (a unit, gate VBN). In the zero state
* VBN is near VSS and VBP near VDD, so MPX conducts (VSG ~VDD); its current is drawn through M4A/M4B, which
* itself starts the loop, and it lifts SX, which turns MI on. Running, VSG of MPX is VBP - VBN = -0.3 to
* +0.4 V over the corners, against |VTH| ~1 V with body effect: off (pfet_01v8_hvt L=4: ~1e-15 A/um at
* VSG 0.45, tables/gmid.csv), and MNX holds SX at VSS.
XMPX sx VBN VBP VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNX sx VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MI injector, a switch (gm/ID ~3 at VGS 1.2, nfet_01v8 L=1, tables/gmid.csv), in series with MIS, open in
* power-down (same device, gm/ID ~1.2 at VGS 1.8)
XMI VBP sx si VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIS si PD_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SX preset to VDD in power-down, so that the loop starts at once when PD_N rises (switch, pfet_01v8 L=1
* gm/ID ~2.2 at VSG 1.8, tables/gmid.csv)
XMSP sx PD_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- power-down: PDB = not PD_N; VBN to VSS, VBP to VDD. Switches at L=1 for low leakage: nfet_01v8 L=1
* 1.5e-11 A/um at VGS 0.2 and gm/ID ~1.2 on at 1.8; pfet_01v8 L=1 1.5e-16 A/um at VSG 0.2 and gm/ID ~2.2 on
* at 1.8 (tables/gmid.csv)
XMIP pdb PD_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN pdb PD_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPN VBN pdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPP VBP PD_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends db_bias
