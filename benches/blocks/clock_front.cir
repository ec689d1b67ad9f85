clock_front: forwarded clock receiver, duty trim and dividers
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* clock_front.cir : receiver, duty trim and dividers at 0.16 Vpp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, one sense source per block
* ----------------------------------------------------------------------------
vsupply vdd      0        {vdd}
vsenrx  vdd      vdd_rx   0
vsendcc vdd      vdd_dcc  0
vsendiv vdd      vdd_div  0
rhalfa  vdd      half     10k
rhalfb  half     0        10k

* ----------------------------------------------------------------------------
* Forwarded clock pair
* ----------------------------------------------------------------------------
* 0 to 0.7 V square at 8 GHz with 15 ps edges behind 50 ohm. The 2.1 pF shunt
* with the 25 ohm the pin sees leaves about 0.16 V peak-to-peak at the pin,
* the worst amplitude after the lossy pair.
vclkp   sourcep  0        pulse(0 0.7 0 15p 15p 47.5p 125p)
vclkn   sourcen  0        pulse(0.7 0 0 15p 15p 47.5p 125p)
rsrcp   sourcep  ckp      50
rsrcn   sourcen  ckn      50
clossp  ckp      0        2.1p
clossn  ckn      0        2.1p
cpadp   ckp      0        150f
cpadn   ckn      0        150f

* ----------------------------------------------------------------------------
* Duty code: 8 until 4 ns, 0 until 7.5 ns, then 15
* ----------------------------------------------------------------------------
vcode3  code3    0        pwl(0 {vdd} 4n {vdd} 4.02n 0 7.5n 0 7.52n {vdd})
vcode2  code2    0        pwl(0 0 7.5n 0 7.52n {vdd})
vcode1  code1    0        pwl(0 0 7.5n 0 7.52n {vdd})
vcode0  code0    0        pwl(0 0 7.5n 0 7.52n {vdd})
rcode3  code3    dcc3     1k
rcode2  code2    dcc2     1k
rcode1  code1    dcc1     1k
rcode0  code0    dcc0     1k

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------
xrx     ckp ckn c8p c8n vdd_rx 0 clk_receiver
xdcc    c8p c8n dcc3 dcc2 dcc1 dcc0 d8p d8n duty vdd_dcc 0 clk_dcc
xdiv    d8p d8n ck4_0 ck4_90 ck4_180 ck4_270 ck2 vdd_div 0 clk_divider

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* 8 GHz nets taken as spine nets, 3 fF each
cc8p    c8p      0        3f
cc8n    c8n      0        3f
cd8p    d8p      0        3f
cd8n    d8n      0        3f
* rotator 3 fF, TX clock buffer 2 fF, spine 3 fF
cck0    ck4_0    0        8f
cck90   ck4_90   0        8f
cck180  ck4_180  0        8f
cck270  ck4_270  0        8f
* TX clock buffer 2 fF, eight flip-flop clocks at 0.6 fF, spine 3 fF
cck2    ck2      0        9.8f
* register input and route
cduty   duty     0        1f

* The chain has no unique operating point with the pair at rest, so the
* squaring stage and the latches are held in a legal state until the
* transient starts.
.ic v(xrx.sqp)=0.665 v(xrx.sqn)=0 v(c8p)=0 v(c8n)=0.665 v(xdcc.flag)=0 v(xdcc.flagb)=0.665
.ic v(xdiv.ma)=0 v(xdiv.mb)=0.665 v(xdiv.sa)=0 v(xdiv.sb)=0.665
.ic v(xdiv.pa)=0 v(xdiv.pb)=0.665 v(xdiv.qa)=0 v(xdiv.qb)=0.665
* The duty filters start at mid-rail, as after a long run at code 8.
.ic v(xdcc.filtp1)=0.35 v(xdcc.filtp2)=0.35 v(xdcc.filtn1)=0.35 v(xdcc.filtn2)=0.35

* Off stacks in the trim legs leave nodes held only by leakage, which is too
* small at -40 C for the operating point. A 1 Gohm shunt on every node fixes it.
.option rshunt=1e9

.tran 1p 11n

.control
run
set width=200

* Receiver duty, code 8
meas tran c8r1 when v(c8p)=v(c8n) rise=1 td=3n
meas tran c8f1 when v(c8p)=v(c8n) fall=1 td=$&c8r1
meas tran c8r9 when v(c8p)=v(c8n) rise=8 td=$&c8r1
let c8_duty = (c8f1 - c8r1) / ((c8r9 - c8r1) / 8)

* Trimmed duty at codes 8, 0 and 15
meas tran a8r1 when v(d8p)=v(d8n) rise=1 td=3n
meas tran a8f1 when v(d8p)=v(d8n) fall=1 td=$&a8r1
meas tran a8r9 when v(d8p)=v(d8n) rise=8 td=$&a8r1
let d8_duty_code8 = (a8f1 - a8r1) / ((a8r9 - a8r1) / 8)
meas tran a0r1 when v(d8p)=v(d8n) rise=1 td=6.3n
meas tran a0f1 when v(d8p)=v(d8n) fall=1 td=$&a0r1
meas tran a0r9 when v(d8p)=v(d8n) rise=8 td=$&a0r1
let d8_duty_code0 = (a0f1 - a0r1) / ((a0r9 - a0r1) / 8)
meas tran a15r1 when v(d8p)=v(d8n) rise=1 td=9.9n
meas tran a15f1 when v(d8p)=v(d8n) fall=1 td=$&a15r1
meas tran a15r9 when v(d8p)=v(d8n) rise=8 td=$&a15r1
let d8_duty_code15 = (a15f1 - a15r1) / ((a15r9 - a15r1) / 8)

* Detector output at the end of each code
meas tran duty_code8 find v(duty) at=3.98n
meas tran duty_code0 find v(duty) at=7.48n
meas tran duty_code15 find v(duty) at=10.98n
let filt_diff = v(xdcc.filtp2) - v(xdcc.filtn2)
meas tran filt_diff_code8 avg filt_diff from=3.75n to=4n
meas tran filt_diff_code0 avg filt_diff from=7.25n to=7.5n
meas tran filt_diff_code15 avg filt_diff from=10.75n to=11n

* Quadrature at code 8
meas tran q0 when v(ck4_0)=v(half) rise=1 td=3n
meas tran q90 when v(ck4_90)=v(half) rise=1 td=$&q0
meas tran q180 when v(ck4_180)=v(half) rise=1 td=$&q90
meas tran q270 when v(ck4_270)=v(half) rise=1 td=$&q180
meas tran q360 when v(ck4_0)=v(half) rise=1 td=$&q270
let quad_0_90_ps = (q90 - q0 - 62.5p) * 1e12
let quad_90_180_ps = (q180 - q90 - 62.5p) * 1e12
let quad_180_270_ps = (q270 - q180 - 62.5p) * 1e12
let quad_270_360_ps = (q360 - q270 - 62.5p) * 1e12
meas tran ck4_min min v(ck4_0) from=3n to=4n
meas tran ck4_max max v(ck4_0) from=3n to=4n

* 2 GHz period
meas tran h1 when v(ck2)=v(half) rise=1 td=3n
meas tran h2 when v(ck2)=v(half) rise=1 td=$&h1
let ck2_period_ps = (h2 - h1) * 1e12

* Pin to ck4_0, one hop at a time, each hop shorter than 125 ps
let back = q0 - 125p
meas tran tdiv when v(d8p)=v(d8n) rise=1 td=$&back
let back = tdiv - 125p
meas tran tdcc when v(c8p)=v(c8n) rise=1 td=$&back
let back = tdcc - 125p
meas tran tpin when v(ckp)=v(ckn) rise=1 td=$&back
let delay_pin_to_c8p_ps = (tdcc - tpin) * 1e12
let delay_c8p_to_d8p_ps = (tdiv - tdcc) * 1e12
let delay_d8p_to_ck4_0_ps = (q0 - tdiv) * 1e12
let delay_pin_to_ck4_0_ps = (q0 - tpin) * 1e12

* Pin swing
meas tran pin_pp pp v(ckp) from=3n to=4n

* Supply current at code 8
meas tran irx avg i(vsenrx) from=3n to=4n
meas tran idcc avg i(vsendcc) from=3n to=4n
meas tran idiv avg i(vsendiv) from=3n to=4n
let current_rx_ua = irx * 1e6
let current_dcc_ua = idcc * 1e6
let current_div_ua = idiv * 1e6

print c8_duty d8_duty_code0 d8_duty_code8 d8_duty_code15
print duty_code0 duty_code8 duty_code15
print filt_diff_code0 filt_diff_code8 filt_diff_code15
print quad_0_90_ps quad_90_180_ps quad_180_270_ps quad_270_360_ps ck4_min ck4_max
print ck2_period_ps
print delay_pin_to_c8p_ps delay_c8p_to_d8p_ps delay_d8p_to_ck4_0_ps delay_pin_to_ck4_0_ps
print pin_pp current_rx_ua current_dcc_ua current_div_ua
rusage time
.endc
.end
