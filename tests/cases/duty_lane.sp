* ----------------------------------------------------------------------------
* duty_lane.sp : a lane level hanging two blocks on d8p and d8n
* ----------------------------------------------------------------------------
.subckt gemtwin_lane ckp ckn dcc3 dcc2 dcc1 dcc0 duty vdd vss
xdcc     c8p c8n dcc3 dcc2 dcc1 dcc0 d8p d8n duty vdd vss clk_dcc
xdivider d8p d8n ck4 vdd vss clk_divider
xrotator d8p d8n
+        clk8 vdd vss clk_rotator
cwd8p    d8p  vss {3f*cap_scale*wire_scale}
cwd8n    d8n  vss {3f*cap_scale*wire_scale}
cwck4    ck4  vss {3f*cap_scale*wire_scale}
.ends gemtwin_lane
