* ----------------------------------------------------------------------------
* duty_cells.sp : blocks on the d8 nets for the load reader
* ----------------------------------------------------------------------------
.subckt clk_dcc c8p c8n dcc3 dcc2 dcc1 dcc0 d8p d8n duty vdd vss
nnd  d8p  c8p vss vss nmos_lvt l=20n nfin=8 $ 8 fins: driver
cwd  d8p  vss {0.15f*cap_scale*wire_scale}
.ends clk_dcc
.subckt clk_divider d8p d8n ck4 vdd vss
nma  ma   d8p  mid vss nmos_lvt l=20n nfin=2
nmb  mb   d8p  mid vss nmos_lvt l=20n nfin=2
npa  ma   d8n  vdd vdd pmos_lvt l=20n nfin=1
nnb  mb   d8n  mid vss nmos_lvt l=20n nfin=3
nout ck4  ma   vss vss nmos_lvt l=20n nfin=4
.ends clk_divider
.subckt clk_rotator clkin clkinb out vdd vss
ntap tap  clkin  vss vss nmos_lvt l=20n nfin=4 $ 4 fins: tap
npt  tap  clkin  vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: tap
ntbn tapb clkinb vss vss nmos_lvt l=20n nfin=4
.ends clk_rotator
