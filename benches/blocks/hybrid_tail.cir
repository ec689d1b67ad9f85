* tx_replica terms: ref after one local step at each gain and time code
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Supply, codes and one rising local bit at 200 ps
* ----------------------------------------------------------------------------
.param stepcode=16 fastgain=8 fasttime=4 slowgain=8 slowtime=4 tapcode=0 skewrise=4 skewfall=4
.option rshunt=1e9 method=gear
vdd     vdd    0  {vdd}
vss     vss    0  0
vmid    mid    0  0
vtxdin  txdin  0  pwl(0 {vdd} 200p {vdd} 215p 0)
vtxdbin txdbin 0  pwl(0 0 200p 0 215p {vdd})
xpre    vss vdd txdin  txd  INVx2_ASAP7_75t_L
xpreb   vss vdd txdbin txdb INVx2_ASAP7_75t_L
* the late bits stay low, as in a long run of zeros before the step
vlate5  txlate5 0 0
vlate6  txlate6 0 0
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
* Replica with the CTLE input network on ref
* ----------------------------------------------------------------------------
xdut    txd txdb txlate5 txlate6 mid step4 step3 step2 step1 step0 fastgain3 fastgain2
+       fastgain1 fastgain0 fasttime2 fasttime1 fasttime0 slowgain3 slowgain2 slowgain1
+       slowgain0 slowtime2 slowtime1 slowtime0 tap2 tap1 tap0 skewrise2 skewrise1
+       skewrise0 skewfall2 skewfall1 skewfall0 ref vdd vss tx_replica
vbias   bias   0  0.45
cacr    ref    refin {32f*cap_scale}
cinr    refin  0     {5f*cap_scale}
rinr    refin  bias  {15k*res_scale}

.tran 0.5p 4200p 0 2p

.control
set noaskquit
* ref after the step as a fraction of the supply, at 0.5, 5 and 20 UI after
* the 215 ps input edge; the fast term shows at 0.5 UI, the slow one at 20 UI
let vsup = 0
foreach field 0 1
  foreach code 0 5 10 15
    if $field eq 0
      alterparam fastgain=$code
      alterparam slowgain=8
    else
      alterparam fastgain=8
      alterparam slowgain=$code
    end
    reset
    run
    let vsup = v(vdd)[0]
    meas tran pre find v(ref) at=200p
    meas tran early find v(ref) at=268p
    meas tran middle find v(ref) at=550p
    meas tran late find v(ref) at=1487p
    meas tran settled find v(ref) at=4200p
    let early = (early - pre)/vsup
    let middle = (middle - pre)/vsup
    let late = (late - pre)/vsup
    let settled = (settled - pre)/vsup
    if $field eq 0
      echo "fast_{$code}_early = $&early"
      echo "fast_{$code}_middle = $&middle"
    else
      echo "slow_{$code}_middle = $&middle"
      echo "slow_{$code}_late = $&late"
    end
    echo "settled_{$field}_$code = $&settled"
  end
end
rusage trantime
.endc
.end
