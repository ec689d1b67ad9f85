* tx_driver block testbench
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Supply and codes
* ----------------------------------------------------------------------------
vdd     vdd    0  {vdd}
vss     vss    0  0
vmid    midraw 0  pwl(0 {vdd} 600p {vdd} 615p 0)
vmidoff midsrc midraw {-vdd*zmode*zmode}
rmid    midsrc mid 1k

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

* zmode = -1 holds the driver up and 1 holds it down for the impedance test, with
* the far source set so that the pad sits at vdd/2
.param zmode=0

* ----------------------------------------------------------------------------
* Driver into a matched line, far end idle at mid level
* ----------------------------------------------------------------------------
xdut    txd txdb mid pad vdd vss tx_driver
cpad    pad    0  {150f*cap_scale}
tline   pad 0 far 0 z0=50 td=156p
cfar    far    0  {150f*cap_scale}
rfar    far    farmid 50
vfarmid farmid farsweep {vdd/2*(1+zmode)}
vsweep  farsweep 0 0

.tran 0.5p 9937.5p

.control
set noaskquit
alterparam zmode=-1
reset
dc vsweep -0.01 0.01 0.02
let zup = (v(pad)[1] - v(pad)[0]) / abs(i(vsweep)[1] - i(vsweep)[0])
let padup = v(pad)[0]
set zout_up = "$&zup"
alterparam zmode=1
reset
dc vsweep -0.01 0.01 0.02
let zdn = (v(pad)[1] - v(pad)[0]) / abs(i(vsweep)[1] - i(vsweep)[0])
let paddn = v(pad)[0]
set zout_down = "$&zdn"
alterparam zmode=0
reset
run
meas tran pad_mid   avg v(pad) from=400p to=590p
meas tran pad_high  avg v(pad) from=1400p to=1490p
meas tran pad_low   avg v(pad) from=1900p to=1990p
let lo = pad_low
let vhalf = 0.5*v(vdd)[0]
let hi = pad_high
let v20 = lo + 0.2*(hi - lo)
let v80 = lo + 0.8*(hi - lo)
let v50 = lo + 0.5*(hi - lo)
meas tran t20r when v(pad)=v20 rise=1 from=990p
meas tran t80r when v(pad)=v80 rise=1 from=990p
meas tran t80f when v(pad)=v80 fall=1 from=1490p
meas tran t20f when v(pad)=v20 fall=1 from=1490p
meas tran tdr trig v(txd) val=vhalf rise=1 from=990p targ v(pad) val=v50 rise=1 from=990p
meas tran tdf trig v(txd) val=vhalf fall=1 from=1490p targ v(pad) val=v50 fall=1 from=1490p
meas tran ivdd_prbs avg i(vdd) from=2000p to=9937.5p
meas tran ivdd_mid  avg i(vdd) from=300p to=590p
let edge_rise = t80r - t20r
let edge_fall = t20f - t80f
let power_prbs = -ivdd_prbs*2*vhalf
let power_mid = -ivdd_mid*2*vhalf
let swing = hi - lo
echo "zout_up = $zout_up"
echo "zout_down = $zout_down"
echo "pad_high = $&pad_high"
echo "pad_low = $&pad_low"
echo "pad_mid = $&pad_mid"
echo "pad_swing = $&swing"
echo "edge_rise_2080 = $&edge_rise"
echo "edge_fall_2080 = $&edge_fall"
echo "delay_rise = $&tdr"
echo "delay_fall = $&tdf"
echo "power_prbs = $&power_prbs"
echo "power_mid = $&power_mid"
rusage trantime
.endc
.end
