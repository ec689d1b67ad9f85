clk_divider: start from forced internal states
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* clk_divider.cir : divider start from forced internal states
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and 8 GHz clocks
* ----------------------------------------------------------------------------
vsupply vdd      0        {vdd}
rhalfa  vdd      half     10k
rhalfb  half     0        10k
vclkp   sourcep  0        pulse(0 {vdd} 0 15p 15p 47.5p 125p)
vclkn   sourcen  0        pulse({vdd} 0 0 15p 15p 47.5p 125p)

* ----------------------------------------------------------------------------
* Dividers, each behind its own 50 ohm clock feed
* ----------------------------------------------------------------------------
* ck4 loads: rotator 3 fF, TX clock buffer 2 fF, spine 3 fF
* ck2 load: TX clock buffer 2 fF, eight flip-flop clocks at 0.6 fF, spine 3 fF
rfeedp1 sourcep d8p1 50
rfeedn1 sourcen d8n1 50
xdiv1 d8p1 d8n1 ck0_1 ck90_1 ck180_1 ck270_1 ck2_1 vdd 0 clk_divider
cck0_1 ck0_1 0 8f
cck90_1 ck90_1 0 8f
cck180_1 ck180_1 0 8f
cck270_1 ck270_1 0 8f
cck2_1 ck2_1 0 9.8f

rfeedp2 sourcep d8p2 50
rfeedn2 sourcen d8n2 50
xdiv2 d8p2 d8n2 ck0_2 ck90_2 ck180_2 ck270_2 ck2_2 vdd 0 clk_divider
cck0_2 ck0_2 0 8f
cck90_2 ck90_2 0 8f
cck180_2 ck180_2 0 8f
cck270_2 ck270_2 0 8f
cck2_2 ck2_2 0 9.8f

rfeedp3 sourcep d8p3 50
rfeedn3 sourcen d8n3 50
xdiv3 d8p3 d8n3 ck0_3 ck90_3 ck180_3 ck270_3 ck2_3 vdd 0 clk_divider
cck0_3 ck0_3 0 8f
cck90_3 ck90_3 0 8f
cck180_3 ck180_3 0 8f
cck270_3 ck270_3 0 8f
cck2_3 ck2_3 0 9.8f

rfeedp4 sourcep d8p4 50
rfeedn4 sourcen d8n4 50
xdiv4 d8p4 d8n4 ck0_4 ck90_4 ck180_4 ck270_4 ck2_4 vdd 0 clk_divider
cck0_4 ck0_4 0 8f
cck90_4 ck90_4 0 8f
cck180_4 ck180_4 0 8f
cck270_4 ck270_4 0 8f
cck2_4 ck2_4 0 9.8f

rfeedp5 sourcep d8p5 50
rfeedn5 sourcen d8n5 50
xdiv5 d8p5 d8n5 ck0_5 ck90_5 ck180_5 ck270_5 ck2_5 vdd 0 clk_divider
cck0_5 ck0_5 0 8f
cck90_5 ck90_5 0 8f
cck180_5 ck180_5 0 8f
cck270_5 ck270_5 0 8f
cck2_5 ck2_5 0 9.8f

* ----------------------------------------------------------------------------
* Start states, released at time zero
* ----------------------------------------------------------------------------
* 1: all nodes low
.ic v(xdiv1.ma)=0 v(xdiv1.mb)=0 v(xdiv1.sa)=0 v(xdiv1.sb)=0 v(xdiv1.pa)=0 v(xdiv1.pb)=0 v(xdiv1.qa)=0 v(xdiv1.qb)=0
* 2: all nodes high
.ic v(xdiv2.ma)=0.7 v(xdiv2.mb)=0.7 v(xdiv2.sa)=0.7 v(xdiv2.sb)=0.7 v(xdiv2.pa)=0.7 v(xdiv2.pb)=0.7 v(xdiv2.qa)=0.7 v(xdiv2.qb)=0.7
* 3: each latch pair equal, master low and slave high
.ic v(xdiv3.ma)=0 v(xdiv3.mb)=0 v(xdiv3.sa)=0.7 v(xdiv3.sb)=0.7 v(xdiv3.pa)=0 v(xdiv3.pb)=0 v(xdiv3.qa)=0.7 v(xdiv3.qb)=0.7
* 4: every node at mid-rail
.ic v(xdiv4.ma)=0.35 v(xdiv4.mb)=0.35 v(xdiv4.sa)=0.35 v(xdiv4.sb)=0.35 v(xdiv4.pa)=0.35 v(xdiv4.pb)=0.35 v(xdiv4.qa)=0.35 v(xdiv4.qb)=0.35
* 5: a legal state of the loop
.ic v(xdiv5.ma)=0.7 v(xdiv5.mb)=0 v(xdiv5.sa)=0 v(xdiv5.sb)=0.7 v(xdiv5.pa)=0 v(xdiv5.pb)=0.7 v(xdiv5.qa)=0.7 v(xdiv5.qb)=0

.tran 1p 3n

* Nodes left nearly floating by -40 C leakage stop the operating point
* without a 1 Gohm shunt.
.options rshunt=1e9

.control
run
set width=200

* start 1
meas tran r0_1 when v(ck0_1)=v(half) rise=1 td=2n
meas tran r90_1 when v(ck90_1)=v(half) rise=1 td=$&r0_1
meas tran r180_1 when v(ck180_1)=v(half) rise=1 td=$&r90_1
meas tran r270_1 when v(ck270_1)=v(half) rise=1 td=$&r180_1
meas tran r360_1 when v(ck0_1)=v(half) rise=1 td=$&r270_1
meas tran s1_1 when v(ck2_1)=v(half) rise=1 td=2n
meas tran s2_1 when v(ck2_1)=v(half) rise=1 td=$&s1_1
meas tran low_1 min v(ck0_1) from=2n to=3n
meas tran high_1 max v(ck0_1) from=2n to=3n
let start1_ck4_period_ps = (r360_1 - r0_1) * 1e12
let e1 = abs(r90_1 - r0_1 - 62.5p)
let e2 = abs(r180_1 - r90_1 - 62.5p)
let e3 = abs(r270_1 - r180_1 - 62.5p)
let e4 = abs(r360_1 - r270_1 - 62.5p)
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let e34 = (e3 + e4 + abs(e3 - e4)) / 2
let start1_quad_worst_ps = 1e12 * (e12 + e34 + abs(e12 - e34)) / 2
let start1_ck2_period_ps = (s2_1 - s1_1) * 1e12
let start1_ck4_swing = high_1 - low_1
print start1_ck4_period_ps start1_quad_worst_ps start1_ck2_period_ps start1_ck4_swing

* start 2
meas tran r0_2 when v(ck0_2)=v(half) rise=1 td=2n
meas tran r90_2 when v(ck90_2)=v(half) rise=1 td=$&r0_2
meas tran r180_2 when v(ck180_2)=v(half) rise=1 td=$&r90_2
meas tran r270_2 when v(ck270_2)=v(half) rise=1 td=$&r180_2
meas tran r360_2 when v(ck0_2)=v(half) rise=1 td=$&r270_2
meas tran s1_2 when v(ck2_2)=v(half) rise=1 td=2n
meas tran s2_2 when v(ck2_2)=v(half) rise=1 td=$&s1_2
meas tran low_2 min v(ck0_2) from=2n to=3n
meas tran high_2 max v(ck0_2) from=2n to=3n
let start2_ck4_period_ps = (r360_2 - r0_2) * 1e12
let e1 = abs(r90_2 - r0_2 - 62.5p)
let e2 = abs(r180_2 - r90_2 - 62.5p)
let e3 = abs(r270_2 - r180_2 - 62.5p)
let e4 = abs(r360_2 - r270_2 - 62.5p)
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let e34 = (e3 + e4 + abs(e3 - e4)) / 2
let start2_quad_worst_ps = 1e12 * (e12 + e34 + abs(e12 - e34)) / 2
let start2_ck2_period_ps = (s2_2 - s1_2) * 1e12
let start2_ck4_swing = high_2 - low_2
print start2_ck4_period_ps start2_quad_worst_ps start2_ck2_period_ps start2_ck4_swing

* start 3
meas tran r0_3 when v(ck0_3)=v(half) rise=1 td=2n
meas tran r90_3 when v(ck90_3)=v(half) rise=1 td=$&r0_3
meas tran r180_3 when v(ck180_3)=v(half) rise=1 td=$&r90_3
meas tran r270_3 when v(ck270_3)=v(half) rise=1 td=$&r180_3
meas tran r360_3 when v(ck0_3)=v(half) rise=1 td=$&r270_3
meas tran s1_3 when v(ck2_3)=v(half) rise=1 td=2n
meas tran s2_3 when v(ck2_3)=v(half) rise=1 td=$&s1_3
meas tran low_3 min v(ck0_3) from=2n to=3n
meas tran high_3 max v(ck0_3) from=2n to=3n
let start3_ck4_period_ps = (r360_3 - r0_3) * 1e12
let e1 = abs(r90_3 - r0_3 - 62.5p)
let e2 = abs(r180_3 - r90_3 - 62.5p)
let e3 = abs(r270_3 - r180_3 - 62.5p)
let e4 = abs(r360_3 - r270_3 - 62.5p)
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let e34 = (e3 + e4 + abs(e3 - e4)) / 2
let start3_quad_worst_ps = 1e12 * (e12 + e34 + abs(e12 - e34)) / 2
let start3_ck2_period_ps = (s2_3 - s1_3) * 1e12
let start3_ck4_swing = high_3 - low_3
print start3_ck4_period_ps start3_quad_worst_ps start3_ck2_period_ps start3_ck4_swing

* start 4
meas tran r0_4 when v(ck0_4)=v(half) rise=1 td=2n
meas tran r90_4 when v(ck90_4)=v(half) rise=1 td=$&r0_4
meas tran r180_4 when v(ck180_4)=v(half) rise=1 td=$&r90_4
meas tran r270_4 when v(ck270_4)=v(half) rise=1 td=$&r180_4
meas tran r360_4 when v(ck0_4)=v(half) rise=1 td=$&r270_4
meas tran s1_4 when v(ck2_4)=v(half) rise=1 td=2n
meas tran s2_4 when v(ck2_4)=v(half) rise=1 td=$&s1_4
meas tran low_4 min v(ck0_4) from=2n to=3n
meas tran high_4 max v(ck0_4) from=2n to=3n
let start4_ck4_period_ps = (r360_4 - r0_4) * 1e12
let e1 = abs(r90_4 - r0_4 - 62.5p)
let e2 = abs(r180_4 - r90_4 - 62.5p)
let e3 = abs(r270_4 - r180_4 - 62.5p)
let e4 = abs(r360_4 - r270_4 - 62.5p)
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let e34 = (e3 + e4 + abs(e3 - e4)) / 2
let start4_quad_worst_ps = 1e12 * (e12 + e34 + abs(e12 - e34)) / 2
let start4_ck2_period_ps = (s2_4 - s1_4) * 1e12
let start4_ck4_swing = high_4 - low_4
print start4_ck4_period_ps start4_quad_worst_ps start4_ck2_period_ps start4_ck4_swing

* start 5
meas tran r0_5 when v(ck0_5)=v(half) rise=1 td=2n
meas tran r90_5 when v(ck90_5)=v(half) rise=1 td=$&r0_5
meas tran r180_5 when v(ck180_5)=v(half) rise=1 td=$&r90_5
meas tran r270_5 when v(ck270_5)=v(half) rise=1 td=$&r180_5
meas tran r360_5 when v(ck0_5)=v(half) rise=1 td=$&r270_5
meas tran s1_5 when v(ck2_5)=v(half) rise=1 td=2n
meas tran s2_5 when v(ck2_5)=v(half) rise=1 td=$&s1_5
meas tran low_5 min v(ck0_5) from=2n to=3n
meas tran high_5 max v(ck0_5) from=2n to=3n
let start5_ck4_period_ps = (r360_5 - r0_5) * 1e12
let e1 = abs(r90_5 - r0_5 - 62.5p)
let e2 = abs(r180_5 - r90_5 - 62.5p)
let e3 = abs(r270_5 - r180_5 - 62.5p)
let e4 = abs(r360_5 - r270_5 - 62.5p)
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let e34 = (e3 + e4 + abs(e3 - e4)) / 2
let start5_quad_worst_ps = 1e12 * (e12 + e34 + abs(e12 - e34)) / 2
let start5_ck2_period_ps = (s2_5 - s1_5) * 1e12
let start5_ck4_swing = high_5 - low_5
print start5_ck4_period_ps start5_quad_worst_ps start5_ck2_period_ps start5_ck4_swing
rusage time
.endc
.end
