* comparator: db_comparator decisions, resolution delay, delay spread, clocked and power-down current
* CLK is 1 MHz, 50 % duty, 1 ns edges; the inputs move mid low phase. 21 clocked cycles (rising edges at
* 0.5 + k us, k = 0..20) with input common modes 0.9 V (k 0-10), 0.5 V (k 11-14) and 1.3 V (k 15-20),
* differential inputs of +-1 mV and +-300 mV, alternating and repeated signs. Then CLK is held low for
* 50 us with Q = 1 (power-down 1, inputs at 0.9 V and -1 mV), one decision Q = 0 at 71.5 us, and CLK is
* held low for another 50 us (power-down 2). Q and QB carry 30 fF each (RDAC inverters and controller).
* Figures: t_res_1mv_ns, t_res_big_ns: the worse delay, CLK at VDD/2 to Q and QB within 10 % of their new
* rails, at +-1 mV and +-300 mV (0.9 V common mode); delay_spread_ns: for each direction of Q, the slower
* 1 mV delay less the faster 300 mV delay, the worse direction; dec_ok: 1 if every decision is right,
* held and free of glitches (below); dec_ok_big: the same for the +-300 mV decisions alone (a mismatch
* sample's offset may exceed 1 mV: make mismatch judges these, and prints dec_ok beside them; a 1 mV
* decision that never comes leaves its delay at 999 ns); i_avg_ua: supply current over the 21 clocked
* cycles; i_pd_na: supply current over the last 20 us of each power-down, the worse; kick_fc: charge kicked into an input per
* evaluation; *_cm05_ns, *_cm13_ns: the delays at the common-mode extremes.

Vdd vdd 0 {vdd}
Vss vss 0 0
VCLK clk 0 PWL(
+ 0 0  0.5u 0  501n {vdd}  1000n {vdd}  1001n 0  1.5u 0
+ 1501n {vdd}  2000n {vdd}  2001n 0  2.5u 0  2501n {vdd}  3000n {vdd}
+ 3001n 0  3.5u 0  3501n {vdd}  4000n {vdd}  4001n 0  4.5u 0
+ 4501n {vdd}  5000n {vdd}  5001n 0  5.5u 0  5501n {vdd}  6000n {vdd}
+ 6001n 0  6.5u 0  6501n {vdd}  7000n {vdd}  7001n 0  7.5u 0
+ 7501n {vdd}  8000n {vdd}  8001n 0  8.5u 0  8501n {vdd}  9000n {vdd}
+ 9001n 0  9.5u 0  9501n {vdd}  10000n {vdd}  10001n 0  10.5u 0
+ 10501n {vdd}  11000n {vdd}  11001n 0  11.5u 0  11501n {vdd}  12000n {vdd}
+ 12001n 0  12.5u 0  12501n {vdd}  13000n {vdd}  13001n 0  13.5u 0
+ 13501n {vdd}  14000n {vdd}  14001n 0  14.5u 0  14501n {vdd}  15000n {vdd}
+ 15001n 0  15.5u 0  15501n {vdd}  16000n {vdd}  16001n 0  16.5u 0
+ 16501n {vdd}  17000n {vdd}  17001n 0  17.5u 0  17501n {vdd}  18000n {vdd}
+ 18001n 0  18.5u 0  18501n {vdd}  19000n {vdd}  19001n 0  19.5u 0
+ 19501n {vdd}  20000n {vdd}  20001n 0  20.5u 0  20501n {vdd}  21000n {vdd}
+ 21001n 0  71.5u 0  71501n {vdd}  72000n {vdd}  72001n 0
+ )
VINP inp 0 PWL(
+ 0 0.9005  1.25u 0.9005  1260n 0.8995  2.25u 0.8995  2260n 0.9005  3.25u 0.9005
+ 3260n 0.7500  4.25u 0.7500  4260n 1.0500  5.25u 1.0500  5260n 0.8995  6.25u 0.8995
+ 6260n 0.8995  7.25u 0.8995  7260n 1.0500  8.25u 1.0500  8260n 1.0500  9.25u 1.0500
+ 9260n 0.9005  10.25u 0.9005  10260n 0.7500  11.25u 0.7500  11260n 0.5005  12.25u 0.5005
+ 12260n 0.4995  13.25u 0.4995  13260n 0.6500  14.25u 0.6500  14260n 0.3500  15.25u 0.3500
+ 15260n 1.3005  16.25u 1.3005  16260n 1.2995  17.25u 1.2995  17260n 1.4500  18.25u 1.4500
+ 18260n 1.1500  19.25u 1.1500  19260n 1.2995  20.25u 1.2995  20260n 1.3005  21.25u 1.3005
+ 21260n 0.8995
+ )
VINN inn 0 PWL(
+ 0 0.8995  1.25u 0.8995  1260n 0.9005  2.25u 0.9005  2260n 0.8995  3.25u 0.8995
+ 3260n 1.0500  4.25u 1.0500  4260n 0.7500  5.25u 0.7500  5260n 0.9005  6.25u 0.9005
+ 6260n 0.9005  7.25u 0.9005  7260n 0.7500  8.25u 0.7500  8260n 0.7500  9.25u 0.7500
+ 9260n 0.8995  10.25u 0.8995  10260n 1.0500  11.25u 1.0500  11260n 0.4995  12.25u 0.4995
+ 12260n 0.5005  13.25u 0.5005  13260n 0.3500  14.25u 0.3500  14260n 0.6500  15.25u 0.6500
+ 15260n 1.2995  16.25u 1.2995  16260n 1.3005  17.25u 1.3005  17260n 1.1500  18.25u 1.1500
+ 18260n 1.4500  19.25u 1.4500  19260n 1.3005  20.25u 1.3005  20260n 1.2995  21.25u 1.2995
+ 21260n 0.9005
+ )
* the StrongARM decides within ~1 ns of CLK's edge; with the default trtol the step outgrows that and
* 1 mV decisions came out wrong (trapezoidal) or falsely metastable (gear). trtol=1 and reltol=1e-4 keep
* the step on the regeneration: against a 0.2 ns maximum step (ss_cold, ff_hot) the decisions were the
* same and the delays within 3 %.
.options reltol=1e-4 trtol=1

Xdut vdd vss clk inp inn q qb db_comparator
Cq q 0 30f
Cqb qb 0 30f

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(qb) i(vdd) i(vinp) i(vinn)
tran 0.05n 122u 0 1n
let vv = v(vdd)[0]
let vlo = 0.1*vv
let vhi = 0.9*vv
let vmid = 0.5*vv
* the cycles' CLK rising edges (s) and expected decisions (Q)
compose tk values 0.5e-6 1.5e-6 2.5e-6 3.5e-6 4.5e-6 5.5e-6 6.5e-6 7.5e-6 8.5e-6 9.5e-6 10.5e-6 11.5e-6 12.5e-6 13.5e-6 14.5e-6 15.5e-6 16.5e-6 17.5e-6 18.5e-6 19.5e-6 20.5e-6 71.5e-6
compose ek values 1 0 1 0 1 0 0 1 1 1 0 1 0 1 0 1 0 1 0 0 1 0
* the cycles with +-300 mV at the inputs (the order of the integrator's output difference at the
* decisions in a conversion): dec_ok_big judges these alone
compose bigk values 0 0 0 1 1 0 0 1 1 0 1 0 0 1 1 0 0 1 1 0 0 0
let n = length(tk)
* end of each cycle's hold window: 5 ns before the next rising edge, or the end of the run
let te = tk
let k = 0
while k < n - 1
  let te[k] = tk[k+1] - 5n
  let k = k + 1
end
let te[n-1] = 122u
* dec_ok: from 200 ns after each rising edge to the end of its hold window (through precharge and
* power-down) Q and QB stay within 10 % of the expected rails; when the decision repeats the last one,
* from the rising edge on (no glitch while the StrongARM evaluates).
let ok = 1
let ok_big = 1
let k = 0
while k < n
  let okk = 1
  let t0 = tk[k] + 200n
  if k > 0
    if ek[k] = ek[k-1]
      let t0 = tk[k]
    end
  end
  let t1 = te[k]
  meas tran qmin min v(q) from=$&t0 to=$&t1
  meas tran qmax max v(q) from=$&t0 to=$&t1
  meas tran qbmin min v(qb) from=$&t0 to=$&t1
  meas tran qbmax max v(qb) from=$&t0 to=$&t1
  if ek[k] = 1
    if qmin < vhi
      let okk = 0
    end
    if qbmax > vlo
      let okk = 0
    end
  else
    if qmax > vlo
      let okk = 0
    end
    if qbmin < vhi
      let okk = 0
    end
  end
  if okk = 0
    let ok = 0
    if bigk[k] = 1
      let ok_big = 0
    end
  end
  let k = k + 1
end
* delay of each cycle whose decision changes Q: CLK at VDD/2 to the later of Q and QB within 10 % of
* its new rail; 999 ns stands for a measure that failed
let dly = 0*tk + 999n
let k = 1
while k < n
  if ek[k] <> ek[k-1]
    let tt = tk[k] - 10n
    let tq = tk[k]
    let dq = 999n
    let dqb = 999n
    if ek[k] = 1
      meas tran dq trig v(clk) val=$&vmid td=$&tt rise=1 targ v(q) val=$&vhi td=$&tq rise=1
      meas tran dqb trig v(clk) val=$&vmid td=$&tt rise=1 targ v(qb) val=$&vlo td=$&tq fall=1
    else
      meas tran dq trig v(clk) val=$&vmid td=$&tt rise=1 targ v(q) val=$&vlo td=$&tq fall=1
      meas tran dqb trig v(clk) val=$&vmid td=$&tt rise=1 targ v(qb) val=$&vhi td=$&tq rise=1
    end
    let dly[k] = max(dq, dqb)
  end
  let k = k + 1
end
* common mode 0.9 V: +1 mV at k 2; -1 mV at k 1, 5; +300 mV at k 4, 7; -300 mV at k 3, 10
let t_res_1mv_ns = max(dly[1], max(dly[2], dly[5]))/1n
let t_res_big_ns = max(max(dly[3], dly[4]), max(dly[7], dly[10]))/1n
let spr_r = dly[2] - min(dly[4], dly[7])
let spr_f = max(dly[1], dly[5]) - min(dly[3], dly[10])
let delay_spread_ns = max(spr_r, spr_f)/1n
* common mode extremes (each still inside 50 ns?): 0.5 V at k 11, 12 (1 mV), 1.3 V at k 15, 16, 20
let t_res_1mv_cm05_ns = max(dly[11], dly[12])/1n
let t_res_1mv_cm13_ns = max(max(dly[15], dly[16]), dly[20])/1n
let t_res_big_cm05_ns = max(dly[13], dly[14])/1n
let t_res_big_cm13_ns = max(dly[17], dly[18])/1n
* average supply current over the 21 clocked cycles (0.25 to 21.25 us)
meas tran iavg avg i(vdd) from=0.25u to=21.25u
let i_avg_ua = -iavg/1u
* power-down: CLK low since 21.0 us (Q = 1) and since 72.0 us (Q = 0); the last 20 us of each
meas tran ipd1 avg i(vdd) from=51u to=71u
meas tran ipd0 avg i(vdd) from=102u to=122u
let i_pd_na = max(-ipd1, -ipd0)/1n
let dec_ok = ok
* kickback: charge drawn from each input source over the evaluation of k 2 (0.9 V, +1 mV), 2 ns
* before CLK's rising edge to 100 ns after (its differential part is below this bench's numerical noise)
meas tran qkp integ i(vinp) from=2.498u to=2.6u
meas tran qkn integ i(vinn) from=2.498u to=2.6u
let kick_fc = max(abs(qkp), abs(qkn))/1f
echo "t_res_1mv_ns = $&t_res_1mv_ns"
echo "t_res_big_ns = $&t_res_big_ns"
echo "delay_spread_ns = $&delay_spread_ns"
echo "dec_ok = $&dec_ok"
let dec_ok_big = ok_big
echo "dec_ok_big = $&dec_ok_big"
echo "i_avg_ua = $&i_avg_ua"
echo "i_pd_na = $&i_pd_na"
echo "kick_fc = $&kick_fc"
echo "t_res_1mv_cm05_ns = $&t_res_1mv_cm05_ns"
echo "t_res_1mv_cm13_ns = $&t_res_1mv_cm13_ns"
echo "t_res_big_cm05_ns = $&t_res_big_cm05_ns"
echo "t_res_big_cm13_ns = $&t_res_big_cm13_ns"
.endc
.end
