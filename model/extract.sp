* dense-bridge: the model's extraction session, one die (the architecture, Model; design review R7).
* Included by model/run.py after the corner's header, the cells and the run's tables (tables.sp,
* written by model/extract.py: the index tables below, the temperature grid and the point counts).
* One ngspice session, one .lib load, one die: the five leaves are instantiated once, in
* db_analog's order (XPDSW, XBIAS, XBR, XINT, XCMP), with 0 V ammeters between the bridge's nodes
* and the integrator's inputs.
*
* Every figure is a DC operating point of the whole die, taken as one DC sweep of the index source
* VIDX a temperature, the points set by B sources from tables of the index:
*   hold points (HOLD = 1): V(VGP) - V(VGN) held at dv by a differential current (read through Vmp
*     and Vmn; the nodes' common mode their own), the integrator's outputs held at VDD/2 (so the OTA sits
*     at its operating point and its inputs draw what they draw in the modulator), BS, the trim code
*     and dv from the tables. ih = i(vmp) - i(vmn) is the differential current that Cint takes in
*     the modulator at that code and BS: the bridge's, less what the integrator's inputs draw
*     (leakage, read on Vlp and Vln), with anything else on the nodes.
*   servo points (HOLD = 0): the nodes free, a DC servo (1e9 s time constant, open at AC) injects a
*     differential current into VGP/VGN until V(OUTP) - V(OUTN) equals the table's target, CHOP held
*     at the table's level. Cint passes no DC, so the integrator's input V(INP) - V(INN) there is its
*     offset in that chop state plus vod/A0 (the servo's residue, ~0.1 mV at a loop gain of 1e4 x
*     1 uA/V: the figures use the outputs' actual difference). At 1e3 the servo's first point at ss,
*     -40 C found no operating point (doc/failures.md, The model's extraction).
* At the temperatures of $actemps, after the sweep, an AC analysis from 1 Hz to f_ac (a line a
* decade) on the servo's
* point with CHOP = 0: a differential current into the nodes; vod/vin is the OTA's gain (A0 at 1 Hz,
* gbw = |A| f_ac), and i/(w vod) the integrator's capacitance.
* Under signoff's ngspice settings (ngbehavior=hsa) every point of a sweep goes to gmin stepping
* (doc/failures.md, The model's extraction): ~0.6 to 1 s of CPU a point on the extracted bridge at
* 25 C, ~2 to 4 s below 0 C. The comparator's offset is not extracted: a transient of this die takes
* minutes per microsecond, and a first-order loop absorbs the offset (it moves the integrator's
* state, not the density).
* The temperature that ngspice ran is read back from a probe resistor (tc1 1e-3 about 0 C).
* Results go to text files in the run folder (wrdata), which model/extract.py reads.

VDD vdd 0 {vdd}
* the index and the tables (tables.sp defines BCODE, BBSX, BDV, BHOLD, BCHOP, BTGT from v(idx))
VIDX idx 0 0
* power on, no reset
Bpdn pdn 0 V = v(vdd)
Vrst rst 0 0
Bchop chop 0 V = v(vdd) * v(chopx)
* comparator clock: low (precharge), as in power-up before the first decision
Vclk cmpclk 0 0

* BS and the trim pins from the tables (logic levels of VDD). The table's code is rounded first: a pwl
* value can fall short of its integer by a rounding error, and floor() would then clear the low bits
* (seen: 63/31 read as 63/30 in a first run)
Bci codei 0 V = floor(v(code) + 0.5)
BBS bs 0 V = v(bsx) > 0.5 ? v(vdd) : 0
BBSB bsb 0 V = v(bsx) > 0.5 ? 0 : v(vdd)
BT0 t0 0 V = v(vdd) * (floor(v(codei) / 1) - 2 * floor(v(codei) / 2))
BT1 t1 0 V = v(vdd) * (floor(v(codei) / 2) - 2 * floor(v(codei) / 4))
BT2 t2 0 V = v(vdd) * (floor(v(codei) / 4) - 2 * floor(v(codei) / 8))
BT3 t3 0 V = v(vdd) * (floor(v(codei) / 8) - 2 * floor(v(codei) / 16))
BT4 t4 0 V = v(vdd) * (floor(v(codei) / 16) - 2 * floor(v(codei) / 32))
BT5 t5 0 V = v(vdd) * (floor(v(codei) / 32) - 2 * floor(v(codei) / 64))
BT6 t6 0 V = v(vdd) * (floor(v(codei) / 64) - 2 * floor(v(codei) / 128))
BT7 t7 0 V = v(vdd) * (floor(v(codei) / 128) - 2 * floor(v(codei) / 256))
BT8 t8 0 V = v(vdd) * (floor(v(codei) / 256) - 2 * floor(v(codei) / 512))
BT9 t9 0 V = v(vdd) * (floor(v(codei) / 512) - 2 * floor(v(codei) / 1024))
BT10 t10 0 V = v(vdd) * (floor(v(codei) / 1024) - 2 * floor(v(codei) / 2048))
BT11 t11 0 V = v(vdd) * (floor(v(codei) / 2048) - 2 * floor(v(codei) / 4096))

* ---- the die: db_analog's five leaves in its order, the bias's supply through an ammeter
XPDSW vdd 0 pdn vdd_br db_pdsw
Vmb vdd vddb 0
XBIAS vddb 0 pdn vbn vbp db_bias
XBR vdd_br 0 bs bsb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 vgp vgn db_bridge
Vlp vgp inp 0
Vln vgn inn 0
XINT vdd 0 pdn rst chop vbn vbp inp inn outp outn db_integrator
XCMP vdd 0 cmpclk outp outn q qb db_comparator
Cq q 0 30f
Cqb qb 0 30f

* ---- hold: V(VGP) - V(VGN) = dv through a differential current of 1 A/V (equal and opposite into
* the two nodes), so the nodes' common mode is the bridge's own, as in the modulator (holding each
* node at VDD_BR/2 read the mid code's current 5e-4 of the RDAC's step away from what the nodes take
* at their own common mode); the outputs at VDD/2 through 1 S. At 1e3 A/V the solution was
* inaccurate (V(INN) 4 mV from V(VGN) across the 0 V source Vln: doc/failures.md, The model's
* extraction); at 1 A/V the nodes sit ~1 uV from dv, which model/extract.py reads (vd) and takes
* off through the nodes' conductance
Vmp vgp mp 0
Vmn vgn mn 0
Bhp mp 0 I = v(hold) * 0.5 * (v(mp) - v(mn) - v(dv))
Bhn mn 0 I = -v(hold) * 0.5 * (v(mp) - v(mn) - v(dv))
Bfop outp 0 I = v(hold) * (v(outp) - v(vdd) / 2)
Bfon outn 0 I = v(hold) * (v(outn) - v(vdd) / 2)

* ---- servo: a differential current into the nodes until V(OUTP) - V(OUTN) = target
Bes es 0 V = -1e4 * (v(outp) - v(outn) - v(tgt))
Res es lps 1e9
Cs lps 0 1
Bsp 0 vgp I = (1 - v(hold)) * 0.5e-6 * v(lps)
Bsn vgn 0 I = (1 - v(hold)) * 0.5e-6 * v(lps)
* the AC point's differential current (0 in DC)
Iacp 0 vgp DC 0 AC 0.5
Iacn vgn 0 DC 0 AC 0.5

* ---- temperature probe: 1 kohm at 0 C, tc1 1e-3, fed 1 uA
.model rtprobe r (tc1=1e-3 tnom=0)
Rtp tp 0 1k rtprobe
Itp 0 tp 1u

.option klu
* gmin stepping at once, as the bridge's DC decks do (benches/include/bridge_core.sp: direct Newton
* does not converge on the extracted bridge); itl1 bounds each step
.option itl1=1000 itl2=200 noopiter noinit

.control
set num_threads=1
save v(idx) v(vgp) v(vgn) i(vmp) i(vmn) i(vlp) i(vln) i(vmb) v(inp) v(inn) v(outp) v(outn) v(vdd_br) v(tp) v(code) v(bsx) v(hold) v(chopx) v(tgt) v(dv) v(lps)
let fac = $f_ac
set k = 1
foreach t $temps
  set temp = $t
  set nlast = $nlasts[$k]
  set srv = $dosrv[$k]
  let kk = $k + 1
  set k = $&kk
  dc vidx 0 $nlast 1
  let ih = i(vmp) - i(vmn)
  let vin = v(inp) - v(inn)
  let vod = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  let ncm = (v(vgp) + v(vgn)) / 2 - v(vdd_br) / 2
  let vd = v(vgp) - v(vgn)
  let tprobe = (v(tp) / 1m - 1) / 1e-3
  let ibias = i(vmb)
  let ileakp = i(vlp)
  let ileakn = i(vln)
  let isrv = 1e-6 * v(lps)
  set wr_singlescale
  set wr_vecnames
  echo "cpu after the sweep at $t C:"
  rusage time
  wrdata dc_{$t}.txt v(idx) v(code) v(bsx) v(hold) v(chopx) v(tgt) v(dv) ih vin vod vcm tprobe ibias ileakp ileakn isrv v(vdd_br) ncm vd
  * the servo's points, a sweep of their own
  if $srv = 1
    dc vidx $nsrv0 $nsrv1 1
    let ih = i(vmp) - i(vmn)
    let vin = v(inp) - v(inn)
    let vod = v(outp) - v(outn)
    let vcm = (v(outp) + v(outn)) / 2
    let ncm = (v(vgp) + v(vgn)) / 2 - v(vdd_br) / 2
    let vd = v(vgp) - v(vgn)
    let tprobe = (v(tp) / 1m - 1) / 1e-3
    let ibias = i(vmb)
    let ileakp = i(vlp)
    let ileakn = i(vln)
    let isrv = 1e-6 * v(lps)
    wrdata srv_{$t}.txt v(idx) v(code) v(bsx) v(hold) v(chopx) v(tgt) v(dv) ih vin vod vcm tprobe ibias ileakp ileakn isrv v(vdd_br) ncm vd
  end
  * the AC point (at the temperatures of $actemps): the servo's point with CHOP = 0 and target 0
  set doac = 0
  foreach ta $actemps
    if $ta = $t
      set doac = 1
    end
  end
  if $doac = 1
    alter vidx dc = $nsrv
    ac dec 1 1 $f_ac
    let acvin = v(inp) - v(inn)
    let acvod = v(outp) - v(outn)
    let again = mag(acvod / acvin)
    let acz = mag(acvod)
    let gbw = again * real(frequency)
    let cint = 1 / (2 * pi * real(frequency) * acz)
    wrdata ac_{$t}.txt again gbw cint
    echo "cpu after the ac point at $t C:"
    rusage time
    alter vidx dc = 0
  end
end
.endc
