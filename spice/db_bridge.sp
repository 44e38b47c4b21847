* db_bridge: the Wheatstone bridge with its steered RDAC and trim ladders, all on VDD_BR.
* Ports: VDD_BR (in, supply from db_pdsw, VDD less <= 40 mV), VSS,
*   BS, BSB (in, VDD logic: the comparator's decision and its complement; BS = 1 pulls
*   current out of VGP and into VGN), T0..T11 (in, VDD logic: trim code, T11..T6 coarse,
*   T5..T0 fine), VGP, VGN (out/in: the bridge nodes, held at ~VDD_BR/2 by the integrator).
* Budget (the architecture, Blocks and ports): bridge <= 15 uA, RDAC and trim <= 3 uA at tt;
*   <= 100 nA in power-down beyond db_pdsw.
*
* Principle (the architecture, Principle): charge balance at VGP/VGN gives
*   mu = 1/2 + (Rd/2) (1/Rp - 1/Rn + G_tr),  G_tr = I_tr / VDD_BR (the trim's conductance term)
* Every resistor is W = 1 um (design review F8: the kit's transistor corner moves poly by width,
* so one width moves every resistor alike). Two materials only: res_generic_po (rsh ~51 ohm/um
* at W 1) and res_high_po W 1 L 2 segments (~1.03 kohm, ~29 % TC-free head, design review R1).
* Rd, Rt and the trim strings' units are all built of one mix, "half and half" by resistance at
* 25 C: n segments of res_high_po W 1 L 2 in series with one res_generic_po W 1 piece of
* L = 20.2 n um. So every resistor that carries trim or DAC current has the same tc1, tc2 and
* corner shift as the arms' mean, and the trim is a ratio of like resistors at every corner and
* temperature (a tap's Thevenin resistance is part of the trim path: see doc/bridge.md).
*
* STRUCTURE (frozen topology; the layout draws this):
*   arms     Rp (x2): 24 res_generic_po units W 1 L {100}, in series        (db_bridge_rp)
*            Rn (x2): 120 res_high_po units W 1 L 2, in series               (db_bridge_rn)
*   piece    P = 120 res_high_po W 1 L 2 + 1 res_generic_po W 1 L {2424}     (db_bridge_piece)
*   Rd       2 x 10 pieces P: RdA from VDD_BR to node DA, RdB from node DB to VSS
*   RDAC     4 transmission gates (8 MOS) at the virtual ground: DA->VGP, DB->VGN when BS = 0;
*            DA->VGN, DB->VGP when BS = 1 (design review F7: Rd's currents never change);
*            their gates on four lines GN1 GN0 GP1 GP0, each from an inverter on VDD_BR with one
*            weak long device (8 MOS), each line with a MOS capacitor (4 MOS): the
*            current moves make-before-break on a slow ramp (design review F5)
*   coarse   string of 64 units CU = 7 res_high_po W 1 L 2 + 1 res_generic_po W 1 L {141.4},
*            VSS (C0) to VDD_BR (C64); code k (T11..T6) selects C(k+1): C1..C32 through a
*            5-level NMOS tree (62 NMOS), C33..C64 through a 5-level PMOS tree (62 PMOS), then
*            the half by T11B through two T-switches: VCL-NMOS-ML-NMOS-VTC with a PMOS from ML
*            to VDD_BR, VCH-PMOS-MH-PMOS-VTC with an NMOS from MH to VSS  (130 MOS)
*            mirror selection: the same trees and T-switches on taps C0..C63 with each bit's lines
*            swapped, so code k passes C(63-k) = VDD_BR - V_C to VTC2                  (130 MOS)
*   PH       half piece: 60 res_high_po W 1 L 2 + 1 res_generic_po W 1 L {1212}   (db_bridge_ph)
*   Rt_c     {20} half pieces PH, from the coarse selection (VTC) to VGP; another {20} from the
*            mirror selection (VTC2) to VGN
*   fine     rheostat string of 63 units FU = 1 res_high_po W 1 L 2 + 1 res_generic_po W 1
*            L {20.2}, F0 = VSS .. F63; code k (T5..T0) selects F(k) through a 6-level NMOS tree
*            (126 NMOS) next to VSS
*   Rt_f     {13} half pieces PH, from the fine selection (VTF) to VGP
*   Rt_fc    {13} half pieces PH, from VDD_BR to VGP (cancels Rt_f's standing current VDD_BR/2/Rt_f)
*   logic    12 inverters on VDD_BR for T0B..T11B (24 MOS)
*   counts   res_high_po: 240 (arms) + 20 x 120 (Rd) + 66 x 60 (Rt) + 448 (coarse) + 63 (fine)
*            = 7111; res_generic_po: 48 (arms) + 20 + 66 + 64 + 63 = 261; MOS: 8 + 12 + 260 + 126 + 24 = 430
* Values in braces above are values (tuned), not topology.

* ---- resistor building blocks ------------------------------------------------------------
.subckt db_bridge_h8 A B VSS
* eight res_high_po W 1 L 2 segments in series (~8.2 kohm at 25 C, tt)
XR1 A n1 VSS sky130_fd_pr__res_high_po W=1 L=2
XR2 n1 n2 VSS sky130_fd_pr__res_high_po W=1 L=2
XR3 n2 n3 VSS sky130_fd_pr__res_high_po W=1 L=2
XR4 n3 n4 VSS sky130_fd_pr__res_high_po W=1 L=2
XR5 n4 n5 VSS sky130_fd_pr__res_high_po W=1 L=2
XR6 n5 n6 VSS sky130_fd_pr__res_high_po W=1 L=2
XR7 n6 n7 VSS sky130_fd_pr__res_high_po W=1 L=2
XR8 n7 B VSS sky130_fd_pr__res_high_po W=1 L=2
.ends db_bridge_h8

.subckt db_bridge_h64 A B VSS
* 64 segments (~66 kohm)
X1 A n1 VSS db_bridge_h8
X2 n1 n2 VSS db_bridge_h8
X3 n2 n3 VSS db_bridge_h8
X4 n3 n4 VSS db_bridge_h8
X5 n4 n5 VSS db_bridge_h8
X6 n5 n6 VSS db_bridge_h8
X7 n6 n7 VSS db_bridge_h8
X8 n7 B VSS db_bridge_h8
.ends db_bridge_h64

.subckt db_bridge_h120 A B VSS
* 120 segments (64 + 7 x 8, ~123 kohm): one Rn arm, and the res_high_po half of a piece
X1 A n1 VSS db_bridge_h64
X2 n1 n2 VSS db_bridge_h8
X3 n2 n3 VSS db_bridge_h8
X4 n3 n4 VSS db_bridge_h8
X5 n4 n5 VSS db_bridge_h8
X6 n5 n6 VSS db_bridge_h8
X7 n6 n7 VSS db_bridge_h8
X8 n7 B VSS db_bridge_h8
.ends db_bridge_h120

.subckt db_bridge_rn A B VSS
* one Rn arm: 120 segments, ~123 kohm at 25 C (head share ~0.29, design review R1)
X1 A B VSS db_bridge_h120
.ends db_bridge_rn

.subckt db_bridge_rp A B lu=100
* one Rp arm: 24 equal res_generic_po units W 1 (~122 kohm at 25 C), so that the layout
* interleaves Rp and Rn units common-centroid (A B B A). lu sets the arms' balance (design
* review F2: the mid code sits at the centre of the corner spread at 25 C).
XU1 A n1 sky130_fd_pr__res_generic_po W=1 L={lu}
XU2 n1 n2 sky130_fd_pr__res_generic_po W=1 L={lu}
XU3 n2 n3 sky130_fd_pr__res_generic_po W=1 L={lu}
XU4 n3 n4 sky130_fd_pr__res_generic_po W=1 L={lu}
XU5 n4 n5 sky130_fd_pr__res_generic_po W=1 L={lu}
XU6 n5 n6 sky130_fd_pr__res_generic_po W=1 L={lu}
XU7 n6 n7 sky130_fd_pr__res_generic_po W=1 L={lu}
XU8 n7 n8 sky130_fd_pr__res_generic_po W=1 L={lu}
XU9 n8 n9 sky130_fd_pr__res_generic_po W=1 L={lu}
XU10 n9 n10 sky130_fd_pr__res_generic_po W=1 L={lu}
XU11 n10 n11 sky130_fd_pr__res_generic_po W=1 L={lu}
XU12 n11 n12 sky130_fd_pr__res_generic_po W=1 L={lu}
XU13 n12 n13 sky130_fd_pr__res_generic_po W=1 L={lu}
XU14 n13 n14 sky130_fd_pr__res_generic_po W=1 L={lu}
XU15 n14 n15 sky130_fd_pr__res_generic_po W=1 L={lu}
XU16 n15 n16 sky130_fd_pr__res_generic_po W=1 L={lu}
XU17 n16 n17 sky130_fd_pr__res_generic_po W=1 L={lu}
XU18 n17 n18 sky130_fd_pr__res_generic_po W=1 L={lu}
XU19 n18 n19 sky130_fd_pr__res_generic_po W=1 L={lu}
XU20 n19 n20 sky130_fd_pr__res_generic_po W=1 L={lu}
XU21 n20 n21 sky130_fd_pr__res_generic_po W=1 L={lu}
XU22 n21 n22 sky130_fd_pr__res_generic_po W=1 L={lu}
XU23 n22 n23 sky130_fd_pr__res_generic_po W=1 L={lu}
XU24 n23 B sky130_fd_pr__res_generic_po W=1 L={lu}
.ends db_bridge_rp

.subckt db_bridge_piece A B VSS
* one piece P of Rd and Rt: 120 segments (~123 kohm) and res_generic_po L 2424 (~123 kohm at
* 25 C): half and half, so P moves as the arms' mean over temperature and corners (F8).
* 2424 um^2 of res_generic_po mismatches ~0.25 % (12 %/sqrt(W L)).
X1 A n1 VSS db_bridge_h120
XG n1 B sky130_fd_pr__res_generic_po W=1 L=2424
.ends db_bridge_piece

.subckt db_bridge_cu A B VSS
* one unit of the coarse string: 7 segments and res_generic_po L 141.4, the mix of P (~14.4
* kohm; string ~0.92 Mohm, ~2 uA at 1.8 V), so that the string's tap resistance, which is part of
* the coarse trim path, tracks Rt_c and Rd. The string's resistance is a trade: its tap
* resistance (at most a quarter of it, at the mid code) makes the coarse steps at the ends up to
* ~1.4x those at the middle, and the fine range must cover the largest step 1.25 times in 63
* fine steps of at most 0.1 C. Mismatch ~0.55 % a unit: a tapped string's step error is one
* unit's, far inside the fine range's 25 % overlap (R4).
XR1 A n1 VSS sky130_fd_pr__res_high_po W=1 L=2
XR2 n1 n2 VSS sky130_fd_pr__res_high_po W=1 L=2
XR3 n2 n3 VSS sky130_fd_pr__res_high_po W=1 L=2
XR4 n3 n4 VSS sky130_fd_pr__res_high_po W=1 L=2
XR5 n4 n5 VSS sky130_fd_pr__res_high_po W=1 L=2
XR6 n5 n6 VSS sky130_fd_pr__res_high_po W=1 L=2
XR7 n6 n7 VSS sky130_fd_pr__res_high_po W=1 L=2
XG n7 B sky130_fd_pr__res_generic_po W=1 L=141.4
.ends db_bridge_cu

.subckt db_bridge_fu A B VSS
* one unit of the fine rheostat: one segment and res_generic_po L 20.2 (~2.06 kohm), the mix of P
XR1 A n1 VSS sky130_fd_pr__res_high_po W=1 L=2
XG n1 B sky130_fd_pr__res_generic_po W=1 L=20.2
.ends db_bridge_fu

.subckt db_bridge_str8 N0 N1 N2 N3 N4 N5 N6 N7 N8 VSS
* eight coarse string units, tapped
XU1 N0 N1 VSS db_bridge_cu
XU2 N1 N2 VSS db_bridge_cu
XU3 N2 N3 VSS db_bridge_cu
XU4 N3 N4 VSS db_bridge_cu
XU5 N4 N5 VSS db_bridge_cu
XU6 N5 N6 VSS db_bridge_cu
XU7 N6 N7 VSS db_bridge_cu
XU8 N7 N8 VSS db_bridge_cu
.ends db_bridge_str8

.subckt db_bridge_fstr8 N0 N1 N2 N3 N4 N5 N6 N7 N8 VSS
* eight fine rheostat units, tapped
XU1 N0 N1 VSS db_bridge_fu
XU2 N1 N2 VSS db_bridge_fu
XU3 N2 N3 VSS db_bridge_fu
XU4 N3 N4 VSS db_bridge_fu
XU5 N4 N5 VSS db_bridge_fu
XU6 N5 N6 VSS db_bridge_fu
XU7 N6 N7 VSS db_bridge_fu
XU8 N7 N8 VSS db_bridge_fu
.ends db_bridge_fstr8

.subckt db_bridge_ph A B VSS
* a half piece PH of Rt: 60 segments (~61.7 kohm) and res_generic_po L 1212 (~61.8 kohm), the
* mix of P at half its size (Rt's values fall between whole pieces)
X1 A n1 VSS db_bridge_h8
X2 n1 n2 VSS db_bridge_h8
X3 n2 n3 VSS db_bridge_h8
X4 n3 n4 VSS db_bridge_h8
X5 n4 n5 VSS db_bridge_h8
X6 n5 n6 VSS db_bridge_h8
X7 n6 n7 VSS db_bridge_h8
XR1 n7 n8 VSS sky130_fd_pr__res_high_po W=1 L=2
XR2 n8 n9 VSS sky130_fd_pr__res_high_po W=1 L=2
XR3 n9 n10 VSS sky130_fd_pr__res_high_po W=1 L=2
XR4 n10 n11 VSS sky130_fd_pr__res_high_po W=1 L=2
XG n11 B sky130_fd_pr__res_generic_po W=1 L=1212
.ends db_bridge_ph

.subckt db_bridge_rtc A B VSS
* Rt_c: 20 half pieces in series (~2.47 Mohm), one for each of the two coarse selections (into VGP
* and into VGN): the differential injection 2 (V_C - VDD_BR/2)/(Rt_c + R_tap) gives a coarse range of
* ~+-0.49 in mu (Rd/(2 Rt_c) less the string's tap resistance at the middle codes)
X1 A n1 VSS db_bridge_ph
X2 n1 n2 VSS db_bridge_ph
X3 n2 n3 VSS db_bridge_ph
X4 n3 n4 VSS db_bridge_ph
X5 n4 n5 VSS db_bridge_ph
X6 n5 n6 VSS db_bridge_ph
X7 n6 n7 VSS db_bridge_ph
X8 n7 n8 VSS db_bridge_ph
X9 n8 n9 VSS db_bridge_ph
X10 n9 n10 VSS db_bridge_ph
X11 n10 n11 VSS db_bridge_ph
X12 n11 n12 VSS db_bridge_ph
X13 n12 n13 VSS db_bridge_ph
X14 n13 n14 VSS db_bridge_ph
X15 n14 n15 VSS db_bridge_ph
X16 n15 n16 VSS db_bridge_ph
X17 n16 n17 VSS db_bridge_ph
X18 n17 n18 VSS db_bridge_ph
X19 n18 n19 VSS db_bridge_ph
X20 n19 B VSS db_bridge_ph
.ends db_bridge_rtc

.subckt db_bridge_rtf A B VSS
* Rt_f and Rt_fc: 13 half pieces in series (~1.61 Mohm): fine range VDD_BR/2 x 63 u /
* (Rt_f (Rt_f + 63 u)) ~1.35 of the largest coarse step, standing current ~0.56 uA
X1 A n1 VSS db_bridge_ph
X2 n1 n2 VSS db_bridge_ph
X3 n2 n3 VSS db_bridge_ph
X4 n3 n4 VSS db_bridge_ph
X5 n4 n5 VSS db_bridge_ph
X6 n5 n6 VSS db_bridge_ph
X7 n6 n7 VSS db_bridge_ph
X8 n7 n8 VSS db_bridge_ph
X9 n8 n9 VSS db_bridge_ph
X10 n9 n10 VSS db_bridge_ph
X11 n10 n11 VSS db_bridge_ph
X12 n11 n12 VSS db_bridge_ph
X13 n12 B VSS db_bridge_ph
.ends db_bridge_rtf

* ---- switches ------------------------------------------------------------------------------
.subckt db_bridge_nmux2 A0 A1 S SB Y VN wnm=4 lnm=0.15
* 2:1 NMOS selection (S = 1 passes A1), for taps near VSS where the NMOS has full overdrive
XN0 A0 SB Y VN sky130_fd_pr__nfet_01v8 W={wnm} L={lnm} ad={0.29*wnm} as={0.29*wnm} pd={2*wnm+0.58} ps={2*wnm+0.58}
XN1 A1 S Y VN sky130_fd_pr__nfet_01v8 W={wnm} L={lnm} ad={0.29*wnm} as={0.29*wnm} pd={2*wnm+0.58} ps={2*wnm+0.58}
.ends db_bridge_nmux2

.subckt db_bridge_pmux2 A0 A1 S SB Y VP wpm=8 lpm=0.15
* 2:1 PMOS selection (S = 1 passes A1), for taps near VDD_BR where the PMOS has full overdrive
XP0 A0 S Y VP sky130_fd_pr__pfet_01v8 W={wpm} L={lpm} ad={0.29*wpm} as={0.29*wpm} pd={2*wpm+0.58} ps={2*wpm+0.58}
XP1 A1 SB Y VP sky130_fd_pr__pfet_01v8 W={wpm} L={lpm} ad={0.29*wpm} as={0.29*wpm} pd={2*wpm+0.58} ps={2*wpm+0.58}
.ends db_bridge_pmux2

.subckt db_bridge_nmux4 A0 A1 A2 A3 S0 S0B S1 S1B Y VN wnm=4 lnm=0.15
XL A0 A1 S0 S0B YL VN db_bridge_nmux2 wnm={wnm} lnm={lnm}
XH A2 A3 S0 S0B YH VN db_bridge_nmux2 wnm={wnm} lnm={lnm}
XT YL YH S1 S1B Y VN db_bridge_nmux2 wnm={wnm} lnm={lnm}
.ends db_bridge_nmux4

.subckt db_bridge_nmux8 A0 A1 A2 A3 A4 A5 A6 A7 S0 S0B S1 S1B S2 S2B Y VN wnm=4 lnm=0.15
XL A0 A1 A2 A3 S0 S0B S1 S1B YL VN db_bridge_nmux4 wnm={wnm} lnm={lnm}
XH A4 A5 A6 A7 S0 S0B S1 S1B YH VN db_bridge_nmux4 wnm={wnm} lnm={lnm}
XT YL YH S2 S2B Y VN db_bridge_nmux2 wnm={wnm} lnm={lnm}
.ends db_bridge_nmux8

.subckt db_bridge_nmux16 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 S0 S0B S1 S1B
+ S2 S2B S3 S3B Y VN wnm=4 lnm=0.15
XL A0 A1 A2 A3 A4 A5 A6 A7 S0 S0B S1 S1B S2 S2B YL VN db_bridge_nmux8 wnm={wnm} lnm={lnm}
XH A8 A9 A10 A11 A12 A13 A14 A15 S0 S0B S1 S1B S2 S2B YH VN db_bridge_nmux8 wnm={wnm} lnm={lnm}
XT YL YH S3 S3B Y VN db_bridge_nmux2 wnm={wnm} lnm={lnm}
.ends db_bridge_nmux16

.subckt db_bridge_nmux32 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19
+ A20 A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B Y VN wnm=4
+ lnm=0.15
XL A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 S0 S0B S1 S1B S2 S2B S3 S3B YL VN
+ db_bridge_nmux16 wnm={wnm} lnm={lnm}
XH A16 A17 A18 A19 A20 A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 S0 S0B S1 S1B S2 S2B S3 S3B YH
+ VN db_bridge_nmux16 wnm={wnm} lnm={lnm}
XT YL YH S4 S4B Y VN db_bridge_nmux2 wnm={wnm} lnm={lnm}
.ends db_bridge_nmux32

.subckt db_bridge_nmux64 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19
+ A20 A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 A32 A33 A34 A35 A36 A37 A38 A39 A40 A41 A42 A43
+ A44 A45 A46 A47 A48 A49 A50 A51 A52 A53 A54 A55 A56 A57 A58 A59 A60 A61 A62 A63 S0 S0B S1 S1B
+ S2 S2B S3 S3B S4 S4B S5 S5B Y VN wnm=4 lnm=0.15
XL A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20 A21 A22 A23 A24 A25
+ A26 A27 A28 A29 A30 A31 S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B YL VN db_bridge_nmux32 wnm={wnm} lnm={lnm}
XH A32 A33 A34 A35 A36 A37 A38 A39 A40 A41 A42 A43 A44 A45 A46 A47 A48 A49 A50 A51 A52 A53 A54 A55
+ A56 A57 A58 A59 A60 A61 A62 A63 S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B YH VN db_bridge_nmux32 wnm={wnm}
+ lnm={lnm}
XT YL YH S5 S5B Y VN db_bridge_nmux2 wnm={wnm} lnm={lnm}
.ends db_bridge_nmux64

.subckt db_bridge_pmux4 A0 A1 A2 A3 S0 S0B S1 S1B Y VP wpm=8 lpm=0.15
XL A0 A1 S0 S0B YL VP db_bridge_pmux2 wpm={wpm} lpm={lpm}
XH A2 A3 S0 S0B YH VP db_bridge_pmux2 wpm={wpm} lpm={lpm}
XT YL YH S1 S1B Y VP db_bridge_pmux2 wpm={wpm} lpm={lpm}
.ends db_bridge_pmux4

.subckt db_bridge_pmux8 A0 A1 A2 A3 A4 A5 A6 A7 S0 S0B S1 S1B S2 S2B Y VP wpm=8 lpm=0.15
XL A0 A1 A2 A3 S0 S0B S1 S1B YL VP db_bridge_pmux4 wpm={wpm} lpm={lpm}
XH A4 A5 A6 A7 S0 S0B S1 S1B YH VP db_bridge_pmux4 wpm={wpm} lpm={lpm}
XT YL YH S2 S2B Y VP db_bridge_pmux2 wpm={wpm} lpm={lpm}
.ends db_bridge_pmux8

.subckt db_bridge_pmux16 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 S0 S0B S1 S1B
+ S2 S2B S3 S3B Y VP wpm=8 lpm=0.15
XL A0 A1 A2 A3 A4 A5 A6 A7 S0 S0B S1 S1B S2 S2B YL VP db_bridge_pmux8 wpm={wpm} lpm={lpm}
XH A8 A9 A10 A11 A12 A13 A14 A15 S0 S0B S1 S1B S2 S2B YH VP db_bridge_pmux8 wpm={wpm} lpm={lpm}
XT YL YH S3 S3B Y VP db_bridge_pmux2 wpm={wpm} lpm={lpm}
.ends db_bridge_pmux16

.subckt db_bridge_pmux32 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19
+ A20 A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B Y VP wpm=8
+ lpm=0.15
XL A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 S0 S0B S1 S1B S2 S2B S3 S3B YL VP
+ db_bridge_pmux16 wpm={wpm} lpm={lpm}
XH A16 A17 A18 A19 A20 A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 S0 S0B S1 S1B S2 S2B S3 S3B YH
+ VP db_bridge_pmux16 wpm={wpm} lpm={lpm}
XT YL YH S4 S4B Y VP db_bridge_pmux2 wpm={wpm} lpm={lpm}
.ends db_bridge_pmux32

.subckt db_bridge_inv A Y VP VN
* logic inverter on VDD_BR (trim-bit complements); nfet_01v8 L 0.15 in strong inversion
XN Y A VN VN sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP Y A VP VP sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends db_bridge_inv

.subckt db_bridge_gdrv A Y VP VN nw=0.42 nl=0.15 pw=0.42 pl=0.15
* inverter driving one gate line of the RDAC switches: one device strong, the other weak (long L), so
* that the line moves fast one way and ramps slowly the other (see the RDAC's gate drive in db_bridge)
XN Y A VN VN sky130_fd_pr__nfet_01v8 W={nw} L={nl} ad={0.29*nw} as={0.29*nw} pd={2*nw+0.58} ps={2*nw+0.58}
XP Y A VP VP sky130_fd_pr__pfet_01v8 W={pw} L={pl} ad={0.29*pw} as={0.29*pw} pd={2*pw+0.58} ps={2*pw+0.58}
.ends db_bridge_gdrv

.subckt db_bridge_tg A B G GB VP VN wnm=6 wpm=12 lsw=0.15
* transmission gate of the steered RDAC (G = 1 closes). Both ends sit at the virtual ground
* (~VDD_BR/2), where at ss_cold (1.62 V) each device has only ~0.1 to 0.2 V of overdrive, so the
* gate's resistance (in series with Rd, ~2.47 Mohm) changes with temperature and supply: W 24/48
* keeps it to a few kohm (~0.1 % of Rd). Both ends sit at the same voltage whether the gate is on
* or off, so an off gate leaks nothing across; its junctions (~7 and ~14 um^2) see ~VDD_BR/2.
XN A G B VN sky130_fd_pr__nfet_01v8 W={wnm} L={lsw} ad={0.29*wnm} as={0.29*wnm} pd={2*wnm+0.58} ps={2*wnm+0.58}
XP A GB B VP sky130_fd_pr__pfet_01v8 W={wpm} L={lsw} ad={0.29*wpm} as={0.29*wpm} pd={2*wpm+0.58} ps={2*wpm+0.58}
.ends db_bridge_tg


* ---- the bridge ------------------------------------------------------------------------------
.subckt db_bridge VDD_BR VSS BS BSB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 VGP VGN

* arms: VDD_BR - Rp - VGP - Rn - VSS and VDD_BR - Rn - VGN - Rp - VSS (the architecture,
* Principle). Bridge current 2 x VDD_BR/(2 R_arm) ~ 14.7 uA at 1.8 V.
XRPA VDD_BR VGP db_bridge_rp lu=98.65
XRNA VGP VSS VSS db_bridge_rn
XRNB VDD_BR VGN VSS db_bridge_rn
XRPB VGN VSS db_bridge_rp lu=98.65

* RDAC, steered at its node end (design review F7): RdA (10 pieces, ~2.47 Mohm, ~20 R_arm) from
* VDD_BR to DA and RdB from DB to VSS each carry a constant ~VDD_BR/(2 Rd); BS swaps their far
* ends between VGP and VGN, which sit at the same voltage, so no piece of Rd ever recharges.
* BS = 1: DA -> VGN (current into VGN), DB -> VGP (current out of VGP).
XRDA0 VDD_BR da1 VSS db_bridge_piece
XRDA1 da1 da2 VSS db_bridge_piece
XRDA2 da2 da3 VSS db_bridge_piece
XRDA3 da3 da4 VSS db_bridge_piece
XRDA4 da4 da5 VSS db_bridge_piece
XRDA5 da5 da6 VSS db_bridge_piece
XRDA6 da6 da7 VSS db_bridge_piece
XRDA7 da7 da8 VSS db_bridge_piece
XRDA8 da8 da9 VSS db_bridge_piece
XRDA9 da9 DA VSS db_bridge_piece
XRDB0 DB db1 VSS db_bridge_piece
XRDB1 db1 db2 VSS db_bridge_piece
XRDB2 db2 db3 VSS db_bridge_piece
XRDB3 db3 db4 VSS db_bridge_piece
XRDB4 db4 db5 VSS db_bridge_piece
XRDB5 db5 db6 VSS db_bridge_piece
XRDB6 db6 db7 VSS db_bridge_piece
XRDB7 db7 db8 VSS db_bridge_piece
XRDB8 db8 db9 VSS db_bridge_piece
XRDB9 db9 VSS VSS db_bridge_piece
XSAP DA VGP GN0 GP0 VDD_BR VSS db_bridge_tg wnm=24 wpm=48
XSAN DA VGN GN1 GP1 VDD_BR VSS db_bridge_tg wnm=24 wpm=48
XSBP DB VGP GN1 GP1 VDD_BR VSS db_bridge_tg wnm=24 wpm=48
XSBN DB VGN GN0 GP0 VDD_BR VSS db_bridge_tg wnm=24 wpm=48
* The switches' gate drive (design review F5): the DAC current must move from one node to the other
* slowly against the integrator's loop (~10 ns), or the input pair sees the step: flipped in one edge
* straight from the comparator's latch it read 24 mV at tt against the 8 mV budget, 15.5 mV of it the
* current step itself (ideal switches), the rest the gates' charge. Make before break: each switch
* turns on in a fast edge and off on a slow ramp, so the current always has a path (a floating DA or
* DB stores Rd's current and dumps it at once) and moves over as the closing switch's resistance
* rises through its subthreshold range. So the NMOS gate lines GN1 (= BS), GN0 (= BSB) rise fast
* (pfet W 4 L 0.15) and fall at ~2 mV/ns (nfet W 0.42 L 16, ~3.6 uA at tt, into ~1.8 pF: the
* switches' ~0.09 pF and an nfet_01v8 W 20 L 10 capacitor, inverted over the line's upper half where
* the NMOS turn off); the PMOS gate lines GP1 (= BSB), GP0 (= BS) fall fast (nfet W 2 L 0.15) and
* rise at ~2 mV/ns (pfet W 0.42 L 16, ~0.7 uA at tt, into the PMOS gates' ~0.18 pF and a pfet_01v8
* W 5 L 5 capacitor to VDD_BR, inverted over the line's lower part). The ramps are ~2x faster at
* ff_cold, where 4 mV/ns at tt left 9.5 mV at the input 70 ns after an edge (doc/failures.md, The RDAC edge). Both
* transitions are mirror images (GN1/GP1 and GN0/GP0 swap roles), so the current moves with the same
* delay (~0.1 to 0.2 us) each way and no charge is lost per transition. The lines' drivers load BS and
* BSB with ~0.1 pF, less than the switches' gates did.
XDN1 BSB GN1 VDD_BR VSS db_bridge_gdrv nw=0.42 nl=16 pw=4 pl=0.15
XDN0 BS GN0 VDD_BR VSS db_bridge_gdrv nw=0.42 nl=16 pw=4 pl=0.15
XDP1 BS GP1 VDD_BR VSS db_bridge_gdrv nw=2 nl=0.15 pw=0.42 pl=16
XDP0 BSB GP0 VDD_BR VSS db_bridge_gdrv nw=2 nl=0.15 pw=0.42 pl=16
XCN1 VSS GN1 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCN0 VSS GN0 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP1 VDD_BR GP1 VDD_BR VDD_BR sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCP0 VDD_BR GP0 VDD_BR VDD_BR sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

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

* Coarse trim (T11..T6), into both nodes: code k selects V_C = C(k+1) into VGP through one Rt_c and its
* mirror V_C' = C(63-k) = VDD_BR - V_C into VGN through another, so I_c = 2 (V_C - VDD_BR/2)/(Rt_c +
* R_tap), a ratio of like resistors (the string's units are the pieces' mix), and the two currents'
* sum is zero at every code: the trim moves no common mode at the nodes, which then stay at
* VDD_BR/2 (the architecture, Principle). With one selection into VGP alone, codes 7/30 and 54/49
* moved both nodes by -15 and +13 mV, and the trim paths' conductance at VGP turned that into 2 to 4
* counts of a 128-cycle conversion (doc/failures.md, The trimmed conversion's common mode). Code 31
* selects C32 and C32 and injects nothing.
XSC0 VSS C1 C2 C3 C4 C5 C6 C7 C8 VSS db_bridge_str8
XSC1 C8 C9 C10 C11 C12 C13 C14 C15 C16 VSS db_bridge_str8
XSC2 C16 C17 C18 C19 C20 C21 C22 C23 C24 VSS db_bridge_str8
XSC3 C24 C25 C26 C27 C28 C29 C30 C31 C32 VSS db_bridge_str8
XSC4 C32 C33 C34 C35 C36 C37 C38 C39 C40 VSS db_bridge_str8
XSC5 C40 C41 C42 C43 C44 C45 C46 C47 C48 VSS db_bridge_str8
XSC6 C48 C49 C50 C51 C52 C53 C54 C55 C56 VSS db_bridge_str8
XSC7 C56 C57 C58 C59 C60 C61 C62 C63 VDD_BR VSS db_bridge_str8
* lower half (codes 0..31, taps C1..C32 at 1/64..1/2 of VDD_BR): NMOS tree
XTCL C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25
+ C26 C27 C28 C29 C30 C31 C32 T6 T6B T7 T7B T8 T8B T9 T9B T10 T10B VCL VSS db_bridge_nmux32 wnm=4
+ lnm=0.15
* upper half (codes 32..63, taps C33..C64): PMOS tree
XTCH C33 C34 C35 C36 C37 C38 C39 C40 C41 C42 C43 C44 C45 C46 C47 C48 C49 C50 C51 C52 C53 C54 C55
+ C56 C57 C58 C59 C60 C61 C62 C63 VDD_BR T6 T6B T7 T7B T8 T8B T9 T9B T10 T10B VCH VDD_BR
+ db_bridge_pmux32 wpm=8 lpm=0.15
* the half: T11 = 0 passes VCL (NMOS on with T11B high), T11 = 1 passes VCH (PMOS on with T11B low).
* Each is a T-switch: two devices in series with their middle node pulled to the far rail while
* off. The unselected tree's output sits half a rail from VTC; at the codes whose unselected
* tree passes a tap next to its own off-level (VCH ~ VDD_BR at codes 27..31, 31/31 included; VCL
* ~ VSS at codes 32..36), a single device would see VGS ~ 0 and leak straight into Rt_c (~1 nA at
* 125 C, ~0.14 C; seen as a 1.4 % fall of tt's mid-code slope at 125 C with a single W 96 L 1
* PMOS). The shunt takes that leak; the device next to VTC has its gate at the far rail from VTC.
* Sizes: a trade between two drifts of the trim terms (design review F9: 0.05 C of a ~54 C term at
* codes 12/31 and 50/31). (1) The path's resistance is in series with Rt_c + R_tap (~2.6 Mohm) and
* carries the trim current; it grows at -40 C and 1.62 V (ss). (2) At 125 C the trees' junctions
* leak into the string's taps (the PMOS trees' drains into the upper taps from the n-well, the NMOS
* trees' to VSS from the lower), which bows the string outward and raises every coarse term: with
* two selections on every tap, W 64 L 0.35 PMOS trees moved C51 - C13 by +9.8 mV at 125 C (tt),
* ~0.6 C on a 54 C term. Narrow minimum-length devices give the most conductance for the least
* junction: trees NMOS W 4, PMOS W 8 at L 0.15; these W 8 and W 24 at L 0.15 (C51 - C13 +2.0 mV
* at 125 C, tt; the PMOS path at code 50 ~2,700 ppm of Rt_c's at ss, -40 C, 1.62 V; schematic
* scratch runs, doc/failures.md, The trimmed conversion's common mode). Shunts W 1 L 2 (off, they
* leak little into the selected path).
XMCL1 VCL T11B ML VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCL2 ML T11B VTC VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCLS ML T11B VDD_BR VDD_BR sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCH1 VCH T11B MH VDD_BR sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMCH2 MH T11B VTC VDD_BR sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMCHS MH T11B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTC VTC VGP VSS db_bridge_rtc
* the mirror selection into VGN: the same trees and half selection on taps C0..C63 with each bit's
* true and complement lines swapped, so code k passes tap 63 - k (C0..C31 through the NMOS tree when
* T11 = 1, C32..C63 through the PMOS tree when T11 = 0); sizes as the first selection's
XTCL2 VSS C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24
+ C25 C26 C27 C28 C29 C30 C31 T6B T6 T7B T7 T8B T8 T9B T9 T10B T10 VCL2 VSS db_bridge_nmux32 wnm=4
+ lnm=0.15
XTCH2 C32 C33 C34 C35 C36 C37 C38 C39 C40 C41 C42 C43 C44 C45 C46 C47 C48 C49 C50 C51 C52 C53 C54
+ C55 C56 C57 C58 C59 C60 C61 C62 C63 T6B T6 T7B T7 T8B T8 T9B T9 T10B T10 VCH2 VDD_BR
+ db_bridge_pmux32 wpm=8 lpm=0.15
XMDL1 VCL2 T11 ML2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDL2 ML2 T11 VTC2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDLS ML2 T11 VDD_BR VDD_BR sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDH1 VCH2 T11 MH2 VDD_BR sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDH2 MH2 T11 VTC2 VDD_BR sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDHS MH2 T11 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTC2 VTC2 VGN VSS db_bridge_rtc

* Fine trim (T5..T0), into VGP: a rheostat next to VSS. Rt_f runs from VGP to tap F(k), k units
* above VSS, and Rt_fc from VDD_BR to VGP carries the same standing current the other way, so
* I_f = VDD_BR/2 (1/Rt_fc - 1/(Rt_f + k u)): monotonic in k, a ratio of like resistors, and the
* taps sit within ~70 mV of VSS, where the NMOS tree has full overdrive (design review F9).
XSF0 VSS F1 F2 F3 F4 F5 F6 F7 F8 VSS db_bridge_fstr8
XSF1 F8 F9 F10 F11 F12 F13 F14 F15 F16 VSS db_bridge_fstr8
XSF2 F16 F17 F18 F19 F20 F21 F22 F23 F24 VSS db_bridge_fstr8
XSF3 F24 F25 F26 F27 F28 F29 F30 F31 F32 VSS db_bridge_fstr8
XSF4 F32 F33 F34 F35 F36 F37 F38 F39 F40 VSS db_bridge_fstr8
XSF5 F40 F41 F42 F43 F44 F45 F46 F47 F48 VSS db_bridge_fstr8
XSF6 F48 F49 F50 F51 F52 F53 F54 F55 F56 VSS db_bridge_fstr8
XSF7A F56 F57 VSS db_bridge_fu
XSF7B F57 F58 VSS db_bridge_fu
XSF7C F58 F59 VSS db_bridge_fu
XSF7D F59 F60 VSS db_bridge_fu
XSF7E F60 F61 VSS db_bridge_fu
XSF7F F61 F62 VSS db_bridge_fu
XSF7G F62 F63 VSS db_bridge_fu
XTF VSS F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24
+ F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48
+ F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63 T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B
+ T5 T5B VTF VSS db_bridge_nmux64 wnm=4 lnm=0.15
XRTF VTF VGP VSS db_bridge_rtf
XRTFC VDD_BR VGP VSS db_bridge_rtf
.ends db_bridge
