* db_integrator: fully differential two-stage Miller OTA integrator with resistive CMFB and reset.
* Ports: VDD VSS (supply, 1.62 to 1.98 V), PD_N (in, logic, 1 = on), RST (in, logic, 1 = Cint shorted),
*        CHOP (in, logic: the chopper phase, f_clk/2 from db_ctrl while the decisions run, 0 at rest),
*        VBN VBP (in, unit mirror gates from db_bias; VSS and VDD in power-down),
*        INP INN (in, bridge nodes VGP/VGN at ~VDD_BR/2, ~57 kohm source),
*        OUTP OUTN (out, VDD/2 +- 0.4 V; both at VSS in power-down).
*        A positive current into INP charges Cint (OUTN to INP) and makes V(OUTP) - V(OUTN) rise.
* Budget (the architecture, Blocks and ports): <= 18 uA; A0 >= 70 dB; GBW >= 5 MHz with loads;
*        PM >= 55 deg, CM loop PM >= 45 deg; input swing <= 8 mV at the largest DAC ramp;
*        headroom Vx - Vgs - Vds,tail >= 100 mV at ss_cold; leakage into INP/INN <= 1 nA at 125 C;
*        <= 100 nA in power-down.
* Currents (I_U = 1 uA from db_bias): tail 4, second stage 2 x 3, CMFB 1, VCM divider ~0.5 uA: 11.5 uA,
* so that I_U up to 1.5 uA (db_bias at ff_hot) stays within 18 uA.
* VBP is not used: every current is mirrored from VBN; the port stays for the interface.
* Chopping (design review F1; the architecture, Principle): a chopper between INP/INN and the input
* pair's gates (g1/g2) and one between the first stage's outputs (d1/d2) and the Miller nodes (m1/m2:
* the second stage's gates and Cc), so the compensation never moves. CHOP = 0: INP to g1, INN to g2,
* d1 to m1, d2 to m2; CHOP = 1: both crossed, so the signal path keeps its sign and the first stage's
* offset and flicker change sign with CHOP. The bridge, Cint, the second stage and the CMFB are not
* chopped; the second stage's offset reaches the input divided by the first stage's gain.
.subckt db_integrator VDD VSS PD_N RST CHOP VBN VBP INP INN OUTP OUTN
* ---- chopper drive: chb = not CHOP, ch = not chb (both phases from equal inverters, so their edges
* line up within one inverter delay); L = 0.5 for leakage (CHOP rests at 0: nfet off at VDS = VDD)
XMC1 chb CHOP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 chb CHOP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMC3 ch chb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4 ch chb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* ---- input chopper: transmission gates whose NMOS does the work. The pins sit at VDD_BR/2 (0.79 V at
* 1.62 V, ~20 mV below VDD/2); there the nfet_01v8_lvt L 0.5 at VGS 0.83 V gives gm/ID ~5.8 at
* ~27 uA/um (tables/gmid.csv, tt, no body effect), R_on ~ 1/gm ~ 3 kohm at W 2, and ~10 to 20 kohm
* with body effect (VSB ~0.8 V) at ss -40 C: with the pair's gate capacitance (~0.1 pF, weak
* inversion) a pole above 80 MHz, far beyond the loop's crossover. A pfet_01v8 carries 13 nA/um at
* VSG 0.8 V (tables/gmid.csv, L 0.5): useless at mid-rail, it is there for the pins above ~0.8 V
* (start-up, reset, a railed operating point), where the NMOS alone turns off and leaves a pair's
* gate floating: with NMOS switches alone ota_loop's DC solve at ss_cold landed on such a point
* (outputs 1163 mV apart). Charge per NMOS ~W L Cox Vov ~1 um^2 x 8.5 fF/um^2 x 0.2 V ~2 fC, the same
* on both sides at each transition (equal devices, one edge drives both): what the switching leaves
* is measured by the chop_mismatch and integrator benches (the transient against the states' mean).
XSI1 INP chb g1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI2 INN chb g2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI3 INP ch g2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI4 INN ch g1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSIP1 INP ch g1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIP2 INN ch g2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIP3 INP chb g2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIP4 INN chb g1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- first stage
* input pair: weak inversion for gm and headroom, gm/ID ~22 at VGS ~0.45 V, L=2, 2 uA each
* (tables/gmid.csv nfet_01v8_lvt L=2: 1.2e-7 A/um); gm ~44 uS, gm/gds ~110 for A0
XM1 d1 g1 tail VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 d2 g2 tail VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail: 4 units of VBN's nfet_01v8 W=2 L=2 (4 uA), gm/ID ~17 at 0.5 uA/um (tables/gmid.csv nfet_01v8 L=2),
* Vdsat ~0.1 V. Every mirror is built of separate unit instances: one W=8 device carried 4.7 uA, not 4
* (narrow-width shift of the unit's threshold)
XM0A tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0B tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0C tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0D tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loads, gates from the CMFB: 2 uA each at 0.25 uA/um, gm/ID ~14 at VSG ~1.05 V, L=1 (tables/gmid.csv
* pfet_01v8 L=1); low gm against the pair's for offset, gm/gds ~500 keeps the stage gain
* four W=2 units each, the CMFB diode's size (one W=8 device mirrored 2.5x, not 4x: narrow-width Vt)
XM3A d1 cmfb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3B d1 cmfb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3C d1 cmfb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3D d1 cmfb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4A d2 cmfb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4B d2 cmfb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4C d2 cmfb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4D d2 cmfb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- output chopper, d1/d2 to the Miller nodes m1/m2: it carries no DC current (gates and Cc only).
* d1/d2 sit at VDD - VSG of the loads (~0.5 V at ss -40 C, 1.62 V; ~1.1 V at ff 125 C, 1.98 V), where
* the same nfet_01v8_lvt W 2 L 0.5 has VGS >= 0.85 V. Its R_on in series with the Miller loop is
* small against d1's impedance (the first stage's current flows through it into m1 whatever it is);
* d1's own capacitance (~50 fF) shunts it only above ~30 MHz at 100 kohm. A pfet_01v8 W 1 L 0.5 beside
* each NMOS, as at the input, keeps the second stage's gate driven where d1/d2 rise toward VDD.
XSO1 d1 chb m1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSO2 d2 chb m2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSO3 d1 ch m2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSO4 d2 ch m1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOP1 d1 ch m1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSOP2 d2 ch m2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSOP3 d1 chb m2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSOP4 d2 chb m1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- second stage
* common-source PMOS: 3 uA at 0.19 uA/um, gm/ID ~15 at VSG ~1.05 V, L=1 (tables/gmid.csv pfet_01v8 L=1)
XM5 OUTP m1 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM6 OUTN m2 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* sinks: 3 units each (3 uA), gm/ID ~17 at 0.5 uA/um, L=2 (tables/gmid.csv nfet_01v8 L=2), gm/gds ~190
XM7A OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7B OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7C OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8A OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8B OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8C OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller compensation per side: Cc ~0.4 pF MIM (2 fF/um^2) sets GBW = gm1/(2 pi Cc) ~17 MHz at I_U = 1 uA,
* so that the input swing 2 I Cc/(Cint gm1) stays below 8 mV at 0.9 uA also where db_bias gives ~0.7 uA
* (ss_cold; 0.5 pF gave 7.6 mV there). Rz ~40 kohm (res_high_po, ~1 kohm/um at W=0.35), above
* 1/gm2 ~22 kohm, puts the zero in the left half plane near the loop's crossover: ota_loop (Cc 0.5 pF,
* ideal 1 uA bias) gave PM 54 deg at ff_hot with 20 kohm, 72 with 40; 60 kohm pushed the crossover to
* 23 MHz at ss_cold
XCC1 m1 z1 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCC2 m2 z2 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XRZ1 z1 OUTP VSS sky130_fd_pr__res_high_po W=0.35 L=40
XRZ2 z2 OUTN VSS sky130_fd_pr__res_high_po W=0.35 L=40
* ---- integrating capacitors and reset
* Cint ~3.9 pF MIM per side (the architecture, Blocks and ports; design review R6)
XCI1 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=44 L=44
XCI2 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=44 L=44
* reset switches across Cint: lvt so that VGS ~0.8 V at a 0.8 V node conducts at ss_cold (gm/ID ~6 at
* VGS 0.8, L=0.5, tables/gmid.csv nfet_01v8_lvt); off, their gate sits >= 0.4 V below both terminals
XMR1 OUTN RST INP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 OUTP RST INN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- common-mode feedback
* sense: ~2 Mohm of res_high_po per side (W=0.35, ~975 ohm/um) to CMS: it loads each output
* differentially, and 1 Mohm left A0 at 69.8 dB at tt; ~0.1 pF MIM across each (a feed-forward zero that
* keeps the sense node from adding a pole in the CM loop)
XRS1 OUTP cms VSS sky130_fd_pr__res_high_po W=0.35 L=2000
XRS2 OUTN cms VSS sky130_fd_pr__res_high_po W=0.35 L=2000
XCS1 OUTP cms sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCS2 OUTN cms sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* reference VCM = VDD/2: two equal res_high_po of ~1.8 Mohm (0.5 uA), foot switch open in power-down
* (switch, gm/ID ~5 at VGS 1.0, nfet_01v8 L=1, tables/gmid.csv; R_on ~10 kohm, < 0.3 % of the divider)
XRV1 VDD vcm VSS sky130_fd_pr__res_high_po W=0.35 L=1850
XRV2 vcm vf VSS sky130_fd_pr__res_high_po W=0.35 L=1850
XMV vf PD_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* error amplifier: pair at 0.5 uA each, gm/ID ~22 at VGS ~0.6 V, L=1 (tables/gmid.csv nfet_01v8 L=1);
* regular Vt so that its source stays below its drain (VDD - VSG of the load) at ss_cold
XM9 cmfb cms ctail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 cref vcm ctail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 1 unit (1 uA)
XM11 ctail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode loads: 0.5 uA at W=2 (0.25 uA/um as XM3/XM4), so XM3/XM4 (four units) carry 4x: 2 uA at balance
* (gm/ID ~14 at L=1, tables/gmid.csv pfet_01v8)
XM12 cmfb cmfb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 cref cref VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- power-down: PDB = not PD_N (long L for low leakage, nfet/pfet_01v8 L=1 off at VGS 0, tables/gmid.csv)
XMIP pdb PD_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN pdb PD_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* outputs to VSS, first-stage nodes, Miller nodes and CMFB gate to VDD (second stage and loads off):
* nothing floats (an NMOS chopper switch would pass only VDD - Vt to m1/m2, so they get their own)
* (switches, nfet_01v8 gm/ID ~5 at VGS 1.0 L=1; pfet_01v8 gm/ID ~3 at VSG 1.6 L=1, tables/gmid.csv)
XMO1 OUTP pdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO2 OUTN pdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 d1 PD_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 d2 PD_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 m1 PD_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 m2 PD_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 cmfb PD_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends db_integrator
