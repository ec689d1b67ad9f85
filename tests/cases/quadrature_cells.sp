.subckt clk_divider a b vdd vss
nother a b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: not the rotator
.ends clk_divider
.subckt clk_rotator a b vdd vss
nslice a b vss vss nmos_lvt l=20n nfin=4 $ 4 fins: slice
nwide a b vdd vdd pmos_lvt l=20n nfin=12
rkeep a b 1k
.ends clk_rotator
