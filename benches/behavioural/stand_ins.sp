* ----------------------------------------------------------------------------
* stand_ins.sp : behavioural stand-ins for the twelve lane blocks
* ----------------------------------------------------------------------------
* Bench use only. Pins match spice/*.sp. Registers are ideal flip-flops, the rest
* is B sources with smooth logic levels and track-and-hold flip-flops, so the
* lane testbench can be proved in minutes before the transistor blocks exist.
* Trim codes and the CTLE's peaking code are ignored here.

.func lvl(x) {0.5*(1+tanh(60*(x-0.5)))}
.model track sw vt=0.35 vh=0.05 ron=2k roff=1e12

* Edge-triggered flip-flop from two track-and-hold stages, rising (bflop) or
* falling (bflopn) edge, with an inverted output like the kit's QN cells.
.subckt bflop vss vdd clk d qn
bclkb clkb vss v = v(vdd,vss)-v(clk)
smaster d    m    clkb vss track
cm      m    vss  1f
bm      mb   vss  v = v(m)
sslave  mb   s    clk  vss track
cs      s    vss  1f
bq      y    vss  v = v(vdd,vss)*(1-lvl(v(s)/v(vdd,vss)))
rq      y    qn   1k
cq      qn   vss  5f
.ends bflop

.subckt bflopn vss vdd clk d qn
bclkb clkb vss v = v(vdd,vss)-v(clk)
xflop vss vdd clkb d qn bflop
.ends bflopn

* ----------------------------------------------------------------------------
* Forwarded clock path
* ----------------------------------------------------------------------------

.subckt clk_receiver ckp ckn c8p c8n vdd vss
rtermp ckp cm 50
rtermn ckn cm 50
ccm    cm  vss 1p
bp     xp  vss v = v(vdd,vss)*0.5*(1+tanh(40*(v(ckp)-v(ckn))))
bn     xn  vss v = v(vdd,vss)*0.5*(1-tanh(40*(v(ckp)-v(ckn))))
rp     xp  c8p 200
rn     xn  c8n 200
cp     c8p vss 10f
cn     c8n vss 10f
.ends clk_receiver

.subckt clk_dcc c8p c8n dcc3 dcc2 dcc1 dcc0 d8p d8n duty vdd vss
bp    xp   vss v = v(vdd,vss)*0.5*(1+tanh(40*(v(c8p)-v(c8n))))
bn    xn   vss v = v(vdd,vss)*0.5*(1-tanh(40*(v(c8p)-v(c8n))))
rp    xp   d8p 200
rn    xn   d8n 200
cp    d8p  vss 10f
cn    d8n  vss 10f
rduty duty vss 10k
.ends clk_dcc

.subckt clk_divider d8p d8n ck4_0 ck4_90 ck4_180 ck4_270 ck2 vdd vss
xfirst  vss vdd d8p qa     qa bflop
xsecond vss vdd d8n ck4_0  qb bflop
xhalf   vss vdd ck4_0 qc   qc bflop
b0   y0   vss v = v(vdd,vss)*(1-lvl(v(qa)/v(vdd,vss)))
b90  y90  vss v = v(vdd,vss)*(1-lvl(v(qb)/v(vdd,vss)))
b180 y180 vss v = v(vdd,vss)*lvl(v(qa)/v(vdd,vss))
b270 y270 vss v = v(vdd,vss)*lvl(v(qb)/v(vdd,vss))
b2   y2   vss v = v(vdd,vss)*(1-lvl(v(qc)/v(vdd,vss)))
r0   y0   ck4_0   200
r90  y90  ck4_90  200
r180 y180 ck4_180 200
r270 y270 ck4_270 200
r2   y2   ck2     200
c0   ck4_0   vss 10f
c90  ck4_90  vss 10f
c180 ck4_180 vss 10f
c270 ck4_270 vss 10f
c2   ck2     vss 10f
.ends clk_divider

* Interpolation at 8 GHz: a high-pass and a low-pass pole at 8 GHz give two
* copies of d8p - d8n a quarter period apart, and cos(a)*I + sin(a)*Q is the
* clock delayed by a. The selects give the quadrant, the thermometer the
* slices (counting down in odd quadrants), so a = 2*pi*turn/64. The steps
* are uneven by up to about 15 ps, because the harmonics of the square wave
* pass the single poles. The code latches are taken as transparent.
.subckt clk_rotator d8p d8n sela selb therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 load clk8 clk8b vdd vss
bx    x     vss v = (v(d8p)-v(d8n))/v(vdd,vss)
chigh x     fi  19.9f
rhigh fi    vss 1k
rlow  x     fq  1k
clow  fq    vss 19.9f
bones ones  vss v = lvl(v(therm0)/v(vdd,vss)) + lvl(v(therm1)/v(vdd,vss)) + lvl(v(therm2)/v(vdd,vss)) + lvl(v(therm3)/v(vdd,vss))
+ + lvl(v(therm4)/v(vdd,vss)) + lvl(v(therm5)/v(vdd,vss)) + lvl(v(therm6)/v(vdd,vss)) + lvl(v(therm7)/v(vdd,vss))
+ + lvl(v(therm8)/v(vdd,vss)) + lvl(v(therm9)/v(vdd,vss)) + lvl(v(therm10)/v(vdd,vss)) + lvl(v(therm11)/v(vdd,vss))
+ + lvl(v(therm12)/v(vdd,vss)) + lvl(v(therm13)/v(vdd,vss)) + lvl(v(therm14)/v(vdd,vss)) + lvl(v(therm15)/v(vdd,vss))
bsela a     vss v = lvl(v(sela)/v(vdd,vss))
bselb b     vss v = lvl(v(selb)/v(vdd,vss))
bodd  odd   vss v = v(a)+v(b)-2*v(a)*v(b)
bturn turn  vss v = 16*(v(a)*(1-v(b))+2*v(a)*v(b)+3*(1-v(a))*v(b))
+ + v(odd)*(16-v(ones))+(1-v(odd))*v(ones)
bang  ang   vss v = 6.2831853/64*v(turn)
bpos  ypos  vss v = v(vdd,vss)*0.5*(1+tanh(30*(cos(v(ang))*v(fi)+sin(v(ang))*v(fq))))
bneg  yneg  vss v = v(vdd,vss)*0.5*(1-tanh(30*(cos(v(ang))*v(fi)+sin(v(ang))*v(fq))))
rpos  ypos  clk8  200
rneg  yneg  clk8b 200
cpos  clk8  vss 10f
cneg  clk8b vss 10f
.ends clk_rotator

* ----------------------------------------------------------------------------
* Transmit path
* ----------------------------------------------------------------------------

* The launch code interpolates each phase towards the next by launch/7 of a
* quarter period. tck2 is ck2 retimed on tck_0 so it keeps its relation.
.subckt tx_clock_buffer ck4_0 ck4_90 ck4_180 ck4_270 ck2 launch2 launch1 launch0
+ tck_0 tck_90 tck_180 tck_270 tck2 vdd vss
bi   xi   vss v = (v(ck4_0)-v(ck4_180))/v(vdd,vss)
bq   xq   vss v = (v(ck4_90)-v(ck4_270))/v(vdd,vss)
ri   xi   fi  4k
rq   xq   fq  4k
ci   fi   vss 10f
cq   fq   vss 10f
* the pins carry the Gray code of launch
bgray2 gray2 vss v = lvl(v(launch2)/v(vdd,vss))
bbin1  bin1  vss v = v(gray2)+lvl(v(launch1)/v(vdd,vss))-2*v(gray2)*lvl(v(launch1)/v(vdd,vss))
bbin0  bin0  vss v = v(bin1)+lvl(v(launch0)/v(vdd,vss))-2*v(bin1)*lvl(v(launch0)/v(vdd,vss))
bang   ang   vss v = 1.5707963/7*(4*v(gray2)+2*v(bin1)+v(bin0))
b0   y0   vss v = v(vdd,vss)*0.5*(1+tanh(30*(cos(v(ang))*v(fi)+sin(v(ang))*v(fq))))
b180 y180 vss v = v(vdd,vss)*0.5*(1-tanh(30*(cos(v(ang))*v(fi)+sin(v(ang))*v(fq))))
b90  y90  vss v = v(vdd,vss)*0.5*(1+tanh(30*(cos(v(ang))*v(fq)-sin(v(ang))*v(fi))))
b270 y270 vss v = v(vdd,vss)*0.5*(1-tanh(30*(cos(v(ang))*v(fq)-sin(v(ang))*v(fi))))
r0   y0   tck_0   200
r90  y90  tck_90  200
r180 y180 tck_180 200
r270 y270 tck_270 200
c0   tck_0   vss 10f
c90  tck_90  vss 10f
c180 tck_180 vss 10f
c270 tck_270 vss 10f
xretime vss vdd tck_0 ck2 tq bflop
b2   y2   vss v = v(vdd,vss)*(1-lvl(v(tq)/v(vdd,vss)))
r2   y2   tck2 200
c2   tck2 vss 10f
.ends tx_clock_buffer

* Bank a takes the word on the falling tck2 edge, bank b holds its upper half
* from the rising edge. Window k of the word is picked by a quarter phase and a
* half flag retimed two windows ahead, so no select moves inside a window.
.subckt tx_serializer d7 d6 d5 d4 d3 d2 d1 d0 tck2 tck_0 tck_90 tck_180 tck_270
+ txd txdb txlate5 txlate6 vdd vss
xa0 vss vdd tck2 d0 a0 bflopn
xa1 vss vdd tck2 d1 a1 bflopn
xa2 vss vdd tck2 d2 a2 bflopn
xa3 vss vdd tck2 d3 a3 bflopn
xa4 vss vdd tck2 d4 a4 bflopn
xa5 vss vdd tck2 d5 a5 bflopn
xa6 vss vdd tck2 d6 a6 bflopn
xa7 vss vdd tck2 d7 a7 bflopn
xb4 vss vdd tck2 a4 b4 bflop
xb5 vss vdd tck2 a5 b5 bflop
xb6 vss vdd tck2 a6 b6 bflop
xb7 vss vdd tck2 a7 b7 bflop
xhalfa vss vdd tck_180 tck2 ha bflop
xhalfb vss vdd tck_90  tck2 hbn bflop
bsel y vss v = v(vdd,vss)*(
+  lvl(v(tck_0)/v(vdd,vss))*(1-lvl(v(tck_90)/v(vdd,vss)))*
+   (lvl(v(ha)/v(vdd,vss))*(1-lvl(v(a0)/v(vdd,vss)))+(1-lvl(v(ha)/v(vdd,vss)))*lvl(v(b4)/v(vdd,vss)))
+ +lvl(v(tck_90)/v(vdd,vss))*(1-lvl(v(tck_180)/v(vdd,vss)))*
+   (lvl(v(ha)/v(vdd,vss))*(1-lvl(v(a1)/v(vdd,vss)))+(1-lvl(v(ha)/v(vdd,vss)))*lvl(v(b5)/v(vdd,vss)))
+ +lvl(v(tck_180)/v(vdd,vss))*(1-lvl(v(tck_270)/v(vdd,vss)))*
+   ((1-lvl(v(hbn)/v(vdd,vss)))*(1-lvl(v(a2)/v(vdd,vss)))+lvl(v(hbn)/v(vdd,vss))*lvl(v(b6)/v(vdd,vss)))
+ +lvl(v(tck_270)/v(vdd,vss))*(1-lvl(v(tck_0)/v(vdd,vss)))*
+   ((1-lvl(v(hbn)/v(vdd,vss)))*(1-lvl(v(a3)/v(vdd,vss)))+lvl(v(hbn)/v(vdd,vss))*lvl(v(b7)/v(vdd,vss))))
bselb yb vss v = v(vdd,vss)-v(y)
rtx  y   txd  500
rtxb yb  txdb 500
ctx  txd  vss 10f
ctxb txdb vss 10f
* late bits: the mux output through matched lines of 5 and 6 UI
tlate5 y vss late5 vss z0=1k td=312.5p
rlate5 late5 vss 1k
blate5 l5 vss v = v(vdd,vss)*lvl(v(late5)/v(vdd,vss))
tlate6 y vss late6 vss z0=1k td=375p
rlate6 late6 vss 1k
blate6 l6 vss v = v(vdd,vss)*lvl(v(late6)/v(vdd,vss))
rtx5 l5 txlate5 500
rtx6 l6 txlate6 500
ctx5 txlate5 vss 2f
ctx6 txlate6 vss 2f
.ends tx_serializer

.subckt tx_driver txd txdb mid pad vdd vss
bsrc src vss v = v(vdd,vss)*(0.5*lvl(v(mid)/v(vdd,vss))+(1-lvl(v(mid)/v(vdd,vss)))*lvl(v(txd)/v(vdd,vss)))
rout src pad 50
.ends tx_driver

.subckt tx_replica txd txdb txlate5 txlate6 mid step4 step3 step2 step1 step0
+ fastgain3 fastgain2 fastgain1 fastgain0 fasttime2 fasttime1 fasttime0
+ slowgain3 slowgain2 slowgain1 slowgain0 slowtime2 slowtime1 slowtime0 tap2 tap1 tap0
+ skewrise2 skewrise1 skewrise0 skewfall2 skewfall1 skewfall0 ref vdd vss
bsrc src  vss v = v(vdd,vss)*(0.5*lvl(v(mid)/v(vdd,vss))+(1-lvl(v(mid)/v(vdd,vss)))*lvl(v(txd)/v(vdd,vss)))
bmid half vss v = 0.5*v(vdd,vss)
rout src  ref 400
rlad ref  half 400
cref ref  vss 18.75f
.ends tx_replica

* ----------------------------------------------------------------------------
* Receive path
* ----------------------------------------------------------------------------

* Linear stand-in: 7 dB of peaking from a zero at 3 GHz and a pole at
* 6.7 GHz, then a transconductance into 1.5 kohm loads at 0.5 V common mode.
* It has no local branch, so mid changes nothing here.
.subckt rx_ctle pad ref txd cal mid peak1 peak0 outp outn vdd vss
bdiff a   vss v = (v(pad)-v(ref))*(1-lvl(v(cal)/v(vdd,vss)))
rzero a   y   1240
czero a   y   42.8f
rpole y   vss 1000
bgp   outp vss i = 133.3u-0.525m*v(y)
bgn   outn vss i = 133.3u+0.525m*v(y)
rlp   vdd outp 1.5k
rln   vdd outn 1.5k
clp   outp vss 10f
cln   outn vss 10f
.ends rx_ctle

* Whole segments weigh eight LSBs, the split segment one LSB per thermometer
* bit, and dacsign swaps the outputs.
.subckt rx_margin_dac dacsign dacfull0 dacfull1 dacfull2 dacfull3 dacfull4 dacfull5 dacfull6 dacfull7
+ dacfull8 dacfull9 dacfull10 dacfull11 dacfull12 dacfull13 dacfull14 dacfull15 dacpart0
+ dacpart1 dacpart2 dacpart3 dacpart4 dacpart5 dacpart6 dacpart7 dacpart8 dacpart9
+ dacpart10 dacpart11 dacpart12 dacpart13 dacpart14 dacpart15 daclsb0 daclsb1 daclsb2
+ daclsb3 daclsb4 daclsb5 daclsb6 outp outn vdd vss
bsize size vss v = 8*lvl(v(dacfull0)/v(vdd,vss)) + 8*lvl(v(dacfull1)/v(vdd,vss)) + 8*lvl(v(dacfull2)/v(vdd,vss)) + 8*lvl(v(dacfull3)/v(vdd,vss))
+ + 8*lvl(v(dacfull4)/v(vdd,vss)) + 8*lvl(v(dacfull5)/v(vdd,vss)) + 8*lvl(v(dacfull6)/v(vdd,vss)) + 8*lvl(v(dacfull7)/v(vdd,vss))
+ + 8*lvl(v(dacfull8)/v(vdd,vss)) + 8*lvl(v(dacfull9)/v(vdd,vss)) + 8*lvl(v(dacfull10)/v(vdd,vss)) + 8*lvl(v(dacfull11)/v(vdd,vss))
+ + 8*lvl(v(dacfull12)/v(vdd,vss)) + 8*lvl(v(dacfull13)/v(vdd,vss)) + 8*lvl(v(dacfull14)/v(vdd,vss)) + 8*lvl(v(dacfull15)/v(vdd,vss))
+ + lvl(v(daclsb0)/v(vdd,vss)) + lvl(v(daclsb1)/v(vdd,vss)) + lvl(v(daclsb2)/v(vdd,vss)) + lvl(v(daclsb3)/v(vdd,vss))
+ + lvl(v(daclsb4)/v(vdd,vss)) + lvl(v(daclsb5)/v(vdd,vss)) + lvl(v(daclsb6)/v(vdd,vss))
bcode code vss v = v(size)*(1-2*lvl(v(dacsign)/v(vdd,vss)))
bsrc  vss  outp i = 0.27u*v(code)
bsink outn vss  i = 0.27u*v(code)
.ends rx_margin_dac

.subckt rx_comparator inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
bdec  dec vss v = v(vdd,vss)*0.5*(1+tanh(2000*(v(inp)-v(inn))))
xflop vss vdd clk dec qn bflop
bq    yq  vss v = v(vdd,vss)*(1-lvl(v(qn)/v(vdd,vss)))
rq    yq  q   200
cq    q   vss 5f
rqb   qn  qb  200
cqb   qb  vss 5f
.ends rx_comparator

* Samples 0 and 1 are taken on rck_180, 2 and 3 on rck_0, all four on rck_90,
* and two such words make the 8-bit output on rck2.
.subckt rx_retimer q0 q1 q2 q3 rck_0 rck_90 rck_180 rck_270
+ rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rck2 vdd vss
xr0 vss vdd rck_180 q0 r0 bflop
xr1 vss vdd rck_180 q1 r1 bflop
xr2 vss vdd rck_0   q2 r2 bflop
xr3 vss vdd rck_0   q3 r3 bflop
xs0 vss vdd rck_90  r0 s0 bflop
xs1 vss vdd rck_90  r1 s1 bflop
xs2 vss vdd rck_90  r2 s2 bflop
xs3 vss vdd rck_90  r3 s3 bflop
xe0 vss vdd rck_90  s0 e0 bflop
xe1 vss vdd rck_90  s1 e1 bflop
xe2 vss vdd rck_90  s2 e2 bflop
xe3 vss vdd rck_90  s3 e3 bflop
xdiv vss vdd rck_0 dq dq bflop
brck y2 vss v = v(vdd,vss)*(1-lvl(v(dq)/v(vdd,vss)))
r2  y2  rck2 200
c2  rck2 vss 5f
xo0 vss vdd rck2 e0 o0 bflop
xo1 vss vdd rck2 e1 o1 bflop
xo2 vss vdd rck2 e2 o2 bflop
xo3 vss vdd rck2 e3 o3 bflop
xo4 vss vdd rck2 s0 o4 bflop
xo5 vss vdd rck2 s1 o5 bflop
xo6 vss vdd rck2 s2 o6 bflop
xo7 vss vdd rck2 s3 o7 bflop
b0 rxd0 vss v = v(o0)
b1 rxd1 vss v = v(o1)
b2 rxd2 vss v = v(o2)
b3 rxd3 vss v = v(o3)
b4 rxd4 vss v = v(vdd,vss)-v(o4)
b5 rxd5 vss v = v(vdd,vss)-v(o5)
b6 rxd6 vss v = v(vdd,vss)-v(o6)
b7 rxd7 vss v = v(vdd,vss)-v(o7)
.ends rx_retimer
