* ----------------------------------------------------------------------------
* tx_replica.sp : eighth-scale replica driver and reference ladder
* ----------------------------------------------------------------------------
.subckt tx_replica txd txdb mid step4 step3 step2 step1 step0 tail3 tail2 tail1 tail0 ref vdd vss

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------
nin_b    data     txdb     vss      vss nmos_lvt l=20n nfin=2   $ 2 fins: data fanout of an eighth driver
nip_b    data     txdb     vdd      vdd pmos_lvt l=20n nfin=3   $ 3 fins: rising data edge as fast as in the driver
nin_a    datab    txd      vss      vss nmos_lvt l=20n nfin=2   $ 2 fins: same load on txd as on txdb
nip_a    datab    txd      vdd      vdd pmos_lvt l=20n nfin=3   $ 3 fins: same load on txd as on txdb
nmn      midb     mid      vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nmp      midb     mid      vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
cw_data       data     vss {0.15f*cap_scale*wire_scale}
cw_datab      datab    vss {0.15f*cap_scale*wire_scale}
cw_midb       midb     vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Half slice held up at mid
* ----------------------------------------------------------------------------
ngnua    gateup   data     vss      vss nmos_lvt l=20n nfin=4   $ 4 fins: half of one driver slice
ngnub    gateup   mid      vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static hold at mid
ngpub    stackup  mid      vdd      vdd pmos_lvt l=20n nfin=12  $ 12 fins: half of one driver slice
ngpua    gateup   data     stackup  vdd pmos_lvt l=20n nfin=12  $ 12 fins: half of one driver slice
nopu     drainup  gateup   vdd      vdd pmos_lvt l=20n nfin=35  $ 35 fins: half of one driver slice
nonu     drainup  gateup   vss      vss nmos_lvt l=20n nfin=26  $ 26 fins: half of one driver slice
rsu      drainup  ref      {550*res_scale}
cw_gateup     gateup   vss {0.15f*cap_scale*wire_scale}
cw_stackup    stackup  vss {0.15f*cap_scale*wire_scale}
cw_drainup    drainup  vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Half slice held down at mid
* ----------------------------------------------------------------------------
ngpda    gatedn   data     vdd      vdd pmos_lvt l=20n nfin=6   $ 6 fins: half of one driver slice
ngpdb    gatedn   midb     vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static hold at mid
ngndb    stackdn  midb     vss      vss nmos_lvt l=20n nfin=8   $ 8 fins: half of one driver slice
ngnda    gatedn   data     stackdn  vss nmos_lvt l=20n nfin=8   $ 8 fins: half of one driver slice
nopd     draindn  gatedn   vdd      vdd pmos_lvt l=20n nfin=35  $ 35 fins: half of one driver slice
nond     draindn  gatedn   vss      vss nmos_lvt l=20n nfin=26  $ 26 fins: half of one driver slice
rsd      draindn  ref      {550*res_scale}
cw_gatedn     gatedn   vss {0.15f*cap_scale*wire_scale}
cw_stackdn    stackdn  vss {0.15f*cap_scale*wire_scale}
cw_draindn    draindn  vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Ladder and step trim
* ----------------------------------------------------------------------------
* A set step bit removes its leg pair, so a higher code gives a larger step.
* Each pair adds conductance to vdd/2 only, and the level at mid is kept.
rfixp    vdd      ref      {1074*res_scale}
rfixn    ref      vss      {1074*res_scale}
nsi0     stepb0   step0    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nsj0     stepb0   step0    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nsp0     legp0    step0    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: 17% of a 47.1 kohm leg
nsn0     legn0    stepb0   vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: 12% of a 47.1 kohm leg
rlp0     legp0    ref      {39259*res_scale}
rln0     ref      legn0    {41259*res_scale}
cw_stepb0     stepb0   vss {0.15f*cap_scale*wire_scale}
cw_legp0      legp0    vss {0.15f*cap_scale*wire_scale}
cw_legn0      legn0    vss {0.15f*cap_scale*wire_scale}
nsi1     stepb1   step1    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nsj1     stepb1   step1    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nsp1     legp1    step1    vdd      vdd pmos_lvt l=20n nfin=2   $ 2 fins: 17% of a 23.5 kohm leg
nsn1     legn1    stepb1   vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: 25% of a 23.5 kohm leg
rlp1     legp1    ref      {19630*res_scale}
rln1     ref      legn1    {17730*res_scale}
cw_stepb1     stepb1   vss {0.15f*cap_scale*wire_scale}
cw_legp1      legp1    vss {0.15f*cap_scale*wire_scale}
cw_legn1      legn1    vss {0.15f*cap_scale*wire_scale}
nsi2     stepb2   step2    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nsj2     stepb2   step2    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nsp2     legp2    step2    vdd      vdd pmos_lvt l=20n nfin=3   $ 3 fins: 22% of a 11.8 kohm leg
nsn2     legn2    stepb2   vss      vss nmos_lvt l=20n nfin=2   $ 2 fins: 25% of a 11.8 kohm leg
rlp2     legp2    ref      {9165*res_scale}
rln2     ref      legn2    {8865*res_scale}
cw_stepb2     stepb2   vss {0.15f*cap_scale*wire_scale}
cw_legp2      legp2    vss {0.15f*cap_scale*wire_scale}
cw_legn2      legn2    vss {0.15f*cap_scale*wire_scale}
nsi3     stepb3   step3    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nsj3     stepb3   step3    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nsp3     legp3    step3    vdd      vdd pmos_lvt l=20n nfin=5   $ 5 fins: 27% of a 5.9 kohm leg
nsn3     legn3    stepb3   vss      vss nmos_lvt l=20n nfin=4   $ 4 fins: 25% of a 5.9 kohm leg
rlp3     legp3    ref      {4322*res_scale}
rln3     ref      legn3    {4432*res_scale}
cw_stepb3     stepb3   vss {0.15f*cap_scale*wire_scale}
cw_legp3      legp3    vss {0.15f*cap_scale*wire_scale}
cw_legn3      legn3    vss {0.15f*cap_scale*wire_scale}
nsi4     stepb4   step4    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nsj4     stepb4   step4    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nsp4     legp4    step4    vdd      vdd pmos_lvt l=20n nfin=11  $ 11 fins: 24% of a 2.9 kohm leg
nsn4     legn4    stepb4   vss      vss nmos_lvt l=20n nfin=8   $ 8 fins: 25% of a 2.9 kohm leg
rlp4     legp4    ref      {2232*res_scale}
rln4     ref      legn4    {2216*res_scale}
cw_stepb4     stepb4   vss {0.15f*cap_scale*wire_scale}
cw_legp4      legp4    vss {0.15f*cap_scale*wire_scale}
cw_legn4      legn4    vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Echo tail
* ----------------------------------------------------------------------------
* Two injectors of 17.1 kohm feed the tail capacitor. The neutral code (tail3:2
* = 10) has injector 1 follow the local bit, so the capacitor sees no change at
* an edge. Each injector step away from that moves ref by about 8 mV, which then
* decays with the capacitor.
ntn3     tailb3   tail3    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
ntp3     tailb3   tail3    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
ntn2     tailb2   tail2    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
ntp2     tailb2   tail2    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code

* follow enables
nen1a    enfollow1 tailb3   vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nen1b    enfollow1 mid      vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nep1b    en1s     mid      vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nep1a    enfollow1 tailb3   en1s     vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nen2a    enfollow2 tailb3   vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nen2b    enfollow2 tailb2   vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nen2c    enfollow2 mid      vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nep2c    en2s1    mid      vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nep2b    en2s2    tailb2   en2s1    vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nep2a    enfollow2 tailb3   en2s2    vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code

* oppose enable
nen3a    enoppose1 tail3    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nen3b    enoppose1 tail2    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nen3c    enoppose1 mid      vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
nep3c    en3s1    mid      vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nep3b    en3s2    tail2    en3s1    vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nep3a    enoppose1 tail3    en3s2    vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
cw_tailb3     tailb3   vss {0.15f*cap_scale*wire_scale}
cw_tailb2     tailb2   vss {0.15f*cap_scale*wire_scale}
cw_enfollow1  enfollow1 vss {0.15f*cap_scale*wire_scale}
cw_en1s       en1s     vss {0.15f*cap_scale*wire_scale}
cw_enfollow2  enfollow2 vss {0.15f*cap_scale*wire_scale}
cw_en2s1      en2s1    vss {0.15f*cap_scale*wire_scale}
cw_en2s2      en2s2    vss {0.15f*cap_scale*wire_scale}
cw_enoppose1  enoppose1 vss {0.15f*cap_scale*wire_scale}
cw_en3s1      en3s1    vss {0.15f*cap_scale*wire_scale}
cw_en3s2      en3s2    vss {0.15f*cap_scale*wire_scale}

* injector 1: aoi22(enfollow1, data, enoppose1, datab), then an inverter
nan1a    inj1b    enfollow1 aoi1s1   vss nmos_lvt l=20n nfin=1   $ 1 fin: drives the injector inverter
nan1b    aoi1s1   data     vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: drives the injector inverter
nan1c    inj1b    enoppose1 aoi1s2   vss nmos_lvt l=20n nfin=1   $ 1 fin: drives the injector inverter
nan1d    aoi1s2   datab    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: drives the injector inverter
nap1a    aoi1p    enfollow1 vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: drives the injector inverter
nap1b    aoi1p    data     vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: drives the injector inverter
nap1c    inj1b    enoppose1 aoi1p    vdd pmos_lvt l=20n nfin=1   $ 1 fin: drives the injector inverter
nap1d    inj1b    datab    aoi1p    vdd pmos_lvt l=20n nfin=1   $ 1 fin: drives the injector inverter
nai1n    inj1     inj1b    vss      vss nmos_lvt l=20n nfin=4   $ 4 fins: 1.5 kohm of the 17 kohm injector
nai1p    inj1     inj1b    vdd      vdd pmos_lvt l=20n nfin=4   $ 4 fins: 2 kohm of the 17 kohm injector

* injector 2: nand(enfollow2, data), then an inverter
nan2a    inj2b    enfollow2 nd2s     vss nmos_lvt l=20n nfin=1   $ 1 fin: drives the injector inverter
nan2b    nd2s     data     vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: drives the injector inverter
nap2a    inj2b    enfollow2 vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: drives the injector inverter
nap2b    inj2b    data     vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: drives the injector inverter
nai2n    inj2     inj2b    vss      vss nmos_lvt l=20n nfin=4   $ 4 fins: 1.5 kohm of the 17 kohm injector
nai2p    inj2     inj2b    vdd      vdd pmos_lvt l=20n nfin=4   $ 4 fins: 2 kohm of the 17 kohm injector
cw_aoi1s1     aoi1s1   vss {0.15f*cap_scale*wire_scale}
cw_aoi1s2     aoi1s2   vss {0.15f*cap_scale*wire_scale}
cw_aoi1p      aoi1p    vss {0.15f*cap_scale*wire_scale}
cw_inj1b      inj1b    vss {0.15f*cap_scale*wire_scale}
cw_inj1       inj1     vss {0.15f*cap_scale*wire_scale}
cw_nd2s       nd2s     vss {0.15f*cap_scale*wire_scale}
cw_inj2b      inj2b    vss {0.15f*cap_scale*wire_scale}
cw_inj2       inj2     vss {0.15f*cap_scale*wire_scale}

* tail1:0 add 9.1 fF and 18.3 fF through transmission gates (120 to 360 ps).
* The 2 Mohm leaks keep an idle capacitor's node defined for the operating point.
rinj1    inj1     tailnode {15.3k*res_scale}
rinj2    inj2     tailnode {15.3k*res_scale}
ctail    tailnode ref      {13.7f*cap_scale}
ntgn0    tailnode tail0    tailcap0 vss nmos_lvt l=20n nfin=2   $ 2 fins: small against the 8.6 kohm source
ntgp0    tailnode tailenb0 tailcap0 vdd pmos_lvt l=20n nfin=2   $ 2 fins: small against the 8.6 kohm source
ntin0    tailenb0 tail0    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
ntip0    tailenb0 tail0    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
ctail0   tailcap0 ref      {9.1f*cap_scale}
rleak0   tailcap0 tailnode {2meg*res_scale}
cw_tailcap0   tailcap0 vss {0.15f*cap_scale*wire_scale}
cw_tailenb0   tailenb0 vss {0.15f*cap_scale*wire_scale}
ntgn1    tailnode tail1    tailcap1 vss nmos_lvt l=20n nfin=2   $ 2 fins: small against the 8.6 kohm source
ntgp1    tailnode tailenb1 tailcap1 vdd pmos_lvt l=20n nfin=2   $ 2 fins: small against the 8.6 kohm source
ntin1    tailenb1 tail1    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
ntip1    tailenb1 tail1    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
ctail1   tailcap1 ref      {18.3f*cap_scale}
rleak1   tailcap1 tailnode {2meg*res_scale}
cw_tailcap1   tailcap1 vss {0.15f*cap_scale*wire_scale}
cw_tailenb1   tailenb1 vss {0.15f*cap_scale*wire_scale}
cw_tailnode   tailnode vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* Reference node
* ----------------------------------------------------------------------------
* The pad sees 25 ohm with 150 fF and the CTLE's 15 fF, so ref needs about
* 21 fF on its 200 ohm source. The CTLE input brings 15 fF and the switches
* about 3 fF, which leaves 3 fF here.
cref     ref      vss      {3f*cap_scale}

.ends tx_replica
