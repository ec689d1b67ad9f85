* tx_replica echo tail, deviation of ref after one local step for each tail code
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Supply, codes and one rising local bit at 200 ps
* ----------------------------------------------------------------------------
.param tailcode=8
vdd     vdd    0  {vdd}
vss     vss    0  0
vmid    mid    0  0
vtxdin  txdin  0  pwl(0 {vdd} 200p {vdd} 215p 0)
vtxdbin txdbin 0  pwl(0 0 200p 0 215p {vdd})
xpre    vss vdd txdin  txd  INVx2_ASAP7_75t_L
xpreb   vss vdd txdbin txdb INVx2_ASAP7_75t_L
vs4     s4 0 {vdd}
rs4     s4 step4 1k
rs3     0  step3 1k
rs2     0  step2 1k
rs1     0  step1 1k
rs0     0  step0 1k
vt3     t3 0 {vdd*floor(tailcode/8)}
vt2     t2 0 {vdd*(floor(tailcode/4)-2*floor(tailcode/8))}
vt1     t1 0 {vdd*(floor(tailcode/2)-2*floor(tailcode/4))}
vt0     t0 0 {vdd*(tailcode-2*floor(tailcode/2))}
rt3     t3 tail3 1k
rt2     t2 tail2 1k
rt1     t1 tail1 1k
rt0     t0 tail0 1k

* ----------------------------------------------------------------------------
* Replica with the CTLE input network on ref
* ----------------------------------------------------------------------------
xdut    txd txdb mid step4 step3 step2 step1 step0 tail3 tail2 tail1 tail0 ref vdd vss tx_replica
vbias   bias   0  0.45
cacr    ref    refin {1p*cap_scale}
cinr    refin  0     {5f*cap_scale}
rinr    refin  bias  {20k*res_scale}

.tran 0.5p 2200p

.control
set noaskquit
foreach code 0 4 8 12 1 2 3
  alterparam tailcode=$code
  reset
  run
  meas tran settled avg v(ref) from=2100p to=2200p
  meas tran early find v(ref) at=260p
  let deviation = early - settled
  let target = settled + deviation/2.718
  if deviation > 0
    meas tran tdecay when v(ref)=target fall=1 from=260p
  else
    meas tran tdecay when v(ref)=target rise=1 from=260p
  end
  let tau = tdecay - 260p
  echo "tail_dev_$code = $&deviation"
  echo "tail_tau_$code = $&tau"
end
rusage trantime
.endc
.end
