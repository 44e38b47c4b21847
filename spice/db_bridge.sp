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
*   coarse   four binary rheostats of 63 units CU = 5 res_high_po W 1 L 2 + 1 res_generic_po W 1
*            L {101}, in segments of 1, 2, 4, 8, 16, 32 units, each bypassed by one switch:
*            XKA (from KA0 near VSS, to VA; NMOS on T6B..T11B: k u), XKB (KB0 to VB; NMOS on
*            T6..T11: (63-k) u), XKC (KC0 near VDD_BR, to VC; PMOS on T6B..T11B: (63-k) u), XKD
*            (KD0 to VD; PMOS on T6..T11: k u)                                          (24 MOS)
*   PH       half piece: 60 res_high_po W 1 L 2 + 1 res_generic_po W 1 L {1212}   (db_bridge_ph)
*   Rt_c     {2} half pieces PH from the rail to each rheostat's foot (XR0A, XR0B from VSS to KA0,
*            KB0; XR0C, XR0D from VDD_BR to KC0, KD0) and {5} from its top to a node (XRTA
*            VA->VGP, XRTB VB->VGN, XRTC VC->VGP, XRTD VD->VGN)
*   fine     rheostat string of 63 units FU = 1 res_high_po W 1 L 2 + 1 res_generic_po W 1
*            L {20.2}, F0 .. F63; code k (T5..T0) selects F(k) through a 6-level NMOS tree
*            (126 NMOS) near VSS
*   Rt_f     {2} half pieces PH from VSS to F0 and {11} from the fine selection (VTF) to VGP
*   Rt_fc    {13} half pieces PH, from VDD_BR to VGP (cancels Rt_f's standing current VDD_BR/2/Rt_f)
*   logic    12 inverters on VDD_BR for T0B..T11B (24 MOS)
*   counts   res_high_po: 240 (arms) + 20 x 120 (Rd) + 54 x 60 (Rt) + 1260 (coarse) + 63 (fine)
*            = 7203; res_generic_po: 48 (arms) + 20 + 54 + 252 + 63 = 437; MOS: 8 + 12 + 24 + 126 + 24 = 194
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
* one unit u of the coarse rheostats: 5 segments and res_generic_po L 101, the mix of P (~10.3
* kohm; a rheostat's full 63 u ~ 0.65 Mohm ~ 0.75 Rt_c). R/Rt_c sets two trades: the range
* (Rd/2)(1/Rt_c - 1/(Rt_c + 63 u)) against each path's standing current (supply) and the rail
* distance of the switches' nodes (overdrive), and the rheostat's steps (~1/(Rt_c + j u)^2),
* largest at the range's ends, ~1.17x the middle's, which the fine range must cover 1.25 times in
* 63 fine steps of at most ~0.1 C.
XR1 A n1 VSS sky130_fd_pr__res_high_po W=1 L=2
XR2 n1 n2 VSS sky130_fd_pr__res_high_po W=1 L=2
XR3 n2 n3 VSS sky130_fd_pr__res_high_po W=1 L=2
XR4 n3 n4 VSS sky130_fd_pr__res_high_po W=1 L=2
XR5 n4 n5 VSS sky130_fd_pr__res_high_po W=1 L=2
XG n5 B sky130_fd_pr__res_generic_po W=1 L=101
.ends db_bridge_cu

.subckt db_bridge_fu A B VSS
* one unit of the fine rheostat: one segment and res_generic_po L 20.2 (~2.06 kohm), the mix of P
XR1 A n1 VSS sky130_fd_pr__res_high_po W=1 L=2
XG n1 B sky130_fd_pr__res_generic_po W=1 L=20.2
.ends db_bridge_fu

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
* Rt_c's node part: 5 half pieces in series (~0.62 Mohm), between a coarse rheostat's top and a
* node; with its rail part (db_bridge_rt0, 2 half pieces) each coarse path's Rt_c is 7 half pieces
* (~0.86 Mohm): with the rheostats' 63 u ~ 0.75 Rt_c the coarse range is ~+-0.61 in mu about
* the mid code ((Rd/2)(1/Rt_c - 1/(Rt_c + 63 u))), the half-spread of the nine corner
* combinations (-0.515 to +0.341 about tt) and 30 samples with more than 20 % to spare (design
* review G1)
X1 A n1 VSS db_bridge_ph
X2 n1 n2 VSS db_bridge_ph
X3 n2 n3 VSS db_bridge_ph
X4 n3 n4 VSS db_bridge_ph
X5 n4 B VSS db_bridge_ph
.ends db_bridge_rtc

.subckt db_bridge_rt0 A B VSS
* Rt_c's rail part: 2 half pieces (~0.25 Mohm) between the rail and a coarse rheostat's foot, so
* that every rheostat node sits 0.13 to 0.26 V from its rail: each off switch then has its gate
* that far beyond its source (VGS or VSG <= -0.13 V), which cuts its subthreshold leakage across
* its segment ~20x at 125 C; at the foot at the rail, L 0.15 switches of W 12 leaked enough at
* 125 C to move the code-0 and code-63 terms by 0.9 and 1.3 C (tt; doc/failures.md, db_bridge: the coarse trim on all nine combinations)
X1 A n1 VSS db_bridge_ph
X2 n1 B VSS db_bridge_ph
.ends db_bridge_rt0

.subckt db_bridge_rtf A B VSS
* Rt_fc: 13 half pieces in series (~1.61 Mohm), from VDD_BR to VGP; it carries the standing current
* of the fine path (~0.56 uA), whose Rt_f is the same 13 half pieces (db_bridge_rt0 at the rail,
* db_bridge_rtfn at the node): fine range VDD_BR/2 x 63 u / (Rt_f (Rt_f + 63 u)) ~1.3 of the
* largest coarse step, in 63 steps of at most ~0.09 C at 25 C (12 half pieces gave 1.5 and
* ~0.107 C, past the specification's trim_step of 0.1 C)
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

.subckt db_bridge_rtfn A B VSS
* Rt_f's node part: 11 half pieces in series (~1.36 Mohm), from the fine selection (VTF) to VGP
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
X11 n10 B VSS db_bridge_ph
.ends db_bridge_rtfn

* ---- switches ------------------------------------------------------------------------------
.subckt db_bridge_nmux2 A0 A1 S SB Y VN wnm=4 lnm=0.15
* 2:1 NMOS selection (S = 1 passes A1), for taps near VSS where the NMOS has full overdrive
XN0 A0 SB Y VN sky130_fd_pr__nfet_01v8 W={wnm} L={lnm} ad={0.29*wnm} as={0.29*wnm} pd={2*wnm+0.58} ps={2*wnm+0.58}
XN1 A1 S Y VN sky130_fd_pr__nfet_01v8 W={wnm} L={lnm} ad={0.29*wnm} as={0.29*wnm} pd={2*wnm+0.58} ps={2*wnm+0.58}
.ends db_bridge_nmux2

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

.subckt db_bridge_rheo N0 N1 N2 N3 N4 N5 N6 VSS
* a binary rheostat of 63 units u: segments of 1, 2, 4, 8, 16 and 32 units between N0 .. N6 (N0 the
* rail end), each bypassed by its own switch (db_bridge_rheon, db_bridge_rheop)
XU1 N0 N1 VSS db_bridge_cu
XU2 N1 r2 VSS db_bridge_cu
XU3 r2 N2 VSS db_bridge_cu
XU4 N2 r4 VSS db_bridge_cu
XU5 r4 r5 VSS db_bridge_cu
XU6 r5 r6 VSS db_bridge_cu
XU7 r6 N3 VSS db_bridge_cu
XU8 N3 r8 VSS db_bridge_cu
XU9 r8 r9 VSS db_bridge_cu
XU10 r9 r10 VSS db_bridge_cu
XU11 r10 r11 VSS db_bridge_cu
XU12 r11 r12 VSS db_bridge_cu
XU13 r12 r13 VSS db_bridge_cu
XU14 r13 r14 VSS db_bridge_cu
XU15 r14 N4 VSS db_bridge_cu
XU16 N4 r16 VSS db_bridge_cu
XU17 r16 r17 VSS db_bridge_cu
XU18 r17 r18 VSS db_bridge_cu
XU19 r18 r19 VSS db_bridge_cu
XU20 r19 r20 VSS db_bridge_cu
XU21 r20 r21 VSS db_bridge_cu
XU22 r21 r22 VSS db_bridge_cu
XU23 r22 r23 VSS db_bridge_cu
XU24 r23 r24 VSS db_bridge_cu
XU25 r24 r25 VSS db_bridge_cu
XU26 r25 r26 VSS db_bridge_cu
XU27 r26 r27 VSS db_bridge_cu
XU28 r27 r28 VSS db_bridge_cu
XU29 r28 r29 VSS db_bridge_cu
XU30 r29 r30 VSS db_bridge_cu
XU31 r30 N5 VSS db_bridge_cu
XU32 N5 r32 VSS db_bridge_cu
XU33 r32 r33 VSS db_bridge_cu
XU34 r33 r34 VSS db_bridge_cu
XU35 r34 r35 VSS db_bridge_cu
XU36 r35 r36 VSS db_bridge_cu
XU37 r36 r37 VSS db_bridge_cu
XU38 r37 r38 VSS db_bridge_cu
XU39 r38 r39 VSS db_bridge_cu
XU40 r39 r40 VSS db_bridge_cu
XU41 r40 r41 VSS db_bridge_cu
XU42 r41 r42 VSS db_bridge_cu
XU43 r42 r43 VSS db_bridge_cu
XU44 r43 r44 VSS db_bridge_cu
XU45 r44 r45 VSS db_bridge_cu
XU46 r45 r46 VSS db_bridge_cu
XU47 r46 r47 VSS db_bridge_cu
XU48 r47 r48 VSS db_bridge_cu
XU49 r48 r49 VSS db_bridge_cu
XU50 r49 r50 VSS db_bridge_cu
XU51 r50 r51 VSS db_bridge_cu
XU52 r51 r52 VSS db_bridge_cu
XU53 r52 r53 VSS db_bridge_cu
XU54 r53 r54 VSS db_bridge_cu
XU55 r54 r55 VSS db_bridge_cu
XU56 r55 r56 VSS db_bridge_cu
XU57 r56 r57 VSS db_bridge_cu
XU58 r57 r58 VSS db_bridge_cu
XU59 r58 r59 VSS db_bridge_cu
XU60 r59 r60 VSS db_bridge_cu
XU61 r60 r61 VSS db_bridge_cu
XU62 r61 r62 VSS db_bridge_cu
XU63 r62 N6 VSS db_bridge_cu
.ends db_bridge_rheo

.subckt db_bridge_rheon N0 G0 G1 G2 G3 G4 G5 TOP VSS wsn=8 lsn=0.15
* binary rheostat near VSS (N0 at the foot of Rt_c's rail part): segment b (2^b u) is bypassed
* by an NMOS whose gate Gb is high; an on switch's nodes lie within ~0.45 V of VSS (VGS >= ~1.1 V)
XR N0 N1 N2 N3 N4 N5 TOP VSS db_bridge_rheo
XS0 N1 G0 N0 VSS sky130_fd_pr__nfet_01v8 W={wsn} L={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XS1 N2 G1 N1 VSS sky130_fd_pr__nfet_01v8 W={wsn} L={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XS2 N3 G2 N2 VSS sky130_fd_pr__nfet_01v8 W={wsn} L={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XS3 N4 G3 N3 VSS sky130_fd_pr__nfet_01v8 W={wsn} L={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XS4 N5 G4 N4 VSS sky130_fd_pr__nfet_01v8 W={wsn} L={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XS5 TOP G5 N5 VSS sky130_fd_pr__nfet_01v8 W={wsn} L={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
.ends db_bridge_rheon

.subckt db_bridge_rheop N0 G0 G1 G2 G3 G4 G5 TOP VP VSS wsp=24 lsp=0.15
* binary rheostat near VDD_BR (N0 at the foot of Rt_c's rail part): segment b is bypassed by a
* PMOS whose gate Gb is low; an on switch's nodes lie within ~0.45 V of VDD_BR (VSG >= ~1.1 V);
* bodies (n-wells) VP = VDD_BR
XR N0 N1 N2 N3 N4 N5 TOP VSS db_bridge_rheo
XS0 N0 G0 N1 VP sky130_fd_pr__pfet_01v8 W={wsp} L={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XS1 N1 G1 N2 VP sky130_fd_pr__pfet_01v8 W={wsp} L={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XS2 N2 G2 N3 VP sky130_fd_pr__pfet_01v8 W={wsp} L={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XS3 N3 G3 N4 VP sky130_fd_pr__pfet_01v8 W={wsp} L={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XS4 N4 G4 N5 VP sky130_fd_pr__pfet_01v8 W={wsp} L={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XS5 N5 G5 TOP VP sky130_fd_pr__pfet_01v8 W={wsp} L={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
.ends db_bridge_rheop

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
* Principle). Bridge current 2 x VDD_BR/(2 R_arm) ~ 14.7 uA at 1.8 V. lu puts tt's mid code at
* the middle of the nine combinations of the kit's transistor and resistor corners at 25 C
* (design review G1: mu(31/31) -0.515 (ss, low or high resistors) to +0.341 (ff, nominal) about
* tt), i.e. at the target 0.568 + 0.087 (doc/failures.md, db_bridge: the coarse trim on all nine combinations)
XRPA VDD_BR VGP db_bridge_rp lu=99.45
XRNA VGP VSS VSS db_bridge_rn
XRNB VDD_BR VGN VSS db_bridge_rn
XRPB VGN VSS db_bridge_rp lu=99.45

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

* Coarse trim (T11..T6), into both nodes (design review G1, G2). Four paths, each a binary
* rheostat at a rail in series with its own Rt_c (7 half pieces) to a node:
*   VSS - k u - Rt_c - VGP        (XKA, out of VGP)     VDD_BR - (63-k) u - Rt_c - VGP  (XKC, into VGP)
*   VSS - (63-k) u - Rt_c - VGN   (XKB, out of VGN)     VDD_BR - k u - Rt_c - VGN       (XKD, into VGN)
* With the nodes at VDD_BR/2 each path carries I(j) = VDD_BR/2 / (Rt_c + j u): into VGP I(63-k) -
* I(k), into VGN the opposite, so the trim moves no common mode at the nodes at any code (the
* architecture, Principle; with one selection into VGP alone a 15 mV shift cost 2 to 4 counts,
* doc/failures.md, The trimmed conversion's common mode), and the differential 2 (I(63-k) - I(k))
* rises with k, a ratio of like resistors (the units are the pieces' mix), ~+-0.61 in mu at the
* ends. A rheostat's segment of 2^b units is bypassed by one switch when its bit says so: six
* switches a path, each near its rail (an on switch's nodes within ~0.45 V of it: VGS or VSG >=
* ~1.1 V at 1.58 V, every code, corner and temperature; design review G2), and six switches'
* junctions on a path's nodes. The first cut of this trim, two shared rheostats tapped through four 64:1
* trees (504 MOS), had the same overdrive, but the trees' junctions on the taps leaked at 125 C
* into the floating string ends and shrank every coarse term by 5.4 % (6.8 C at code 0;
* doc/failures.md, db_bridge: the coarse trim on all nine combinations). Supply: the two PMOS paths, ~2 x 0.75 uA at the mid code (block 17.05 uA at
* tt, bridge_dc on the extracted bridge).
* Rt_c's rail part (2 of its 7 half pieces, db_bridge_rt0) sits between the rail and each
* rheostat's foot: every switch node lies 0.13 V or more from its rail, so an off switch has its
* gate at least 0.13 V beyond its source and leaks ~20x less across its segment at 125 C
* (tables/gmid.csv: nfet_01v8 L 0.15 passes ~5e-11 A/um at VGS 0.2 V and 27 C, and the leak
* rises ~100x to 125 C); with the feet at the rails the code-0 and code-63 terms moved 0.9 and
* 1.3 C at 125 C (tt).
* Switch sizes: at code 0 (63) six NMOS and six PMOS switches carry a path's whole ~1 uA in series
* with ~0.86 Mohm; their resistance's change from 25 C, 1.8 V to -40 C, 1.62 V or 125 C moves
* the ~110 C term at that code by (change)/(0.86 Mohm) x ~1.2, i.e. 0.05 C per ~170 ohm.
* tables/gmid.csv: nfet_01v8 L 0.15 ~1.3e-4 A/um saturated at VGS 1.1 V (pfet ~2.9e-5, ~4.5x
* less), so the PMOS are 3x the NMOS. At W 12/36 (1.5x the widths kept), six in series measured
* 0.44 and 0.69 kohm at ss, 25 C, 0.43 and 0.98 kohm at -40 C, 1.62 V, 0.60 and 0.74 kohm at 125 C (schematic
* scratch runs). The other side of the trade is their junctions' leakage into the path's nodes
* at 125 C, which scales with W: W 24/72 at L 0.3 (the same resistance, twice the junction)
* moved the code-63 term 0.16 C at tt, 125 C, against 0.06 C at W 12/36 L 0.15. The codes 32 to
* 63 move together at 125 C against the mid code 31 (whose paths hold 31 u with five switches
* off and 32 u with one, the reverse of code 32's): 0.087 C at tt with W 8/24, 0.122 C with W
* 12/36 (bridge_codes, 48/31), so there the junctions' leakage, not the resistance, rules; at
* ss, -40 C, 1.62 V the resistance's share grows as W falls. W 8/24 at L 0.15
* (doc/failures.md, db_bridge: the coarse trim on all nine combinations).
XR0A VSS KA0 VSS db_bridge_rt0
XR0B VSS KB0 VSS db_bridge_rt0
XR0C VDD_BR KC0 VSS db_bridge_rt0
XR0D VDD_BR KD0 VSS db_bridge_rt0
XKA KA0 T6B T7B T8B T9B T10B T11B VA VSS db_bridge_rheon wsn=8 lsn=0.15
XKB KB0 T6 T7 T8 T9 T10 T11 VB VSS db_bridge_rheon wsn=8 lsn=0.15
XKC KC0 T6B T7B T8B T9B T10B T11B VC VDD_BR VSS db_bridge_rheop wsp=24 lsp=0.15
XKD KD0 T6 T7 T8 T9 T10 T11 VD VDD_BR VSS db_bridge_rheop wsp=24 lsp=0.15
XRTA VA VGP VSS db_bridge_rtc
XRTB VB VGN VSS db_bridge_rtc
XRTC VC VGP VSS db_bridge_rtc
XRTD VD VGN VSS db_bridge_rtc

* Fine trim (T5..T0), into VGP: a rheostat near VSS. Rt_f runs from VGP to tap F(k), k units
* above the string's foot F0, and Rt_fc from VDD_BR to VGP carries the same standing current the
* other way, so I_f = VDD_BR/2 (1/Rt_fc - 1/(Rt_f + k u)): monotonic in k, a ratio of like
* resistors. The tree's devices are W 1 L 0.15: their junctions on the string's 64 taps leak at
* 125 C into the path (with the tap near F0 most of the string floats beyond it, and what leaks
* there flows through the tree), which moved 31/0 by 0.063 C at ff, 125 C with W 4 and 0.039 C
* with W 1; six W 1 devices in series are ~10 kohm, under 0.7 % of Rt_f, whose change moves the
* fine terms by ~0.01 C. Rt_f's rail part (2 half pieces, from VSS to F0) lifts every tap 0.14 to 0.2 V above
* VSS: the NMOS tree keeps full overdrive (design review F9) and each off device has its gate
* that far below its source, which cuts its subthreshold leakage at 125 C, as in the coarse
* rheostats (with F0 = VSS, 31/0 moved 0.057 C at ff, 125 C; doc/failures.md, db_bridge: the coarse trim on all nine combinations).
XRF0 VSS F0 VSS db_bridge_rt0
XSF0 F0 F1 F2 F3 F4 F5 F6 F7 F8 VSS db_bridge_fstr8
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
XTF F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24
+ F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48
+ F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62 F63 T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B
+ T5 T5B VTF VSS db_bridge_nmux64 wnm=1 lnm=0.15
XRTF VTF VGP VSS db_bridge_rtfn
XRTFC VDD_BR VGP VSS db_bridge_rtf
.ends db_bridge
