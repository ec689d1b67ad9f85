rx_comparator : comparator delay, resolution, kickback, power and input load
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
.param cm=0.5

vdd    vdd    0 {vdd}
vss    vss    0 0
vddcmp vddcmp 0 {vdd}

* rck stand-in: pulse source through two kit inverters onto a 3 fF spine
vck    ckraw  0 pulse(0 {vdd} 50p 15p 15p 110p 250p)
xck1   vss vdd ckraw ckb   INVx1_ASAP7_75t_L
xck2   vss vdd ckb   ckdrv INVx2_ASAP7_75t_L
cspine ckdrv vss 3f
vclkm  ckdrv clk 0

* ----------------------------------------------------------------------------
* Differential input
* ----------------------------------------------------------------------------
* One value per decision, changed 60 ps after each falling clock edge:
* -50 mV, then +-50 mV, +-5 mV, +-2, +-1, +-0.5, +-0.2, +-0.1 and +-0.05 mV.
* CTLE output stand-in: 1.5 kohm per side into 9 fF.
vp  sp vss pwl(
+ 0p {cm-0.025}  190p {cm-0.025}  210p {cm+0.025}  440p {cm+0.025}  460p {cm-0.025}
+ 690p {cm-0.025}  710p {cm+0.025}  940p {cm+0.025}  960p {cm-0.025}  1190p {cm-0.025}
+ 1210p {cm+0.0025}  1440p {cm+0.0025}  1460p {cm-0.0025}  1690p {cm-0.0025}  1710p {cm+0.0025}
+ 1940p {cm+0.0025}  1960p {cm-0.0025}  2190p {cm-0.0025}  2210p {cm+0.001}  2440p {cm+0.001}
+ 2460p {cm-0.001}  2690p {cm-0.001}  2710p {cm+0.0005}  2940p {cm+0.0005}  2960p {cm-0.0005}
+ 3190p {cm-0.0005}  3210p {cm+0.00025}  3440p {cm+0.00025}  3460p {cm-0.00025}  3690p {cm-0.00025}
+ 3710p {cm+0.0001}  3940p {cm+0.0001}  3960p {cm-0.0001}  4190p {cm-0.0001}  4210p {cm+5e-05}
+ 4440p {cm+5e-05}  4460p {cm-5e-05}  4690p {cm-5e-05}  4710p {cm+2.5e-05}  4940p {cm+2.5e-05}
+ 4960p {cm-2.5e-05})
vn  sn vss pwl(
+ 0p {cm+0.025}  190p {cm+0.025}  210p {cm-0.025}  440p {cm-0.025}  460p {cm+0.025}
+ 690p {cm+0.025}  710p {cm-0.025}  940p {cm-0.025}  960p {cm+0.025}  1190p {cm+0.025}
+ 1210p {cm-0.0025}  1440p {cm-0.0025}  1460p {cm+0.0025}  1690p {cm+0.0025}  1710p {cm-0.0025}
+ 1940p {cm-0.0025}  1960p {cm+0.0025}  2190p {cm+0.0025}  2210p {cm-0.001}  2440p {cm-0.001}
+ 2460p {cm+0.001}  2690p {cm+0.001}  2710p {cm-0.0005}  2940p {cm-0.0005}  2960p {cm+0.0005}
+ 3190p {cm+0.0005}  3210p {cm-0.00025}  3440p {cm-0.00025}  3460p {cm+0.00025}  3690p {cm+0.00025}
+ 3710p {cm-0.0001}  3940p {cm-0.0001}  3960p {cm+0.0001}  4190p {cm+0.0001}  4210p {cm-5e-05}
+ 4440p {cm-5e-05}  4460p {cm+5e-05}  4690p {cm+5e-05}  4710p {cm-2.5e-05}  4940p {cm-2.5e-05}
+ 4960p {cm+2.5e-05})
rp     sp  inp  1.5k
rn     sn  inn  1.5k
cp     inp vss  9f
cn     inn vss  9f

* ----------------------------------------------------------------------------
* Comparator under test
* ----------------------------------------------------------------------------
vt5    s5  vss {vdd}
vt4    s4  vss 0
vt3    s3  vss 0
vt2    s2  vss 0
vt1    s1  vss 0
vt0    s0  vss 0
rt5    s5  t5   1k
rt4    s4  t4   1k
rt3    s3  t3   1k
rt2    s2  t2   1k
rt1    s1  t1   1k
rt0    s0  t0   1k
xdut   inp inn clk t5 t4 t3 t2 t1 t0 q qb vddcmp vss rx_comparator

* retimer flip-flops as the q and qb loads, clocked half a period later
xloadq  vss vdd ckb q  loadqn  DFFHQNx1_ASAP7_75t_L
xloadqb vss vdd ckb qb loadqbn DFFHQNx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Input capacitance
* ----------------------------------------------------------------------------
* Two more comparators, one held in reset and one in evaluation, take a
* 1 V AC source on inp for the small-signal input capacitance.
vacr   acr   vss dc {cm} ac 1
vacrn  acrn  vss {cm}
vace   ace   vss dc {cm} ac 1
vacen  acen  vss {cm}
vclkr  clkr  vss 0
vclke  clke  vss {vdd}
xcapr  acr acrn clkr t5 t4 t3 t2 t1 t0 qr qbr vdd vss rx_comparator
xcape  ace acen clke t5 t4 t3 t2 t1 t0 qe qbe vdd vss rx_comparator

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Clock edges reach the comparator near 80 ps + 250 ps * n, where n counts
* decisions. Decision n sees the n-th stimulus value.
.control
ac lin 1 1g 1g
let cin_reset_ff = -imag(i(vacr)) / (2 * pi * 1e9) * 1e15
let cin_eval_ff = -imag(i(vace)) / (2 * pi * 1e9) * 1e15
print cin_reset_ff cin_eval_ff

tran 0.5p 5.25n 0 1p
let half = 0.5 * v(vdd)[0]

* clock-to-q at +-50 mV (decisions 3 and 4) and +-5 mV (7 and 8)
meas tran tclk3 when v(clk)=$&half rise=4
meas tran tclk4 when v(clk)=$&half rise=5
meas tran tclk7 when v(clk)=$&half rise=8
meas tran tclk8 when v(clk)=$&half rise=9
meas tran tq3 when v(q)=$&half rise=1 td=750p
meas tran tq4 when v(q)=$&half fall=1 td=1000p
meas tran tq7 when v(q)=$&half rise=1 td=1750p
meas tran tq8 when v(q)=$&half fall=1 td=2000p
let delay_50mv_rise_ps = (tq3 - tclk3) * 1e12
let delay_50mv_fall_ps = (tq4 - tclk4) * 1e12
let delay_5mv_rise_ps = (tq7 - tclk7) * 1e12
let delay_5mv_fall_ps = (tq8 - tclk8) * 1e12
print delay_50mv_rise_ps delay_50mv_fall_ps delay_5mv_rise_ps delay_5mv_fall_ps

* resolution: both signs of a pair must have settled 100 ps after the edge
let amplitude = vector(6)
let amplitude[0] = 2
let amplitude[1] = 1
let amplitude[2] = 0.5
let amplitude[3] = 0.2
let amplitude[4] = 0.1
let amplitude[5] = 0.05
let resolution_mv = 50
let passing = 1
let pair = 0
while pair < 6
  let n = 9 + 2 * pair
  let tpos = tclk3 + (n - 3) * 250e-12 + 100e-12
  let tneg = tpos + 250e-12
  meas tran qpos find v(q) at=$&tpos
  meas tran qneg find v(q) at=$&tneg
  if qpos < half
    let passing = 0
  end
  if qneg > half
    let passing = 0
  end
  if passing > 0
    let resolution_mv = amplitude[pair]
  end
  let pair = pair + 1
end
print resolution_mv

* supply current over eight toggling decisions at 4 GHz
meas tran icmp avg i(vddcmp) from=312p to=2312p
let current_ua = -icmp * 1e6
let power_uw = current_ua * v(vdd)[0]
print current_ua power_uw

* kickback at the inputs through 1.5 kohm, around decision 7 (+5 mV)
let kickp = v(inp) - v(sp)
let kickd = v(inp) - v(inn) - v(sp) + v(sn)
meas tran kickpmax max kickp from=1800p to=1960p
meas tran kickpmin min kickp from=1800p to=1960p
meas tran kickdmax max kickd from=1800p to=1960p
meas tran kickdmin min kickd from=1800p to=1960p
let kick_common_mv = abs(kickpmax) * 1e3
if abs(kickpmin) > abs(kickpmax)
  let kick_common_mv = abs(kickpmin) * 1e3
end
let kick_diff_mv = abs(kickdmax) * 1e3
if abs(kickdmin) > abs(kickdmax)
  let kick_diff_mv = abs(kickdmin) * 1e3
end
print kick_common_mv kick_diff_mv

* clock pin charge on one rising edge, as an equivalent capacitance
meas tran qclk integ i(vclkm) from=1780p to=1860p
let cclk_ff = abs(qclk) / v(vdd)[0] * 1e15
print cclk_ff
rusage time
.endc
.end
