* ----------------------------------------------------------------------------
* model_gate_loads.sp : clock pin loads for the stand-in guards
* ----------------------------------------------------------------------------
.subckt rx_comparator inp inn clk q qb vdd vss
ninp     left  inp   tail  vss nmos_lvt l=20n nfin=12
ninn     right inn   tail  vss nmos_lvt l=20n nfin=12
ntail    tail  clk   vss   vss nmos_lvt l=20n nfin=12
nrstop   outn  clk   vdd   vdd pmos_lvt l=20n nfin=2
nrston   outp  clk   vdd   vdd pmos_lvt l=20n nfin=2
nrstlp   left  clk   vdd   vdd pmos_lvt l=20n nfin=2
nrstln   right clk
+ vdd vdd pmos_lvt l=20n nfin=3 $ one fin more than the core
.ends rx_comparator
.subckt rx_retimer rck_0 rck_90 vdd vss
npck0b   clock0b rck_0 vdd vdd pmos_lvt l=20n nfin=2
nnck0b   clock0b rck_0 vss vss nmos_lvt l=20n nfin=2
npck0    clock0  clock0b vdd vdd pmos_lvt l=20n nfin=2
.ends rx_retimer
