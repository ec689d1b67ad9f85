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
*@nrz vtxdin txdraw 0 high=0 low={vdd} edge=15p decimals=1 ui=62.5p
*@bits bits=0*16,1*8,0*8 at=0
*@bits bits=prbs7 count=127 at=2n
*@nrz vtxdbin txdbraw 0 high={vdd} low=0 edge=15p decimals=1 ui=62.5p
*@bits bits=0*16,1*8,0*8 at=0
*@bits bits=prbs7 count=127 at=2n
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
