* tx_replica block testbench: step shape, skew and echo residue with the real CTLE and line
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Supplies and codes
* ----------------------------------------------------------------------------
* zmode = -1 holds txd high and 1 holds it low for the DC levels, 0 runs data.
* The codes are those that fit the pad's own step best at tt.
.param zmode=0 stepcode=17 fastgain=12 fasttime=2 slowgain=9 slowtime=3 tapcode=1 skewrise=3 skewfall=3
.csparam stepset={stepcode} tapset={tapcode}

* The mid-gated stacks leave series nodes floating in some states, and the
* operating point stalls at ff_cold. A 1 Gohm shunt on every node settles them.
* Gear integration is used because trapezoidal steps collapse at ff_cold.
.option rshunt=1e9 method=gear
vdd     vdd    0  {vdd}
vddr    vddr   0  {vdd}
vss     vss    0  0
vmid    mid    0  0
vstep4 step4 0 {vdd*(floor(stepcode/16)-2*floor(stepcode/32))}
vstep3 step3 0 {vdd*(floor(stepcode/8)-2*floor(stepcode/16))}
vstep2 step2 0 {vdd*(floor(stepcode/4)-2*floor(stepcode/8))}
vstep1 step1 0 {vdd*(floor(stepcode/2)-2*floor(stepcode/4))}
vstep0 step0 0 {vdd*(floor(stepcode/1)-2*floor(stepcode/2))}
vfastgain3 fastgain3 0 {vdd*(floor(fastgain/8)-2*floor(fastgain/16))}
vfastgain2 fastgain2 0 {vdd*(floor(fastgain/4)-2*floor(fastgain/8))}
vfastgain1 fastgain1 0 {vdd*(floor(fastgain/2)-2*floor(fastgain/4))}
vfastgain0 fastgain0 0 {vdd*(floor(fastgain/1)-2*floor(fastgain/2))}
vfasttime2 fasttime2 0 {vdd*(floor(fasttime/4)-2*floor(fasttime/8))}
vfasttime1 fasttime1 0 {vdd*(floor(fasttime/2)-2*floor(fasttime/4))}
vfasttime0 fasttime0 0 {vdd*(floor(fasttime/1)-2*floor(fasttime/2))}
vslowgain3 slowgain3 0 {vdd*(floor(slowgain/8)-2*floor(slowgain/16))}
vslowgain2 slowgain2 0 {vdd*(floor(slowgain/4)-2*floor(slowgain/8))}
vslowgain1 slowgain1 0 {vdd*(floor(slowgain/2)-2*floor(slowgain/4))}
vslowgain0 slowgain0 0 {vdd*(floor(slowgain/1)-2*floor(slowgain/2))}
vslowtime2 slowtime2 0 {vdd*(floor(slowtime/4)-2*floor(slowtime/8))}
vslowtime1 slowtime1 0 {vdd*(floor(slowtime/2)-2*floor(slowtime/4))}
vslowtime0 slowtime0 0 {vdd*(floor(slowtime/1)-2*floor(slowtime/2))}
vtap2 tap2 0 {vdd*(floor(tapcode/4)-2*floor(tapcode/8))}
vtap1 tap1 0 {vdd*(floor(tapcode/2)-2*floor(tapcode/4))}
vtap0 tap0 0 {vdd*(floor(tapcode/1)-2*floor(tapcode/2))}
vskewrise2 skewrise2 0 {vdd*(floor(skewrise/4)-2*floor(skewrise/8))}
vskewrise1 skewrise1 0 {vdd*(floor(skewrise/2)-2*floor(skewrise/4))}
vskewrise0 skewrise0 0 {vdd*(floor(skewrise/1)-2*floor(skewrise/2))}
vskewfall2 skewfall2 0 {vdd*(floor(skewfall/4)-2*floor(skewfall/8))}
vskewfall1 skewfall1 0 {vdd*(floor(skewfall/2)-2*floor(skewfall/4))}
vskewfall0 skewfall0 0 {vdd*(floor(skewfall/1)-2*floor(skewfall/2))}

* ----------------------------------------------------------------------------
* Serializer predriver stand-ins
* ----------------------------------------------------------------------------
* txd low from the operating point, high from 0.5 ns to 5 ns,
* then 127 bits of PRBS7 from 9.5 ns. txlate5 and txlate6 are
* the same bits 5 and 6 UI later.
vtxdoff  txdin  txdraw  {-vdd*(zmode-1)*zmode/2}
vtxdboff txdbin txdbraw {vdd*(zmode-1)*zmode/2}
vlate5off late5in late5raw {-vdd*(zmode-1)*zmode/2}
vlate6off late6in late6raw {-vdd*(zmode-1)*zmode/2}
*@nrz vtxdin txdraw 0 high=0 low={vdd} edge=15p decimals=1
*@bits bits=0,1*9,0*9 at=0 ui=500p
*@bits bits=prbs7 count=127 at=9500p ui=62.5p
*@nrz vtxdbin txdbraw 0 high={vdd} low=0 edge=15p decimals=1
*@bits bits=0,1*9,0*9 at=0 ui=500p
*@bits bits=prbs7 count=127 at=9500p ui=62.5p
*@nrz vlate5in late5raw 0 high=0 low={vdd} edge=15p decimals=1 suffix=td=312.5p
*@bits bits=0,1*9,0*9 at=0 ui=500p
*@bits bits=prbs7 count=127 at=9500p ui=62.5p
*@nrz vlate6in late6raw 0 high=0 low={vdd} edge=15p decimals=1 suffix=td=375.0p
*@bits bits=0,1*9,0*9 at=0 ui=500p
*@bits bits=prbs7 count=127 at=9500p ui=62.5p
xpre    vss vdd txdin   txd     INVx4_ASAP7_75t_L
xpreb   vss vdd txdbin  txdb    INVx4_ASAP7_75t_L
xpre5   vss vdd late5in txlate5 INVx4_ASAP7_75t_L
xpre6   vss vdd late6in txlate6 INVx4_ASAP7_75t_L
cwtxl5  txlate5 0 {0.15f*cap_scale*wire_scale}
cwtxl6  txlate6 0 {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Driver, line and far end idle at mid level
* ----------------------------------------------------------------------------
xdrv    txd txdb mid pad vdd vss tx_driver
cpad    pad    0  {150f*cap_scale}
xline   pad far an af bn bf channel
vfar    far_src 0 {vdd/2}
rfar    far_src far 50
cfar    far 0 {150f*cap_scale}
van     an_src 0 {vdd/2}
ran     an_src an 50
can     an 0 {150f*cap_scale}
vaf     af_src 0 {vdd/2}
raf     af_src af 50
caf     af 0 {150f*cap_scale}
vbn     bn_src 0 {vdd/2}
rbn     bn_src bn 50
cbn     bn 0 {150f*cap_scale}
vbf     bf_src 0 {vdd/2}
rbf     bf_src bf 50
cbf     bf 0 {150f*cap_scale}

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
xdut    txd txdb txlate5 txlate6 mid step4 step3 step2 step1 step0 fastgain3 fastgain2
+       fastgain1 fastgain0 fasttime2 fasttime1 fasttime0 slowgain3 slowgain2 slowgain1
+       slowgain0 slowtime2 slowtime1 slowtime0 tap2 tap1 tap0 skewrise2 skewrise1
+       skewrise0 skewfall2 skewfall1 skewfall0 ref vddr vss tx_replica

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

.tran 0.5p 17687.5p 0 2p


.control
set noaskquit

* DC levels at the set codes and at step codes 0 and 31, the pad alongside
set code = "$&stepset"
alterparam zmode=-1
reset
op
let high = v(ref)
let padhigh = v(pad)
set high_set = "$&high"
set padhigh_set = "$&padhigh"
alterparam zmode=1
reset
op
let low = v(ref)
let padlow = v(pad)
set low_set = "$&low"
set padlow_set = "$&padlow"
foreach step 0 31
  alterparam stepcode=$step
  alterparam zmode=-1
  reset
  op
  let high = v(ref)
  set high_$step = "$&high"
  alterparam zmode=1
  reset
  op
  let low = v(ref)
  set low_$step = "$&low"
end
alterparam stepcode=$code
alterparam zmode=0
reset
run

let vsup = v(vdd)[0]
let v50 = vsup/2
let pad_step = $padhigh_set - $padlow_set
let ref_step = $high_set - $low_set
let trim_low = ($high_0 - $low_0)/ref_step - 1
let trim_high = ($high_31 - $low_31)/ref_step - 1
let pad_dc = pad_step/vsup
let ref_dc = ref_step/vsup
let ref_dc0 = ($high_0 - $low_0)/vsup
let ref_dc31 = ($high_31 - $low_31)/vsup
echo "pad_step = $&pad_step"
echo "ref_step = $&ref_step"
echo "pad_dc = $&pad_dc"
echo "ref_dc = $&ref_dc"
echo "ref_dc_code0 = $&ref_dc0"
echo "ref_dc_code31 = $&ref_dc31"
echo "trim_code0 = $&trim_low"
echo "trim_code31 = $&trim_high"

* edges and delay of the tap halves against the replica's own output stage
meas tran tpad_r when v(pad)=v50 rise=1 from=500.0p
meas tran tref_r when v(ref)=v50 rise=1 from=500.0p
meas tran tpad_f when v(pad)=v50 fall=1 from=5000.0p
meas tran tref_f when v(ref)=v50 fall=1 from=5000.0p
meas tran ttxd_r when v(txd)=v50 rise=1 from=500.0p
meas tran tmain_r when v(xdut.drainup)=v50 rise=1 from=500.0p
let skew_rise = tref_r - tpad_r
let skew_fall = tref_f - tpad_f
let delay_pad = tpad_r - ttxd_r
let delay_main = tmain_r - ttxd_r
echo "skew_rise = $&skew_rise"
echo "skew_fall = $&skew_fall"
echo "delay_pad = $&delay_pad"
echo "delay_main = $&delay_main"
* the tap's largest pair toggles only from tap code 4
if tapset ge 4
  meas tran tl5_r when v(txlate5)=v50 rise=1 from=812.5p
  meas tran tl6_r when v(txlate6)=v50 rise=1 from=875.0p
  meas tran ttap5 when v(xdut.tap5o2)=v50 fall=1 from=812.5p
  meas tran ttap6 when v(xdut.tap6o2)=v50 rise=1 from=875.0p
  let delay_tap5 = ttap5 - tl5_r
  let delay_tap6 = ttap6 - tl6_r
  echo "delay_tap5 = $&delay_tap5"
  echo "delay_tap6 = $&delay_tap6"
end

* step shape after the pad's own crossing, as a fraction of the supply
meas tran pad_pre_r find v(pad) at=500.0p
meas tran ref_pre_r find v(ref) at=500.0p
meas tran pad_pre_f find v(pad) at=5000.0p
meas tran ref_pre_f find v(ref) at=5000.0p
set labels = ( ui05 ui15 ui25 ui50 ui100 ui200 ui640 )
compose moments values 0.5 1.5 2.5 5 10 20 64
let index = 0
foreach label $labels
  let at = tpad_r + moments[index]*62.5p
  meas tran pad_at find v(pad) at=$&at
  meas tran ref_at find v(ref) at=$&at
  let pad_rise = (pad_at - pad_pre_r)/vsup
  let ref_rise = (ref_at - ref_pre_r)/vsup
  let at = tpad_f + moments[index]*62.5p
  meas tran pad_at find v(pad) at=$&at
  meas tran ref_at find v(ref) at=$&at
  let pad_fall = (pad_pre_f - pad_at)/vsup
  let ref_fall = (ref_pre_f - ref_at)/vsup
  echo "shape_pad_rise_$label = $&pad_rise"
  echo "shape_ref_rise_$label = $&ref_rise"
  echo "shape_pad_fall_$label = $&pad_fall"
  echo "shape_ref_fall_$label = $&ref_fall"
  let index = index + 1
end

* supply of the replica over the PRBS bits
meas tran ivddr_prbs avg i(vddr) from=9500.0p to=17687.5p
let power_prbs = -ivddr_prbs*vsup
echo "power_prbs = $&power_prbs"

* residue of pad - ref and at the CTLE output over the UI after each pad
* crossing, means removed as the AC coupling does
meas tran tpad_first when v(pad)=v50 cross=1 from=9500.0p
let delay = tpad_first - 9500.0p
set delay = "$&delay"
linearize v(pad) v(ref) v(outp) v(outn)
let diff = v(pad) - v(ref)
let out = v(outp) - v(outn)
let tstep = time[1] - time[0]
let nres = 126
let worst = 0
foreach phase 20 30 40 50 60 70 80
  let k = 0
  let ssum = 0
  let osum = 0
  let smax = -1
  let smin = 1
  let omax = -1
  let omin = 1
  while k < nres
    let tsample = 9500.0p + k*62.50p + $delay + 62.5p*$phase/100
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
