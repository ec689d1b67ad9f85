* ----------------------------------------------------------------------------
* lane.sp : one Gemtwin lane end with pads and wire loads
* ----------------------------------------------------------------------------

.subckt gemtwin_lane pad ckp ckn
+ d7 d6 d5 d4 d3 d2 d1 d0 ck2
+ rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rck2 duty
+ mid cal load sela selb therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 launch2 launch1 launch0
+ dcc3 dcc2 dcc1 dcc0 step4 step3 step2 step1 step0
+ fastgain3 fastgain2 fastgain1 fastgain0 fasttime2 fasttime1 fasttime0
+ slowgain3 slowgain2 slowgain1 slowgain0 slowtime2 slowtime1 slowtime0 tap2 tap1 tap0
+ skewrise2 skewrise1 skewrise0 skewfall2 skewfall1 skewfall0
+ peak1 peak0
+ dacsign dacfull0 dacfull1 dacfull2 dacfull3 dacfull4 dacfull5 dacfull6
+ dacfull7 dacfull8 dacfull9 dacfull10 dacfull11 dacfull12 dacfull13 dacfull14
+ dacfull15 dacpart0 dacpart1 dacpart2 dacpart3 dacpart4 dacpart5 dacpart6
+ dacpart7 dacpart8 dacpart9 dacpart10 dacpart11 dacpart12 dacpart13 dacpart14
+ dacpart15 daclsb0 daclsb1 daclsb2 daclsb3 daclsb4 daclsb5 daclsb6
+ trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ trimc5 trimc4 trimc3 trimc2 trimc1 trimc0 trimd5 trimd4 trimd3 trimd2 trimd1 trimd0
+ txphase0_4 txphase0_3 txphase0_2 txphase0_1 txphase0_0 txphase1_4 txphase1_3 txphase1_2
+ txphase1_1 txphase1_0 txphase2_4 txphase2_3 txphase2_2 txphase2_1 txphase2_0 txphase3_4
+ txphase3_3 txphase3_2 txphase3_1 txphase3_0 txdist4 txdist3 txdist2 txdist1 txdist0
+ txwen txref8 txref7 txref6 txref5 txref4 txref3 txref2 txref1 txref0 txwdet
+ vdd vss

* ----------------------------------------------------------------------------
* Forwarded clock path
* ----------------------------------------------------------------------------

xreceiver ckp ckn c8p c8n vdd vss clk_receiver
xdcc      c8p c8n dcc3 dcc2 dcc1 dcc0 d8p d8n duty vdd vss clk_dcc
xdivider  d8p d8n ck4_0 ck4_90 ck4_180 ck4_270 ck2 vdd vss clk_divider
xrotator  d8p d8n sela selb therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8
+         therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 load clk8 clk8b vdd vss clk_rotator
xrxdivider clk8 clk8b rck_0 rck_90 rck_180 rck_270 rxck2 vdd vss clk_divider

* ----------------------------------------------------------------------------
* Transmit path
* ----------------------------------------------------------------------------

xtxclock  ck4_0 ck4_90 ck4_180 ck4_270 ck2 launch2 launch1 launch0
+         txphase0_4 txphase0_3 txphase0_2 txphase0_1 txphase0_0
+         txphase1_4 txphase1_3 txphase1_2 txphase1_1 txphase1_0
+         txphase2_4 txphase2_3 txphase2_2 txphase2_1 txphase2_0
+         txphase3_4 txphase3_3 txphase3_2 txphase3_1 txphase3_0
+         txdist4 txdist3 txdist2 txdist1 txdist0
+         tck_0 tck_90 tck_180 tck_270 tck2 vdd vss tx_clock_buffer
xserial   d7 d6 d5 d4 d3 d2 d1 d0 tck2 tck_0 tck_90 tck_180 tck_270 txd txdb
+         txlate5 txlate6 vdd vss tx_serializer
xdriver   txd txdb mid pad vdd vss tx_driver
xreplica  txd txdb txlate5 txlate6 mid step4 step3 step2 step1 step0
+         fastgain3 fastgain2 fastgain1 fastgain0 fasttime2 fasttime1 fasttime0
+         slowgain3 slowgain2 slowgain1 slowgain0 slowtime2 slowtime1 slowtime0 tap2 tap1 tap0
+         skewrise2 skewrise1 skewrise0 skewfall2 skewfall1 skewfall0 ref vdd vss tx_replica
xwidth    pad tck2 txwen txref8 txref7 txref6 txref5 txref4 txref3 txref2 txref1 txref0
+         txwdet vdd vss tx_width_detector

* ----------------------------------------------------------------------------
* Receive path
* ----------------------------------------------------------------------------

xctle     pad ref txd cal mid peak1 peak0 outp outn vdd vss rx_ctle
xdac      dacsign dacfull0 dacfull1 dacfull2 dacfull3 dacfull4 dacfull5
+         dacfull6 dacfull7 dacfull8 dacfull9 dacfull10 dacfull11 dacfull12
+         dacfull13 dacfull14 dacfull15 dacpart0 dacpart1 dacpart2 dacpart3
+         dacpart4 dacpart5 dacpart6 dacpart7 dacpart8 dacpart9 dacpart10
+         dacpart11 dacpart12 dacpart13 dacpart14 dacpart15 daclsb0 daclsb1
+         daclsb2 daclsb3 daclsb4 daclsb5 daclsb6 outp outn vdd vss
+         rx_margin_dac
xslicea   outp outn rck_0   trima5 trima4 trima3 trima2 trima1 trima0 q0 qb0
+         vdd vss rx_comparator
xsliceb   outp outn rck_90  trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 q1 qb1
+         vdd vss rx_comparator
xslicec   outp outn rck_180 trimc5 trimc4 trimc3 trimc2 trimc1 trimc0 q2 qb2
+         vdd vss rx_comparator
xsliced   outp outn rck_270 trimd5 trimd4 trimd3 trimd2 trimd1 trimd0 q3 qb3
+         vdd vss rx_comparator
xretimer  q0 q1 q2 q3 rck_0 rck_90 rck_180 rck_270
+         rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rck2 vdd vss rx_retimer

* ----------------------------------------------------------------------------
* Pad and ESD capacitance
* ----------------------------------------------------------------------------

cpad     pad vss {150f*cap_scale}
cpadckp  ckp vss {150f*cap_scale}
cpadckn  ckn vss {150f*cap_scale}

* ----------------------------------------------------------------------------
* Clock spine loads
* ----------------------------------------------------------------------------

cwc8p    c8p     vss {3f*cap_scale*wire_scale}
cwc8n    c8n     vss {3f*cap_scale*wire_scale}
cwd8p    d8p     vss {3f*cap_scale*wire_scale}
cwd8n    d8n     vss {3f*cap_scale*wire_scale}
cwck0    ck4_0   vss {3f*cap_scale*wire_scale}
cwck90   ck4_90  vss {3f*cap_scale*wire_scale}
cwck180  ck4_180 vss {3f*cap_scale*wire_scale}
cwck270  ck4_270 vss {3f*cap_scale*wire_scale}
cwck2    ck2     vss {3f*cap_scale*wire_scale}
cwclk8   clk8    vss {3f*cap_scale*wire_scale}
cwclk8b  clk8b   vss {3f*cap_scale*wire_scale}
cwrck0   rck_0   vss {3f*cap_scale*wire_scale}
cwrck90  rck_90  vss {3f*cap_scale*wire_scale}
cwrck180 rck_180 vss {3f*cap_scale*wire_scale}
cwrck270 rck_270 vss {3f*cap_scale*wire_scale}
cwtck0   tck_0   vss {3f*cap_scale*wire_scale}
cwtck90  tck_90  vss {3f*cap_scale*wire_scale}
cwtck180 tck_180 vss {3f*cap_scale*wire_scale}
cwtck270 tck_270 vss {3f*cap_scale*wire_scale}
cwtck2   tck2    vss {3f*cap_scale*wire_scale}
cwrck2   rck2    vss {3f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Local wire loads
* ----------------------------------------------------------------------------

cwtxd    txd  vss {0.15f*cap_scale*wire_scale}
cwtxdb   txdb vss {0.15f*cap_scale*wire_scale}
cwtxl5   txlate5 vss {0.15f*cap_scale*wire_scale}
cwtxl6   txlate6 vss {0.15f*cap_scale*wire_scale}
cwref    ref  vss {0.15f*cap_scale*wire_scale}
cwoutp   outp vss {0.15f*cap_scale*wire_scale}
cwoutn   outn vss {0.15f*cap_scale*wire_scale}
cwq0     q0   vss {0.15f*cap_scale*wire_scale}
cwq1     q1   vss {0.15f*cap_scale*wire_scale}
cwq2     q2   vss {0.15f*cap_scale*wire_scale}
cwq3     q3   vss {0.15f*cap_scale*wire_scale}
cwqb0    qb0  vss {0.15f*cap_scale*wire_scale}
cwqb1    qb1  vss {0.15f*cap_scale*wire_scale}
cwqb2    qb2  vss {0.15f*cap_scale*wire_scale}
cwqb3    qb3  vss {0.15f*cap_scale*wire_scale}
cwduty   duty vss {0.15f*cap_scale*wire_scale}
cwtxwdet txwdet vss {0.15f*cap_scale*wire_scale}
cwrxck2  rxck2 vss {0.15f*cap_scale*wire_scale}

.ends gemtwin_lane
