* db_bridge: the Wheatstone bridge with its RDAC and trim ladder, all on VDD_BR.
* Ports: VDD_BR (in, supply from db_pdsw, VDD less <= 40 mV), VSS,
*   BS, BSB (in, VDD logic: the comparator's decision and its complement; BS = 1 pulls
*   current out of VGP and into VGN), T0..T11 (in, VDD logic: trim code, T11..T6 coarse,
*   T5..T0 fine), VGP, VGN (out/in: the bridge nodes, held at ~VDD_BR/2 by the integrator).
* Budget (the architecture, Blocks and ports): bridge <= 15 uA, RDAC and trim <= 3 uA at tt;
*   Rd ~19 to 20 R_arm drawn as >= 10 series segments (design review R12); trim ladders of
*   equal res_high_po units (W L >= 35 um^2) with switch trees in series with Rt only (R3, R4).
*
* Principle (the architecture, Principle): charge balance at VGP/VGN gives
*   mu = 1/2 + (Rd/2) (1/Rp - 1/Rn + (Vt/VDD_BR - 1/2)/Rt)
* Rp is res_generic_po (tc1 ~8.9e-4). Rn is 120 short res_high_po segments (W 1, L 2) whose
* TC-free heads are ~29 % of it (design review R1), so its TC is ~3.9e-4 and the local
* Delta-alpha stays within 1.25x over -40 to 125 C. Rd and Rt are half res_generic_po, half
* res_high_po segments of the same head share (W 0.35 L 1.51: ~2.45 kohm, the same
* -40..125 C conductance ratio as W 1 L 2 to 1e-4), so they track the arms with 2.4x fewer
* instances. Every res_generic_po is W = 1 um so its width
* bias moves every piece alike at the resistor corners.

* ---- building blocks ------------------------------------------------------------------
.subckt db_bridge_hp8 A B VSS
* eight Rn segments in series: W 1 L 2 gives head ~300 ohm + body ~730 ohm (~1.03 kohm,
* head share ~0.29 at 25 C, the architecture's h ~ 0.3)
XR1 A n1 VSS sky130_fd_pr__res_high_po W=1 L=2
XR2 n1 n2 VSS sky130_fd_pr__res_high_po W=1 L=2
XR3 n2 n3 VSS sky130_fd_pr__res_high_po W=1 L=2
XR4 n3 n4 VSS sky130_fd_pr__res_high_po W=1 L=2
XR5 n4 n5 VSS sky130_fd_pr__res_high_po W=1 L=2
XR6 n5 n6 VSS sky130_fd_pr__res_high_po W=1 L=2
XR7 n6 n7 VSS sky130_fd_pr__res_high_po W=1 L=2
XR8 n7 B VSS sky130_fd_pr__res_high_po W=1 L=2
.ends db_bridge_hp8

.subckt db_bridge_hp64 A B VSS
* 64 segments (~66 kohm)
X1 A n1 VSS db_bridge_hp8
X2 n1 n2 VSS db_bridge_hp8
X3 n2 n3 VSS db_bridge_hp8
X4 n3 n4 VSS db_bridge_hp8
X5 n4 n5 VSS db_bridge_hp8
X6 n5 n6 VSS db_bridge_hp8
X7 n6 n7 VSS db_bridge_hp8
X8 n7 B VSS db_bridge_hp8
.ends db_bridge_hp64

.subckt db_bridge_sp8 A B VSS
* eight narrow segments for Rd and Rt: W 0.35 L 1.51 gives ~2.45 kohm with the head share of
* the Rn segments (their conductance falls by the same 6.1 % from -40 to 125 C)
XR1 A n1 VSS sky130_fd_pr__res_high_po W=0.35 L=1.51
XR2 n1 n2 VSS sky130_fd_pr__res_high_po W=0.35 L=1.51
XR3 n2 n3 VSS sky130_fd_pr__res_high_po W=0.35 L=1.51
XR4 n3 n4 VSS sky130_fd_pr__res_high_po W=0.35 L=1.51
XR5 n4 n5 VSS sky130_fd_pr__res_high_po W=0.35 L=1.51
XR6 n5 n6 VSS sky130_fd_pr__res_high_po W=0.35 L=1.51
XR7 n6 n7 VSS sky130_fd_pr__res_high_po W=0.35 L=1.51
XR8 n7 B VSS sky130_fd_pr__res_high_po W=0.35 L=1.51
.ends db_bridge_sp8

.subckt db_bridge_sp64 A B VSS
* 64 narrow segments (~157 kohm)
X1 A n1 VSS db_bridge_sp8
X2 n1 n2 VSS db_bridge_sp8
X3 n2 n3 VSS db_bridge_sp8
X4 n3 n4 VSS db_bridge_sp8
X5 n4 n5 VSS db_bridge_sp8
X6 n5 n6 VSS db_bridge_sp8
X7 n6 n7 VSS db_bridge_sp8
X8 n7 B VSS db_bridge_sp8
.ends db_bridge_sp64

.subckt db_bridge_rn A B VSS
* one Rn arm: 120 segments (15 x 8), ~123 kohm at 25 C
X1 A n1 VSS db_bridge_hp64
X2 n1 n2 VSS db_bridge_hp8
X3 n2 n3 VSS db_bridge_hp8
X4 n3 n4 VSS db_bridge_hp8
X5 n4 n5 VSS db_bridge_hp8
X6 n5 n6 VSS db_bridge_hp8
X7 n6 n7 VSS db_bridge_hp8
X8 n7 B VSS db_bridge_hp8
.ends db_bridge_rn

.subckt db_bridge_rdseg A B VSS
* one of the ten series pieces of Rd (design review R12): 48 narrow segments (~118 kohm) and
* res_generic_po of 2400 squares (~122 kohm), half and half as the arms (~240 kohm a piece)
X1 A n1 VSS db_bridge_sp8
X2 n1 n2 VSS db_bridge_sp8
X3 n2 n3 VSS db_bridge_sp8
X4 n3 n4 VSS db_bridge_sp8
X5 n4 n5 VSS db_bridge_sp8
X6 n5 n6 VSS db_bridge_sp8
XG n6 B sky130_fd_pr__res_generic_po W=1 L=2400
.ends db_bridge_rdseg

.subckt db_bridge_str8 N0 N1 N2 N3 N4 N5 N6 N7 N8 VSS w=1 l=1
* eight equal res_high_po units of a tapped ratio string (design review R4: tapped strings
* of equal units are monotonic; W L >= 35 um^2 each for matching)
XU1 N1 N0 VSS sky130_fd_pr__res_high_po W={w} L={l}
XU2 N2 N1 VSS sky130_fd_pr__res_high_po W={w} L={l}
XU3 N3 N2 VSS sky130_fd_pr__res_high_po W={w} L={l}
XU4 N4 N3 VSS sky130_fd_pr__res_high_po W={w} L={l}
XU5 N5 N4 VSS sky130_fd_pr__res_high_po W={w} L={l}
XU6 N6 N5 VSS sky130_fd_pr__res_high_po W={w} L={l}
XU7 N7 N6 VSS sky130_fd_pr__res_high_po W={w} L={l}
XU8 N8 N7 VSS sky130_fd_pr__res_high_po W={w} L={l}
.ends db_bridge_str8

.subckt db_bridge_mux2 A0 A1 S SB Y VP VN wn=4 wp=8
* 2:1 transmission-gate switch of a trim tree (S = 1 passes A1). Taps sit anywhere from VSS
* to VDD_BR, so both devices are needed. Near mid-rail the NMOS carries the tap (nfet_01v8
* L 1 at VGS 0.9: gm/ID ~6, tables/gmid.csv) while the PMOS is still in weak inversion
* (pfet_01v8 L 1 at |VGS| 0.9: gm/ID ~18); at ss_cold, with body effect, the NMOS has only
* ~0.2 V of overdrive there, so the tree's R_on at mid codes is the corner closure's to check.
* L = 1, not 0.15: the 63 off switches of a tree leak into strings of ~600 to 900 kohm
* Thevenin resistance, and at L 0.15 that moved the taps by up to 15 mV at 125 C (see the
* design failures). Coarse tree W 4/8: six levels stay < 1 % of Rt_c (~1.1 Mohm) at tt.
* Fine tree W 1/2: its injection is 1/40 of the coarse range, so its larger R_on matters
* little, and its smaller junctions leak less. The trees carry DC only.
XN0 A0 SB Y VN sky130_fd_pr__nfet_01v8 W={wn} L=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP0 A0 S Y VP sky130_fd_pr__pfet_01v8 W={wp} L=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN1 A1 S Y VN sky130_fd_pr__nfet_01v8 W={wn} L=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP1 A1 SB Y VP sky130_fd_pr__pfet_01v8 W={wp} L=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends db_bridge_mux2

.subckt db_bridge_mux4 A0 A1 A2 A3 S0 S0B S1 S1B Y VP VN wn=4 wp=8
* 4:1 tree: two 2:1 halves, then bit 1 picks one
XL A0 A1 S0 S0B YL VP VN db_bridge_mux2 wn={wn} wp={wp}
XH A2 A3 S0 S0B YH VP VN db_bridge_mux2 wn={wn} wp={wp}
XT YL YH S1 S1B Y VP VN db_bridge_mux2 wn={wn} wp={wp}
.ends db_bridge_mux4

.subckt db_bridge_mux8 A0 A1 A2 A3 A4 A5 A6 A7 S0 S0B S1 S1B S2 S2B Y VP VN wn=4 wp=8
* 8:1 tree: two 4:1 halves, then bit 2 picks one
XL A0 A1 A2 A3 S0 S0B S1 S1B YL VP VN db_bridge_mux4 wn={wn} wp={wp}
XH A4 A5 A6 A7 S0 S0B S1 S1B YH VP VN db_bridge_mux4 wn={wn} wp={wp}
XT YL YH S2 S2B Y VP VN db_bridge_mux2 wn={wn} wp={wp}
.ends db_bridge_mux8

.subckt db_bridge_mux16 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 S0 S0B S1 S1B S2 S2B
+ S3 S3B Y VP VN wn=4 wp=8
* 16:1 tree: two 8:1 halves, then bit 3 picks one
XL A0 A1 A2 A3 A4 A5 A6 A7 S0 S0B S1 S1B S2 S2B YL VP VN db_bridge_mux8 wn={wn} wp={wp}
XH A8 A9 A10 A11 A12 A13 A14 A15 S0 S0B S1 S1B S2 S2B YH VP VN db_bridge_mux8 wn={wn} wp={wp}
XT YL YH S3 S3B Y VP VN db_bridge_mux2 wn={wn} wp={wp}
.ends db_bridge_mux16

.subckt db_bridge_mux32 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20
+ A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B Y VP VN wn=4 wp=8
* 32:1 tree: two 16:1 halves, then bit 4 picks one
XL A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 S0 S0B S1 S1B S2 S2B S3 S3B YL VP VN
+ db_bridge_mux16 wn={wn} wp={wp}
XH A16 A17 A18 A19 A20 A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 S0 S0B S1 S1B S2 S2B S3 S3B YH VP
+ VN db_bridge_mux16 wn={wn} wp={wp}
XT YL YH S4 S4B Y VP VN db_bridge_mux2 wn={wn} wp={wp}
.ends db_bridge_mux32

.subckt db_bridge_mux64 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20
+ A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 A32 A33 A34 A35 A36 A37 A38 A39 A40 A41 A42 A43 A44
+ A45 A46 A47 A48 A49 A50 A51 A52 A53 A54 A55 A56 A57 A58 A59 A60 A61 A62 A63 S0 S0B S1 S1B S2 S2B
+ S3 S3B S4 S4B S5 S5B Y VP VN wn=4 wp=8
* 64:1 tree: two 32:1 halves, then bit 5 picks one
XL A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20 A21 A22 A23 A24 A25 A26
+ A27 A28 A29 A30 A31 S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B YL VP VN db_bridge_mux32 wn={wn} wp={wp}
XH A32 A33 A34 A35 A36 A37 A38 A39 A40 A41 A42 A43 A44 A45 A46 A47 A48 A49 A50 A51 A52 A53 A54 A55
+ A56 A57 A58 A59 A60 A61 A62 A63 S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B YH VP VN db_bridge_mux32 wn={wn} wp={wp}
XT YL YH S5 S5B Y VP VN db_bridge_mux2 wn={wn} wp={wp}
.ends db_bridge_mux64
.subckt db_bridge_inv A Y VP VN
* logic inverter on VDD_BR (trim-bit complements, RDAC drivers). Its R_on (~5 kohm) is
* 0.2 % of Rd; nfet_01v8 L 0.15 strong inversion (tables/gmid.csv gm/ID ~5 at VGS 1.8).
XN Y A VN VN sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP Y A VP VP sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends db_bridge_inv


* ---- the bridge -------------------------------------------------------------------------
.subckt db_bridge VDD_BR VSS BS BSB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 VGP VGN

* arms: VDD_BR - Rp - VGP - Rn - VSS and VDD_BR - Rn - VGN - Rp - VSS (the architecture,
* Principle). Rp = 2400 squares of res_generic_po (~122 kohm at 25 C) so that the bridge
* balances near 40 C at tt; 2400 um^2 of res_generic_po mismatches ~0.25 % per arm (trimmed).
* Bridge current 2 x VDD_BR/(2 R_arm) ~ 14.7 uA at 1.8 V.
XRPA VDD_BR VGP sky130_fd_pr__res_generic_po W=1 L=2400
XRNA VGP VSS VSS db_bridge_rn
XRNB VDD_BR VGN VSS db_bridge_rn
XRPB VGN VSS sky130_fd_pr__res_generic_po W=1 L=2400

* RDAC: Rd ~2.4 Mohm (19.5 R_arm, design review R1) per node, as ten series pieces (R12),
* driven to VDD_BR or VSS by inverters on VDD_BR from BS and BSB (one stage each, so the
* two nodes switch together). BS = 1: DP low, DN high.
XDP BS DP VDD_BR VSS db_bridge_inv
XDN BSB DN VDD_BR VSS db_bridge_inv
XRDP0 VGP dp1 VSS db_bridge_rdseg
XRDP1 dp1 dp2 VSS db_bridge_rdseg
XRDP2 dp2 dp3 VSS db_bridge_rdseg
XRDP3 dp3 dp4 VSS db_bridge_rdseg
XRDP4 dp4 dp5 VSS db_bridge_rdseg
XRDP5 dp5 dp6 VSS db_bridge_rdseg
XRDP6 dp6 dp7 VSS db_bridge_rdseg
XRDP7 dp7 dp8 VSS db_bridge_rdseg
XRDP8 dp8 dp9 VSS db_bridge_rdseg
XRDP9 dp9 DP VSS db_bridge_rdseg
XRDN0 VGN dn1 VSS db_bridge_rdseg
XRDN1 dn1 dn2 VSS db_bridge_rdseg
XRDN2 dn2 dn3 VSS db_bridge_rdseg
XRDN3 dn3 dn4 VSS db_bridge_rdseg
XRDN4 dn4 dn5 VSS db_bridge_rdseg
XRDN5 dn5 dn6 VSS db_bridge_rdseg
XRDN6 dn6 dn7 VSS db_bridge_rdseg
XRDN7 dn7 dn8 VSS db_bridge_rdseg
XRDN8 dn8 dn9 VSS db_bridge_rdseg
XRDN9 dn9 DN VSS db_bridge_rdseg

* trim-bit complements
XI0 T0 T0B VDD_BR VSS db_bridge_inv
XI1 T1 T1B VDD_BR VSS db_bridge_inv
XI2 T2 T2B VDD_BR VSS db_bridge_inv
XI3 T3 T3B VDD_BR VSS db_bridge_inv
XI4 T4 T4B VDD_BR VSS db_bridge_inv
XI5 T5 T5B VDD_BR VSS db_bridge_inv
XI6 T6 T6B VDD_BR VSS db_bridge_inv
XI7 T7 T7B VDD_BR VSS db_bridge_inv
XI8 T8 T8B VDD_BR VSS db_bridge_inv
XI9 T9 T9B VDD_BR VSS db_bridge_inv
XI10 T10 T10B VDD_BR VSS db_bridge_inv
XI11 T11 T11B VDD_BR VSS db_bridge_inv

* Trim injection, into VGP only: I_tr = (Vt - Vx)/Rt. One tree a ladder halves the switch
* count (each kit MOS instance costs ngspice ~10 ms of expansion); the differential trim
* current is the same, and the common-mode part moves Vx by ~Rarm/(4 Rt) ~1.4 % of
* (Vt - VDD_BR/2), which only scales the trim (ratiometric, tracked). See doc/failures.md.
*
* coarse ladder (T11..T6): 64 units of res_high_po W 0.7 L 80 (56 um^2, ~37.7 kohm; string
* ~2.4 Mohm, 0.75 uA at 1.8 V) from VSS (C0) to VDD_BR (C64). Code k selects tap C(k+1), so
* code 31 sits at VDD_BR/2 and injects nothing. Coarse step (Rd/2)/(64 Rt_c) ~0.017 in mu
* (~3.3 C at 25 C, the architecture, Trim); range ~ -0.53 .. +0.55 in mu.
XSC0 VSS C1 C2 C3 C4 C5 C6 C7 C8 VSS db_bridge_str8 w=0.7 l=80
XSC1 C8 C9 C10 C11 C12 C13 C14 C15 C16 VSS db_bridge_str8 w=0.7 l=80
XSC2 C16 C17 C18 C19 C20 C21 C22 C23 C24 VSS db_bridge_str8 w=0.7 l=80
XSC3 C24 C25 C26 C27 C28 C29 C30 C31 C32 VSS db_bridge_str8 w=0.7 l=80
XSC4 C32 C33 C34 C35 C36 C37 C38 C39 C40 VSS db_bridge_str8 w=0.7 l=80
XSC5 C40 C41 C42 C43 C44 C45 C46 C47 C48 VSS db_bridge_str8 w=0.7 l=80
XSC6 C48 C49 C50 C51 C52 C53 C54 C55 C56 VSS db_bridge_str8 w=0.7 l=80
XSC7 C56 C57 C58 C59 C60 C61 C62 C63 VDD_BR VSS db_bridge_str8 w=0.7 l=80
XTC C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26
+ C27 C28 C29 C30 C31 C32 C33 C34 C35 C36 C37 C38 C39 C40 C41 C42 C43 C44 C45 C46 C47 C48 C49 C50
+ C51 C52 C53 C54 C55 C56 C57 C58 C59 C60 C61 C62 C63 VDD_BR T6 T6B T7 T7B T8 T8B T9 T9B T10 T10B
+ T11 T11B VTC VDD_BR VSS db_bridge_mux64 wn=4 wp=8
* Rt_c ~1.1 Mohm: 224 narrow segments (3 x 64 + 4 x 8, ~550 kohm) and 2 x 5390 squares of
* res_generic_po (~550 kohm), half and half as Rd
XRTC0 VTC rtc1 VSS db_bridge_sp64
XRTC1 rtc1 rtc2 VSS db_bridge_sp64
XRTC2 rtc2 rtc3 VSS db_bridge_sp64
XRTC3 rtc3 rtc4 VSS db_bridge_sp8
XRTC4 rtc4 rtc5 VSS db_bridge_sp8
XRTC5 rtc5 rtc6 VSS db_bridge_sp8
XRTC6 rtc6 rtc7 VSS db_bridge_sp8
XRTC7 rtc7 rtc8 sky130_fd_pr__res_generic_po W=1 L=5390
XRTC8 rtc8 VGP sky130_fd_pr__res_generic_po W=1 L=5390

* fine ladder (T5..T0): a ratiometric divider VDD_BR - Rx - F64 .. F0 - Rx - VSS whose string
* of 64 units of res_high_po W 3 L 12 (36 um^2, ~1.44 kohm; string ~92 kohm) spans the centre
* 1/40 of VDD_BR (1/2 +- 1/80, the architecture, Trim); Rx = 19.5 strings = 1.8 Mohm of
* res_high_po W 1 L 5540 (long bodies like the string units, so the ratio holds over
* temperature). Divider ~3.7 Mohm, 0.49 uA at 1.8 V. Code k selects F(k+1) as the coarse
* ladder. Rt_f = 1.25 Rt_c: fine step ~3.4e-4 in mu (~0.066 C), fine range ~1.3 coarse steps
* (>= 1.25).
XRXT VDD_BR F64 VSS sky130_fd_pr__res_high_po W=1 L=5540
XRXB F0 VSS VSS sky130_fd_pr__res_high_po W=1 L=5540
XSF0 F0 F1 F2 F3 F4 F5 F6 F7 F8 VSS db_bridge_str8 w=3 l=12
XSF1 F8 F9 F10 F11 F12 F13 F14 F15 F16 VSS db_bridge_str8 w=3 l=12
XSF2 F16 F17 F18 F19 F20 F21 F22 F23 F24 VSS db_bridge_str8 w=3 l=12
XSF3 F24 F25 F26 F27 F28 F29 F30 F31 F32 VSS db_bridge_str8 w=3 l=12
XSF4 F32 F33 F34 F35 F36 F37 F38 F39 F40 VSS db_bridge_str8 w=3 l=12
XSF5 F40 F41 F42 F43 F44 F45 F46 F47 F48 VSS db_bridge_str8 w=3 l=12
XSF6 F48 F49 F50 F51 F52 F53 F54 F55 F56 VSS db_bridge_str8 w=3 l=12
XSF7 F56 F57 F58 F59 F60 F61 F62 F63 F64 VSS db_bridge_str8 w=3 l=12
XTF F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26
+ F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50
+ F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63 F64 T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B T5 T5B
+ VTF VDD_BR VSS db_bridge_mux64 wn=1 wp=2
* Rt_f ~1.37 Mohm: 280 narrow segments (4 x 64 + 3 x 8, ~687 kohm) and 2 x 6740 squares of
* res_generic_po (~687 kohm)
XRTF0 VTF rtf1 VSS db_bridge_sp64
XRTF1 rtf1 rtf2 VSS db_bridge_sp64
XRTF2 rtf2 rtf3 VSS db_bridge_sp64
XRTF3 rtf3 rtf4 VSS db_bridge_sp64
XRTF4 rtf4 rtf5 VSS db_bridge_sp8
XRTF5 rtf5 rtf6 VSS db_bridge_sp8
XRTF6 rtf6 rtf7 VSS db_bridge_sp8
XRTF7 rtf7 rtf8 sky130_fd_pr__res_generic_po W=1 L=6740
XRTF8 rtf8 VGP sky130_fd_pr__res_generic_po W=1 L=6740
.ends db_bridge
