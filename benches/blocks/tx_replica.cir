* tx_replica block testbench, skew and echo residue with the real CTLE, far end at mid
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Supplies and codes
* ----------------------------------------------------------------------------
* zmode = -1 holds txd high and 1 holds it low for the DC levels, 0 runs data
.param zmode=0 stepcode=16 tailcode=8

* The mid-gated stacks leave series nodes floating in some states, and the
* operating point stalls at ff_cold. A 1 Gohm shunt on every node settles them.
* Gear integration is used because trapezoidal steps collapse at ff_cold. The
* 2 ps maximum step carries ss_hot to the end with its matched step code.
.option rshunt=1e9 method=gear
vdd     vdd    0  {vdd}
vddr    vddr   0  {vdd}
vss     vss    0  0
vmid    midraw 0  pwl(0 {vdd} 600p {vdd} 615p 0)
vmidoff midsrc midraw {-vdd*zmode*zmode}
rmid    midsrc mid 1k
vs4     s4 0 {vdd*floor(stepcode/16)}
vs3     s3 0 {vdd*(floor(stepcode/8)-2*floor(stepcode/16))}
vs2     s2 0 {vdd*(floor(stepcode/4)-2*floor(stepcode/8))}
vs1     s1 0 {vdd*(floor(stepcode/2)-2*floor(stepcode/4))}
vs0     s0 0 {vdd*(stepcode-2*floor(stepcode/2))}
rs4     s4 step4 1k
rs3     s3 step3 1k
rs2     s2 step2 1k
rs1     s1 step1 1k
rs0     s0 step0 1k
vt3     t3 0 {vdd*floor(tailcode/8)}
vt2     t2 0 {vdd*(floor(tailcode/4)-2*floor(tailcode/8))}
vt1     t1 0 {vdd*(floor(tailcode/2)-2*floor(tailcode/4))}
vt0     t0 0 {vdd*(tailcode-2*floor(tailcode/2))}
rt3     t3 tail3 1k
rt2     t2 tail2 1k
rt1     t1 tail1 1k
rt0     t0 tail0 1k

* ----------------------------------------------------------------------------
* Serializer predriver stand-in
* ----------------------------------------------------------------------------
* 16 UI idle (mid until 0.6 ns), 8 ones, 8 zeros, then 127 bits of PRBS7
vtxdoff  txdin  txdraw  {-vdd*(zmode-1)*zmode/2}
vtxdboff txdbin txdbraw {vdd*(zmode-1)*zmode/2}
vtxdin   txdraw  0  pwl(
+ 0.0p {vdd} 1000.0p {vdd} 1015.0p 0 1500.0p 0 1515.0p {vdd} 2375.0p {vdd}
+ 2390.0p 0 2437.5p 0 2452.5p {vdd} 2750.0p {vdd} 2765.0p 0 2875.0p 0
+ 2890.0p {vdd} 3125.0p {vdd} 3140.0p 0 3187.5p 0 3202.5p {vdd} 3250.0p {vdd}
+ 3265.0p 0 3312.5p 0 3327.5p {vdd} 3500.0p {vdd} 3515.0p 0 3750.0p 0
+ 3765.0p {vdd} 3875.0p {vdd} 3890.0p 0 3937.5p 0 3952.5p {vdd} 4125.0p {vdd}
+ 4140.0p 0 4187.5p 0 4202.5p {vdd} 4250.0p {vdd} 4265.0p 0 4375.0p 0
+ 4390.0p {vdd} 4500.0p {vdd} 4515.0p 0 4687.5p 0 4702.5p {vdd} 4750.0p {vdd}
+ 4765.0p 0 4812.5p 0 4827.5p {vdd} 4875.0p {vdd} 4890.0p 0 4937.5p 0
+ 4952.5p {vdd} 5062.5p {vdd} 5077.5p 0 5375.0p 0 5390.0p {vdd} 5437.5p {vdd}
+ 5452.5p 0 5500.0p 0 5515.0p {vdd} 5750.0p {vdd} 5765.0p 0 5937.5p 0
+ 5952.5p {vdd} 6125.0p {vdd} 6140.0p 0 6187.5p 0 6202.5p {vdd} 6312.5p {vdd}
+ 6327.5p 0 6375.0p 0 6390.0p {vdd} 6500.0p {vdd} 6515.0p 0 6625.0p 0
+ 6640.0p {vdd} 6687.5p {vdd} 6702.5p 0 6812.5p 0 6827.5p {vdd} 6875.0p {vdd}
+ 6890.0p 0 6937.5p 0 6952.5p {vdd} 7000.0p {vdd} 7015.0p 0 7125.0p 0
+ 7140.0p {vdd} 7187.5p {vdd} 7202.5p 0 7437.5p 0 7452.5p {vdd} 7500.0p {vdd}
+ 7515.0p 0 7625.0p 0 7640.0p {vdd} 7812.5p {vdd} 7827.5p 0 7937.5p 0
+ 7952.5p {vdd} 8000.0p {vdd} 8015.0p 0 8062.5p 0 8077.5p {vdd} 8187.5p {vdd}
+ 8202.5p 0 8250.0p 0 8265.0p {vdd} 8312.5p {vdd} 8327.5p 0 8500.0p 0
+ 8515.0p {vdd} 8562.5p {vdd} 8577.5p 0 8750.0p 0 8765.0p {vdd} 8875.0p {vdd}
+ 8890.0p 0 9000.0p 0 9015.0p {vdd} 9125.0p {vdd} 9140.0p 0 9187.5p 0
+ 9202.5p {vdd} 9250.0p {vdd} 9265.0p 0 9312.5p 0 9327.5p {vdd} 9375.0p {vdd}
+ 9390.0p 0 9437.5p 0 9452.5p {vdd} 9500.0p {vdd} 9515.0p 0)
vtxdbin  txdbraw 0  pwl(
+ 0.0p 0 1000.0p 0 1015.0p {vdd} 1500.0p {vdd} 1515.0p 0 2375.0p 0
+ 2390.0p {vdd} 2437.5p {vdd} 2452.5p 0 2750.0p 0 2765.0p {vdd} 2875.0p {vdd}
+ 2890.0p 0 3125.0p 0 3140.0p {vdd} 3187.5p {vdd} 3202.5p 0 3250.0p 0
+ 3265.0p {vdd} 3312.5p {vdd} 3327.5p 0 3500.0p 0 3515.0p {vdd} 3750.0p {vdd}
+ 3765.0p 0 3875.0p 0 3890.0p {vdd} 3937.5p {vdd} 3952.5p 0 4125.0p 0
+ 4140.0p {vdd} 4187.5p {vdd} 4202.5p 0 4250.0p 0 4265.0p {vdd} 4375.0p {vdd}
+ 4390.0p 0 4500.0p 0 4515.0p {vdd} 4687.5p {vdd} 4702.5p 0 4750.0p 0
+ 4765.0p {vdd} 4812.5p {vdd} 4827.5p 0 4875.0p 0 4890.0p {vdd} 4937.5p {vdd}
+ 4952.5p 0 5062.5p 0 5077.5p {vdd} 5375.0p {vdd} 5390.0p 0 5437.5p 0
+ 5452.5p {vdd} 5500.0p {vdd} 5515.0p 0 5750.0p 0 5765.0p {vdd} 5937.5p {vdd}
+ 5952.5p 0 6125.0p 0 6140.0p {vdd} 6187.5p {vdd} 6202.5p 0 6312.5p 0
+ 6327.5p {vdd} 6375.0p {vdd} 6390.0p 0 6500.0p 0 6515.0p {vdd} 6625.0p {vdd}
+ 6640.0p 0 6687.5p 0 6702.5p {vdd} 6812.5p {vdd} 6827.5p 0 6875.0p 0
+ 6890.0p {vdd} 6937.5p {vdd} 6952.5p 0 7000.0p 0 7015.0p {vdd} 7125.0p {vdd}
+ 7140.0p 0 7187.5p 0 7202.5p {vdd} 7437.5p {vdd} 7452.5p 0 7500.0p 0
+ 7515.0p {vdd} 7625.0p {vdd} 7640.0p 0 7812.5p 0 7827.5p {vdd} 7937.5p {vdd}
+ 7952.5p 0 8000.0p 0 8015.0p {vdd} 8062.5p {vdd} 8077.5p 0 8187.5p 0
+ 8202.5p {vdd} 8250.0p {vdd} 8265.0p 0 8312.5p 0 8327.5p {vdd} 8500.0p {vdd}
+ 8515.0p 0 8562.5p 0 8577.5p {vdd} 8750.0p {vdd} 8765.0p 0 8875.0p 0
+ 8890.0p {vdd} 9000.0p {vdd} 9015.0p 0 9125.0p 0 9140.0p {vdd} 9187.5p {vdd}
+ 9202.5p 0 9250.0p 0 9265.0p {vdd} 9312.5p {vdd} 9327.5p 0 9375.0p 0
+ 9390.0p {vdd} 9437.5p {vdd} 9452.5p 0 9500.0p 0 9515.0p {vdd})
xpre    vss vdd txdin  txd  INVx4_ASAP7_75t_L
xpreb   vss vdd txdbin txdb INVx4_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Driver, line and far end idle at mid level
* ----------------------------------------------------------------------------
xdrv    txd txdb mid pad vdd vss tx_driver
cpad    pad    0  {150f*cap_scale}
tline   pad 0 far 0 z0=50 td=156p
cfar    far    0  {150f*cap_scale}
rfar    far    farmid 50
vfarmid farmid 0  {vdd/2}

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
xdut    txd txdb mid step4 step3 step2 step1 step0 tail3 tail2 tail1 tail0 ref vddr vss tx_replica

* ----------------------------------------------------------------------------
* CTLE on pad and ref, 5 fF of DAC and comparator inputs on each output
* ----------------------------------------------------------------------------
xctle   pad ref txd cal mid peak1 peak0 outp outn vdd vss rx_ctle
vcal    cal    0  0
vpeak1  peak1  0  {vdd}
vpeak0  peak0  0  0
cwref   ref    0  {0.15f*cap_scale*wire_scale}
cloadp  outp   0  {5f*cap_scale}
cloadn  outn   0  {5f*cap_scale}

.tran 0.5p 9937.5p 0 2p

.control
set noaskquit
foreach code 0 16 31
  alterparam stepcode=$code
  alterparam zmode=-1
  reset
  op
  let high = v(ref)
  let padhigh = v(pad)
  set high_$code = "$&high"
  set padhigh_$code = "$&padhigh"
  alterparam zmode=1
  reset
  op
  let low = v(ref)
  let padlow = v(pad)
  set low_$code = "$&low"
  set padlow_$code = "$&padlow"
end

* step code whose ref step matches the pad step, as echo calibration would
* find it, linear between the codes measured
let padstep = $padhigh_16 - $padlow_16
let step0 = $high_0 - $low_0
let step16 = $high_16 - $low_16
let step31 = $high_31 - $low_31
if padstep < step16
  let matched = floor(16*(padstep - step0)/(step16 - step0) + 0.5)
else
  let matched = floor(16 + 15*(padstep - step16)/(step31 - step16) + 0.5)
end
if matched < 0
  let matched = 0
end
if matched > 31
  let matched = 31
end
set matched = "$&matched"
echo "step_matched = $&matched"
echo "pad_step = $&padstep"
alterparam stepcode=$matched
alterparam zmode=0
reset
run
let vsup = v(vdd)[0]
meas tran ref_mid  avg v(ref) from=400p to=590p
meas tran ivddr_prbs avg i(vddr) from=2000.0p to=9937.5p
meas tran ivddr_mid  avg i(vddr) from=300p to=590p
let v50 = vsup/2
meas tran tpad_r when v(pad)=v50 rise=1 from=990p
meas tran tref_r when v(ref)=v50 rise=1 from=990p
meas tran tpad_f when v(pad)=v50 fall=1 from=1490p
meas tran tref_f when v(ref)=v50 fall=1 from=1490p
meas tran ttxd_r when v(txd)=v50 rise=1 from=990p
let skew_rise = tref_r - tpad_r
let skew_fall = tref_f - tpad_f
let delay = tpad_r - 1000p
let power_prbs = -ivddr_prbs*vsup
let power_mid = -ivddr_mid*vsup
let step_16 = $high_16 - $low_16
let trim_low = ($high_0 - $low_0)/step_16 - 1
let trim_high = ($high_31 - $low_31)/step_16 - 1
echo "ref_high = $high_16"
echo "ref_low = $low_16"
echo "ref_mid = $&ref_mid"
echo "ref_step = $&step_16"
echo "trim_code0 = $&trim_low"
echo "trim_code31 = $&trim_high"
echo "skew_rise = $&skew_rise"
echo "skew_fall = $&skew_fall"
echo "delay_pad = $&delay"
echo "power_prbs = $&power_prbs"
echo "power_mid = $&power_mid"
set delay = "$&delay"

* residue of pad - ref at mid-UI, and at the CTLE output over the UI after
* each pad crossing, means removed as the AC coupling does
linearize v(pad) v(ref) v(outp) v(outn)
let diff = v(pad) - v(ref)
let out = v(outp) - v(outn)
let tstep = time[1] - time[0]
let nres = 126
foreach phase 20 30 40 50 60 70 80
  let k = 0
  let ssum = 0
  let osum = 0
  let smax = -1
  let smin = 1
  let omax = -1
  let omin = 1
  while k < nres
    let tsample = 2000.00p + k*62.50p + $delay + 62.5p*$phase/100
    let index = floor(tsample/tstep + 0.5)
    let value = diff[index]
    let ovalue = out[index]
    let ssum = ssum + value
    let osum = osum + ovalue
    if value > smax
      let smax = value
    end
    if value < smin
      let smin = value
    end
    if ovalue > omax
      let omax = ovalue
    end
    if ovalue < omin
      let omin = ovalue
    end
    let k = k + 1
  end
  let smean = ssum/nres
  let omean = osum/nres
  let sworst = smax - smean
  if smean - smin > sworst
    let sworst = smean - smin
  end
  let oworst = omax - omean
  if omean - omin > oworst
    let oworst = omean - omin
  end
  echo "residue_pad_ref_$phase = $&sworst"
  echo "residue_ctle_$phase = $&oworst"
end
rusage trantime
.endc
.end
