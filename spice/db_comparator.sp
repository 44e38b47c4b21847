* db_comparator: clocked comparator, a StrongARM latch and a NOR SR latch that holds its decision.
* Ports: VDD VSS (supply, 1.62 to 1.98 V), CLK (in, 1 MHz, 1 = evaluate, 0 = precharge; held low in
*        power-down), INP INN (in, integrator outputs, 0.5 to 1.3 V, VDD/2 +- 0.4 V differential),
*        Q QB (out, Q = 1 when INP > INN at CLK's rising edge, held until the next rising edge; in the macro each drives two of the bridge's RDAC gate-line inverters, ~0.12 pF, and the controller; the comparator bench loads 30 fF).
* Budget (the architecture, Blocks and ports): <= 1 uA at 1 MHz; resolves 1 mV in <= 50 ns; delay spread
*        with input <= 2 ns; <= 50 nA in power-down (CLK low) at ff_hot. No PD_N port: what stays powered
*        is long-L (the design review, R8).
.subckt db_comparator VDD VSS CLK INP INN Q QB
* ---- StrongARM latch
* tail switch, on while CLK is high (switch: gm/ID ~1.2 at VGS 1.8, 2.2e-4 A/um); L = 0.5 because its
* off-state leakage is the only path of the precharged latch (nfet_01v8 L=0.5: 1.7e-11 A/um at VGS 0.2
* against 5.1e-11 at L=0.15, tables/gmid.csv)
XM0 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- input filter (design review F5): the pair's gates sit behind ~0.2 Mohm and ~0.2 pF to VSS. When
* CLK rises the pair kicks ~4 fC into its gates; straight into the integrator's outputs that charge
* went through Cint to the bridge nodes at once (~4 to 5 mV at the integrator's input at ff_cold,
* where the outputs stand 0.5 V apart and the kick is unbalanced). Behind the filter it lands on the
* local capacitors and reaches the outputs over ~20 ns, which the integrator's loop (~10 ns) follows.
* The decision sees the integrator's output ~20 ns late: a fixed delay in the loop. res_high_po W 0.35
* L 100 (~0.1 Mohm, ~975 ohm/um); nfet_01v8 W 5 L 5 as capacitor (~0.21 pF, inverted at the
* 0.5 to 1.3 V common mode). At L 200 (~40 ns) a 1 mV decision 250 ns after a 300 mV step came out
* wrong at ff, 125 C, 1.98 V with high passives (a crossed corner): the filter had not settled.
XRF1 INP gp VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRF2 INN gn VSS sky130_fd_pr__res_high_po W=0.35 L=100
XCF1 VSS gp VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCF2 VSS gn VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* input pair: lvt so that it still conducts at a common mode of 0.5 V at ss_cold; gm/ID ~15 at VGS 0.6,
* L=0.5 (tables/gmid.csv nfet_01v8_lvt). W = 2 halves the 1 mV decision time at 0.5 V common mode
* against W = 1 (~150 to ~71 ns at ss_cold) for twice the kickback (1.6 to 3.4 fC common mode).
XM1 xp gp tail VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 xn gn tail VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled inverters: minimum length and width for a short regeneration time constant C/gm
* (nfet_01v8 L=0.15 gm/ID ~12 at VGS 0.8; pfet_01v8 L=0.15 gm/ID ~11 at VSG 0.8, tables/gmid.csv)
XM3 op on xp VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4 on op xn VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5 op on VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6 on op VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* precharge switches, all four nodes to VDD while CLK is low (switch: pfet_01v8 L=0.15 gm/ID ~1.3 at
* VSG 1.8, tables/gmid.csv). xp and xn are reset too: without M9 and M10 the 1 mV decisions came out
* wrong after a large input.
XM7 op CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 on CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 xp CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 xn CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- output buffers: equal, state-independent loads on op and on (the SR latch's own input capacitance
* changes with its state and made a hysteresis far above 1 mV). A strong NMOS against a weak long PMOS
* puts the threshold low, so the common-mode dip of the losing node does not reach the SR latch.
* (nfet_01v8 L=0.15 switch, gm/ID ~5 at VGS 1.0; pfet_01v8 L=0.5 leaks 9.6e-16 A/um at VSG 0.2,
* tables/gmid.csv). Powered in power-down with the input high: only the PMOS is off.
XM11 sp op VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 sp op VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 rn on VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 rn on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- NOR SR latch: Q = NOR(rn, QB), QB = NOR(sp, Q); sp and rn rest low in precharge, so it holds
* (static, indefinitely). Powered in power-down: L = 0.5 throughout for leakage (nfet_01v8 L=0.5
* 1.7e-11 A/um at VGS 0.2; pfet_01v8 L=0.5 9.6e-16 A/um at VSG 0.2, tables/gmid.csv); the series PMOS
* are W=1 to lift 30 fF in ~5 ns (pfet_01v8 L=0.5, 2.5e-5 A/um at VSG 1.6, gm/ID ~2.9).
XM15 q1 rn VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 Q QB q1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 Q rn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM19 qb1 sp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 QB Q qb1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 QB sp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends db_comparator
