* ----------------------------------------------------------------------------
* tx_driver.sp : SST line driver with mid-level idle
* ----------------------------------------------------------------------------
.subckt tx_driver txd txdb mid pad vdd vss

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------
* The data polarity comes from txdb. The txd inverter and the weak keeper pair
* pull both edges together to halve serializer skew between the pins.
nin_b   data   txdb vss vss nmos_lvt l=20n nfin=12   $ 12 fins: 25 fF data fanout, pin cap under 6 fF
nip_b   data   txdb vdd vdd pmos_lvt l=20n nfin=16   $ 16 fins: pmos/nmos 4:3 for equal edges
nin_a   datab  txd  vss vss nmos_lvt l=20n nfin=12   $ 12 fins: same load on txd as on txdb
nip_a   datab  txd  vdd vdd pmos_lvt l=20n nfin=16   $ 16 fins: mirror of the txdb inverter
nkn_a   datab  data vss vss nmos_lvt l=20n nfin=2    $ 2 fins: weak skew keeper
nkp_a   datab  data vdd vdd pmos_lvt l=20n nfin=2    $ 2 fins: weak skew keeper
nkn_b   data   datab vss vss nmos_lvt l=20n nfin=2   $ 2 fins: weak skew keeper
nkp_b   data   datab vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: weak skew keeper
nmn     midb   mid  vss vss nmos_lvt l=20n nfin=1    $ 1 fin: static code
nmp     midb   mid  vdd vdd pmos_lvt l=20n nfin=1    $ 1 fin: static code
cw_data  data  vss {0.15f*cap_scale*wire_scale}
cw_datab datab vss {0.15f*cap_scale*wire_scale}
cw_midb  midb  vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Slice 0, held up at mid
* ----------------------------------------------------------------------------
ngn0a  gate0 data vss vss nmos_lvt l=20n nfin=12   $ 12 fins: pulls 122 fins of output gate, with the mux pull-up sized for equal high and low bits at ss_hot
ngn0b  gate0 mid  vss vss nmos_lvt l=20n nfin=2    $ 2 fins: static hold at mid
ngp0b  stack0 mid vdd vdd pmos_lvt l=20n nfin=24  $ 24 fins: series pair for the rise of 122 fins of output gate
ngp0a  gate0 data stack0 vdd pmos_lvt l=20n nfin=24  $ 24 fins: series pair for the rise of 122 fins of output gate
nop0   drain0 gate0 vdd vdd pmos_lvt l=20n nfin=70   $ 70 fins: 128 ohm at vdd/2 at tt (229 at ss_hot), a third of the slice
non0   drain0 gate0 vss vss nmos_lvt l=20n nfin=52   $ 52 fins: 130 ohm at vdd/2 at tt (206 at ss_hot), a third of the slice
rs0    drain0 pad {275*res_scale}
cw_g0  gate0 vss {0.15f*cap_scale*wire_scale}
cw_s0  stack0 vss {0.15f*cap_scale*wire_scale}
cw_d0  drain0 vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Slice 1, held up at mid
* ----------------------------------------------------------------------------
ngn1a  gate1 data vss vss nmos_lvt l=20n nfin=12   $ 12 fins: pulls 122 fins of output gate, with the mux pull-up sized for equal high and low bits at ss_hot
ngn1b  gate1 mid  vss vss nmos_lvt l=20n nfin=2    $ 2 fins: static hold at mid
ngp1b  stack1 mid vdd vdd pmos_lvt l=20n nfin=24  $ 24 fins: series pair for the rise of 122 fins of output gate
ngp1a  gate1 data stack1 vdd pmos_lvt l=20n nfin=24  $ 24 fins: series pair for the rise of 122 fins of output gate
nop1   drain1 gate1 vdd vdd pmos_lvt l=20n nfin=70   $ 70 fins: 128 ohm at vdd/2 at tt (229 at ss_hot), a third of the slice
non1   drain1 gate1 vss vss nmos_lvt l=20n nfin=52   $ 52 fins: 130 ohm at vdd/2 at tt (206 at ss_hot), a third of the slice
rs1    drain1 pad {275*res_scale}
cw_g1  gate1 vss {0.15f*cap_scale*wire_scale}
cw_s1  stack1 vss {0.15f*cap_scale*wire_scale}
cw_d1  drain1 vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Slice 2, held up at mid
* ----------------------------------------------------------------------------
ngn2a  gate2 data vss vss nmos_lvt l=20n nfin=12   $ 12 fins: pulls 122 fins of output gate, with the mux pull-up sized for equal high and low bits at ss_hot
ngn2b  gate2 mid  vss vss nmos_lvt l=20n nfin=2    $ 2 fins: static hold at mid
ngp2b  stack2 mid vdd vdd pmos_lvt l=20n nfin=24  $ 24 fins: series pair for the rise of 122 fins of output gate
ngp2a  gate2 data stack2 vdd pmos_lvt l=20n nfin=24  $ 24 fins: series pair for the rise of 122 fins of output gate
nop2   drain2 gate2 vdd vdd pmos_lvt l=20n nfin=70   $ 70 fins: 128 ohm at vdd/2 at tt (229 at ss_hot), a third of the slice
non2   drain2 gate2 vss vss nmos_lvt l=20n nfin=52   $ 52 fins: 130 ohm at vdd/2 at tt (206 at ss_hot), a third of the slice
rs2    drain2 pad {275*res_scale}
cw_g2  gate2 vss {0.15f*cap_scale*wire_scale}
cw_s2  stack2 vss {0.15f*cap_scale*wire_scale}
cw_d2  drain2 vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Slice 3, held up at mid
* ----------------------------------------------------------------------------
ngn3a  gate3 data vss vss nmos_lvt l=20n nfin=12   $ 12 fins: pulls 122 fins of output gate, with the mux pull-up sized for equal high and low bits at ss_hot
ngn3b  gate3 mid  vss vss nmos_lvt l=20n nfin=2    $ 2 fins: static hold at mid
ngp3b  stack3 mid vdd vdd pmos_lvt l=20n nfin=24  $ 24 fins: series pair for the rise of 122 fins of output gate
ngp3a  gate3 data stack3 vdd pmos_lvt l=20n nfin=24  $ 24 fins: series pair for the rise of 122 fins of output gate
nop3   drain3 gate3 vdd vdd pmos_lvt l=20n nfin=70   $ 70 fins: 128 ohm at vdd/2 at tt (229 at ss_hot), a third of the slice
non3   drain3 gate3 vss vss nmos_lvt l=20n nfin=52   $ 52 fins: 130 ohm at vdd/2 at tt (206 at ss_hot), a third of the slice
rs3    drain3 pad {275*res_scale}
cw_g3  gate3 vss {0.15f*cap_scale*wire_scale}
cw_s3  stack3 vss {0.15f*cap_scale*wire_scale}
cw_d3  drain3 vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Slice 4, held down at mid
* ----------------------------------------------------------------------------
ngp4a  gate4 data vdd vdd pmos_lvt l=20n nfin=11   $ 11 fins: raises 122 fins of output gate, 25.7 ps 10-90% at ss_hot
ngp4b  gate4 midb vdd vdd pmos_lvt l=20n nfin=2    $ 2 fins: static hold at mid
ngn4b  stack4 midb vss vss nmos_lvt l=20n nfin=16  $ 16 fins: series pair, 24.5 ps fall against the pmos 25.7 ps rise at ss_hot
ngn4a  gate4 data stack4 vss nmos_lvt l=20n nfin=16  $ 16 fins: series pair, 24.5 ps fall against the pmos 25.7 ps rise at ss_hot
nop4   drain4 gate4 vdd vdd pmos_lvt l=20n nfin=70   $ 70 fins: 128 ohm at vdd/2 at tt (229 at ss_hot), a third of the slice
non4   drain4 gate4 vss vss nmos_lvt l=20n nfin=52   $ 52 fins: 130 ohm at vdd/2 at tt (206 at ss_hot), a third of the slice
rs4    drain4 pad {275*res_scale}
cw_g4  gate4 vss {0.15f*cap_scale*wire_scale}
cw_s4  stack4 vss {0.15f*cap_scale*wire_scale}
cw_d4  drain4 vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Slice 5, held down at mid
* ----------------------------------------------------------------------------
ngp5a  gate5 data vdd vdd pmos_lvt l=20n nfin=11   $ 11 fins: raises 122 fins of output gate, 25.7 ps 10-90% at ss_hot
ngp5b  gate5 midb vdd vdd pmos_lvt l=20n nfin=2    $ 2 fins: static hold at mid
ngn5b  stack5 midb vss vss nmos_lvt l=20n nfin=16  $ 16 fins: series pair, 24.5 ps fall against the pmos 25.7 ps rise at ss_hot
ngn5a  gate5 data stack5 vss nmos_lvt l=20n nfin=16  $ 16 fins: series pair, 24.5 ps fall against the pmos 25.7 ps rise at ss_hot
nop5   drain5 gate5 vdd vdd pmos_lvt l=20n nfin=70   $ 70 fins: 128 ohm at vdd/2 at tt (229 at ss_hot), a third of the slice
non5   drain5 gate5 vss vss nmos_lvt l=20n nfin=52   $ 52 fins: 130 ohm at vdd/2 at tt (206 at ss_hot), a third of the slice
rs5    drain5 pad {275*res_scale}
cw_g5  gate5 vss {0.15f*cap_scale*wire_scale}
cw_s5  stack5 vss {0.15f*cap_scale*wire_scale}
cw_d5  drain5 vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Slice 6, held down at mid
* ----------------------------------------------------------------------------
ngp6a  gate6 data vdd vdd pmos_lvt l=20n nfin=11   $ 11 fins: raises 122 fins of output gate, 25.7 ps 10-90% at ss_hot
ngp6b  gate6 midb vdd vdd pmos_lvt l=20n nfin=2    $ 2 fins: static hold at mid
ngn6b  stack6 midb vss vss nmos_lvt l=20n nfin=16  $ 16 fins: series pair, 24.5 ps fall against the pmos 25.7 ps rise at ss_hot
ngn6a  gate6 data stack6 vss nmos_lvt l=20n nfin=16  $ 16 fins: series pair, 24.5 ps fall against the pmos 25.7 ps rise at ss_hot
nop6   drain6 gate6 vdd vdd pmos_lvt l=20n nfin=70   $ 70 fins: 128 ohm at vdd/2 at tt (229 at ss_hot), a third of the slice
non6   drain6 gate6 vss vss nmos_lvt l=20n nfin=52   $ 52 fins: 130 ohm at vdd/2 at tt (206 at ss_hot), a third of the slice
rs6    drain6 pad {275*res_scale}
cw_g6  gate6 vss {0.15f*cap_scale*wire_scale}
cw_s6  stack6 vss {0.15f*cap_scale*wire_scale}
cw_d6  drain6 vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Slice 7, held down at mid
* ----------------------------------------------------------------------------
ngp7a  gate7 data vdd vdd pmos_lvt l=20n nfin=11   $ 11 fins: raises 122 fins of output gate, 25.7 ps 10-90% at ss_hot
ngp7b  gate7 midb vdd vdd pmos_lvt l=20n nfin=2    $ 2 fins: static hold at mid
ngn7b  stack7 midb vss vss nmos_lvt l=20n nfin=16  $ 16 fins: series pair, 24.5 ps fall against the pmos 25.7 ps rise at ss_hot
ngn7a  gate7 data stack7 vss nmos_lvt l=20n nfin=16  $ 16 fins: series pair, 24.5 ps fall against the pmos 25.7 ps rise at ss_hot
nop7   drain7 gate7 vdd vdd pmos_lvt l=20n nfin=70   $ 70 fins: 128 ohm at vdd/2 at tt (229 at ss_hot), a third of the slice
non7   drain7 gate7 vss vss nmos_lvt l=20n nfin=52   $ 52 fins: 130 ohm at vdd/2 at tt (206 at ss_hot), a third of the slice
rs7    drain7 pad {275*res_scale}
cw_g7  gate7 vss {0.15f*cap_scale*wire_scale}
cw_s7  stack7 vss {0.15f*cap_scale*wire_scale}
cw_d7  drain7 vss {0.15f*cap_scale*wire_scale}

.ends tx_driver
