* ----------------------------------------------------------------------------
* model_late_paths.sp : serializer and replica pins with two late outputs
* ----------------------------------------------------------------------------
.subckt tx_serializer d0 tck_0 tck_90 tck_180 txd txdb txlate5 txlate6 vdd vss
* main mux node and predriver
npleg    mux    d0      vdd  vdd pmos_lvt l=20n nfin=6
nnclk    mux    tck_0   vss  vss nmos_lvt l=20n nfin=6
npfirst  early  mux     vdd  vdd pmos_lvt l=20n nfin=4
nnfirst  early  mux     vss  vss nmos_lvt l=20n nfin=4
npout    txd    early   vdd  vdd pmos_lvt l=20n nfin=13
nnout    txd    early   vss  vss nmos_lvt l=20n nfin=10
npoutb   txdb   txd     vdd  vdd pmos_lvt l=20n nfin=13
nnoutb   txdb   txd     vss  vss nmos_lvt l=20n nfin=10
cw_mux   mux    vss {0.15f*cap_scale*wire_scale}
cw_early early  vss {0.15f*cap_scale*wire_scale}
* late bit 5, a mux node of its own
nnl5     late5  tck_90  mux  vss nmos_lvt l=20n nfin=2
npl5a    l5a    late5   vdd  vdd pmos_lvt l=20n nfin=2
nnl5a    l5a    late5   vss  vss nmos_lvt l=20n nfin=2
npl5b    txlate5 l5a    vdd  vdd pmos_lvt l=20n nfin=4
nnl5b    txlate5 l5a    vss  vss nmos_lvt l=20n nfin=3
* late bit 6, behind a stack
nnl6     late6  tck_180 mux  vss nmos_lvt l=20n nfin=2
npl6a    txlate6 late6  vdd  vdd pmos_lvt l=20n nfin=4
nnl6a    txlate6 late6  s6   vss nmos_lvt l=20n nfin=6
nnl6b    s6     vdd     vss  vss nmos_lvt l=20n nfin=6
cw_late6 late6  vss {0.15f*cap_scale*wire_scale}
.ends tx_serializer

.subckt tx_replica txd txdb tap5in tap6in mid step0 ref vdd vss
rdummy ref vss 1k
.ends tx_replica
