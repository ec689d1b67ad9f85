rx_cmp_trim : comparator threshold against trim code
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Each comparator gets its own differential input around a 0.5 V common mode,
* through 1.5 kohm per side into 9 fF, its own kit-inverter clock driver and
* its own trim code through 1 kohm.
.param cm=0.5
.param v0=0 v1=0 v2=0 v3=0 v4=0 v5=0
.param c0=0 c1=16 c2=31 c3=32 c4=33 c5=63

vdd    vdd    0 {vdd}
vss    vss    0 0
vddcmp vddcmp 0 {vdd}
vck    ckraw  0 pulse(0 {vdd} 50p 15p 15p 110p 250p)

.subckt harness ckraw vddcmp vdd vss vdiff=0 code=32
vp   sp  vss {cm+vdiff/2}
vn   sn  vss {cm-vdiff/2}
rp   sp  inp  1.5k
rn   sn  inn  1.5k
cp   inp vss  9f
cn   inn vss  9f
xck1 vss vdd ckraw ckb INVx1_ASAP7_75t_L
xck2 vss vdd ckb   clk INVx1_ASAP7_75t_L
cck  clk vss  3f
v5   s5  vss {vdd*floor(code/32)}
v4   s4  vss {vdd*(floor(code/16)-2*floor(code/32))}
v3   s3  vss {vdd*(floor(code/8)-2*floor(code/16))}
v2   s2  vss {vdd*(floor(code/4)-2*floor(code/8))}
v1   s1  vss {vdd*(floor(code/2)-2*floor(code/4))}
v0   s0  vss {vdd*(code-2*floor(code/2))}
r5   s5  t5   1k
r4   s4  t4   1k
r3   s3  t3   1k
r2   s2  t2   1k
r1   s1  t1   1k
r0   s0  t0   1k
xcmp inp inn clk t5 t4 t3 t2 t1 t0 q qb vddcmp vss rx_comparator
* a retimer flip-flop D pin with its wire on each output
cq   q   vss  0.5f
cqb  qb  vss  0.5f
.ends harness

xc0 ckraw vddcmp vdd vss harness vdiff={v0} code={c0}
xc1 ckraw vddcmp vdd vss harness vdiff={v1} code={c1}
xc2 ckraw vddcmp vdd vss harness vdiff={v2} code={c2}
xc3 ckraw vddcmp vdd vss harness vdiff={v3} code={c3}
xc4 ckraw vddcmp vdd vss harness vdiff={v4} code={c4}
xc5 ckraw vddcmp vdd vss harness vdiff={v5} code={c5}

* Nodes left nearly floating by -40 C leakage stop the operating point
* without a 1 Gohm shunt.
.options rshunt=1e9

* ----------------------------------------------------------------------------
* Threshold search
* ----------------------------------------------------------------------------
* Bisection on the DC input of every comparator at once, 11 halvings of
* +-80 mV. The second decision, at the clock edge near 312 ps, is read at 450 ps.
.control
let lo = vector(6) * 0 - 0.08
let hi = vector(6) * 0 + 0.08
let step = 0
while step < 11
  let mid = (lo + hi) / 2
  let k = 0
  while k < 6
    let m = mid[k]
    alterparam v$&k = $&m
    let k = k + 1
  end
  reset
  tran 1p 460p 0 1p
  meas tran q0 find v(xc0.q) at=450p
  meas tran q1 find v(xc1.q) at=450p
  meas tran q2 find v(xc2.q) at=450p
  meas tran q3 find v(xc3.q) at=450p
  meas tran q4 find v(xc4.q) at=450p
  meas tran q5 find v(xc5.q) at=450p
  let qs = vector(6)
  let qs[0] = q0
  let qs[1] = q1
  let qs[2] = q2
  let qs[3] = q3
  let qs[4] = q4
  let qs[5] = q5
  let k = 0
  while k < 6
    if qs[k] > 0.35
      let hi[k] = mid[k]
    else
      let lo[k] = mid[k]
    end
    let k = k + 1
  end
  destroy all
  let step = step + 1
end

let vos = (lo + hi) / 2 * 1000
let t0 = vos[0]
let t16 = vos[1]
let t31 = vos[2]
let t32 = vos[3]
let t33 = vos[4]
let t63 = vos[5]
let below = t32 - t31
let above = t33 - t32
echo "offset_code32_mv = $&t32"
echo "threshold_code0_mv = $&t0"
echo "threshold_code16_mv = $&t16"
echo "threshold_code31_mv = $&t31"
echo "threshold_code33_mv = $&t33"
echo "threshold_code63_mv = $&t63"
echo "step_31_32_mv = $&below"
echo "step_32_33_mv = $&above"
rusage time
.endc
.end
