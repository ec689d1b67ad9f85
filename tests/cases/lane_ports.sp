* ----------------------------------------------------------------------------
* lane_ports.sp : small gemtwin_lane port list for the bench tests
* ----------------------------------------------------------------------------

.subckt gemtwin_lane pad ckp ckn
+ d7 d6 d5 d4 d3 d2 d1 d0 ck2
+ rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rck2 duty
+ mid cal load step1 step0
+ vdd vss
xreceiver ckp ckn c8p c8n vdd vss clk_receiver
xdivider  d8p d8n ck4_0 ck4_90 ck4_180 ck4_270
+         ck2 vdd vss clk_divider
.ends gemtwin_lane
