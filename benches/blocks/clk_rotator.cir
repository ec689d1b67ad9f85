clk_rotator: rck_0 delay over all 128 codes, stepped once per cycle
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* clk_rotator.cir : stepped code sweep of the phase rotator
* ----------------------------------------------------------------------------

* The code counts up by one every step, and a step is one period plus one
* ideal code step long, so each code change stays at the same phase of
* rck_0 (mid-way between register edges).
.param period = 250p
.param step   = {period + period/128}
.param settle = 1.115n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsupply vdd      0 {vdd}
vdriver vdd_bench 0 {vdd}
vground vss      0 0

* ----------------------------------------------------------------------------
* Quadrature clocks through kit inverters
* ----------------------------------------------------------------------------
vsrc0   src0   0 pulse({vdd} 0 100p   15p 15p 110p {period})
vsrc90  src90  0 pulse({vdd} 0 162.5p 15p 15p 110p {period})
vsrc180 src180 0 pulse({vdd} 0 225p   15p 15p 110p {period})
vsrc270 src270 0 pulse({vdd} 0 287.5p 15p 15p 110p {period})
xdrv0   vss vdd_bench src0   ck4_0   INVx2_ASAP7_75t_L
xdrv90  vss vdd_bench src90  ck4_90  INVx2_ASAP7_75t_L
xdrv180 vss vdd_bench src180 ck4_180 INVx2_ASAP7_75t_L
xdrv270 vss vdd_bench src270 ck4_270 INVx2_ASAP7_75t_L
cspine0   ck4_0   vss {3f*cap_scale*wire_scale}
cspine90  ck4_90  vss {3f*cap_scale*wire_scale}
cspine180 ck4_180 vss {3f*cap_scale*wire_scale}
cspine270 ck4_270 vss {3f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Code counter through 1 kohm
* ----------------------------------------------------------------------------
vbit0 bit0 0 pulse(0 {vdd} {settle}          10p 10p {step-10p}    {2*step})
vbit1 bit1 0 pulse(0 {vdd} {settle+step}     10p 10p {2*step-10p}  {4*step})
vbit2 bit2 0 pulse(0 {vdd} {settle+3*step}   10p 10p {4*step-10p}  {8*step})
vbit3 bit3 0 pulse(0 {vdd} {settle+7*step}   10p 10p {8*step-10p}  {16*step})
vbit4 bit4 0 pulse(0 {vdd} {settle+15*step}  10p 10p {16*step-10p} {32*step})
vbit5 bit5 0 pulse(0 {vdd} {settle+31*step}  10p 10p {32*step-10p} {64*step})
vbit6 bit6 0 pulse(0 {vdd} {settle+63*step}  10p 10p {64*step-10p} {128*step})
rbit0 bit0 rot0 1k
rbit1 bit1 rot1 1k
rbit2 bit2 rot2 1k
rbit3 bit3 rot3 1k
rbit4 bit4 rot4 1k
rbit5 bit5 rot5 1k
rbit6 bit6 rot6 1k
rload vdd load 1k

* ----------------------------------------------------------------------------
* Rotator and its loads
* ----------------------------------------------------------------------------
xrot ck4_0 ck4_90 ck4_180 ck4_270 rot6 rot5 rot4 rot3 rot2 rot1 rot0 load
+ rck_0 rck_90 rck_180 rck_270 vdd vss clk_rotator

* comparator clock 3 fF, retimer 3 fF, spine 3 fF
cload0   rck_0   vss {6f + 3f*cap_scale*wire_scale}
cload90  rck_90  vss {6f + 3f*cap_scale*wire_scale}
cload180 rck_180 vss {6f + 3f*cap_scale*wire_scale}
cload270 rck_270 vss {6f + 3f*cap_scale*wire_scale}

.tran 1p 34.6n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
run
let settle = 1.115e-9
let period = 250e-12
let codes  = 128
meas tran supply find v(vdd) at=1n
let half = supply/2

* rising edges of ck4_0 and rck_0
let edges = 135
let clock = vector(edges)
let rotated = vector(edges)
let n = 1
while n <= edges
  meas tran tclk when v(ck4_0)=$&half rise=$&n
  meas tran trck when v(rck_0)=$&half rise=$&n
  let clock[n-1] = tclk
  let rotated[n-1] = trck
  let n = n + 1
end

* the first rck_0 edge after the first code change still carries code 0
let first = 0
let n = edges - 1
while n >= 0
  if rotated[n] > settle
    let first = n
  end
  let n = n - 1
end
let base = 0
let n = 0
while n < edges
  if clock[n] < rotated[first]
    let base = n
  end
  let n = n + 1
end

* delay per code, code 128 is code 0 one period later
let delay = vector(codes + 1)
let k = 0
while k <= codes
  let delay[k] = rotated[first + k] - clock[base + k]
  let k = k + 1
end

let step_max = 0
let step_min = 1
let inl_max = 0
let slope = (delay[codes] - delay[0])/codes
let k = 0
while k < codes
  let d = delay[k+1] - delay[k]
  if d > step_max
    let step_max = d
  end
  if d < step_min
    let step_min = d
  end
  let error = abs(delay[k] - delay[0] - k*slope)
  if error > inl_max
    let inl_max = error
  end
  let k = k + 1
end

let k = 0
while k <= codes
  let ps = delay[k]*1e12
  echo "delay_code$&k = $&ps"
  let k = k + 1
end

* duty and supply at code 0 and over the sweep
let before = rotated[first-1]
meas tran fall0 when v(rck_0)=$&half fall=1 td=$&before
let duty = (fall0 - before)/(rotated[first] - before)
let stop = rotated[first + codes]
let start = rotated[first]
meas tran current avg i(vsupply) from=$&start to=$&stop
let step_max_ps = step_max*1e12
let step_min_ps = step_min*1e12
let inl_ps = inl_max*1e12
let span_ps = (delay[codes] - delay[0])*1e12
let insertion_ps = delay[0]*1e12
let monotonic = step_min gt 0
let codes_measured = codes
let duty_rck0 = duty
let supply_ua = -current*1e6
let power_uw = -current*supply*1e6
print insertion_ps span_ps step_max_ps step_min_ps monotonic codes_measured inl_ps duty_rck0 supply_ua power_uw
rusage time
.endc

.end
