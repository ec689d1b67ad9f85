* ----------------------------------------------------------------------------
* rx_ctle.sp : hybrid input network and degenerated CTLE
* ----------------------------------------------------------------------------
.subckt rx_ctle pad ref txd cal peak1 peak0 outp outn vdd vss

* ----------------------------------------------------------------------------
* Input network
* ----------------------------------------------------------------------------
* Every branch has the same RC product (480 ps), so the divider is flat from
* DC up and the far level never wanders. The inverted local bit enters at half
* the line weight (0.50, 0.25, 0.25) and cancels the local step at each gate.

* local bit buffer
* The buffer output lags txd by about 23 ps at tt, and the pad's local edge
* must arrive with it, or the gates see a common-mode glitch.
npinv1 local1 txd    vdd vdd pmos_lvt l=20n nfin=4  $ 4 fins: keeps txd near 0.5 fF
nninv1 local1 txd    vss vss nmos_lvt l=20n nfin=3  $ 3 fins: balanced with the 4-fin pull-up
npinv2 local2 local1 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: fan-out of four
nninv2 local2 local1 vss vss nmos_lvt l=20n nfin=13 $ 13 fins: balanced with the 16-fin pull-up
npinv3 local  local2 vdd vdd pmos_lvt l=20n nfin=64 $ 64 fins: edge as fast as the pad's into 24 fF
nninv3 local  local2 vss vss nmos_lvt l=20n nfin=52 $ 52 fins: balanced with the 64-fin pull-up

* line side
* c3 is the 16 fF branch less the pair's gate and Miller capacitance.
r1p    pad   gp    {15k*res_scale}
c1p    pad   gp    {32f*cap_scale}
r2p    local gp    {30k*res_scale}
c2p    local gp    {16f*cap_scale}
r3p    vdd   gp    {30k*res_scale}
c3p    vdd   gp    {5f*cap_scale}

* reference side
r1n    ref   gn    {15k*res_scale}
c1n    ref   gn    {32f*cap_scale}
r2n    local gn    {30k*res_scale}
c2n    local gn    {16f*cap_scale}
r3n    vdd   gn    {30k*res_scale}
c3n    vdd   gn    {5f*cap_scale}

* offset calibration short
npcalb calb  cal   vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: static control
nncalb calb  cal   vss vss nmos_lvt l=20n nfin=1  $ 1 fin: static control
nncal  gp    cal   gn  vss nmos_lvt l=20n nfin=2  $ 2 fins: well below the 7.5 kohm gate node
npcal  gp    calb  gn  vdd pmos_lvt l=20n nfin=2  $ 2 fins: conducts at the 0.44 V gate level

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
rbias  vdd   nbias {10k*res_scale}
nnbias nbias nbias vss vss nmos_lvt l=20n nfin=4  $ 4 fins: 32 uA reference, tail ratio 16

* ----------------------------------------------------------------------------
* Pair with source degeneration
* ----------------------------------------------------------------------------
rlp    vdd   outp  {540*res_scale}
rln    vdd   outn  {540*res_scale}
nnp    outn  gp    sp  vss nmos_lvt l=20n nfin=160 $ 160 fins: gm/Id near 17 at 0.45 mA
nnn    outp  gn    sn  vss nmos_lvt l=20n nfin=160 $ 160 fins: matches the line side
nntp   sp    nbias vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 0.45 mA at 0.13 V headroom
nntn   sn    nbias vss vss nmos_lvt l=20n nfin=64 $ 64 fins: matches the line side
cs     sp    sn    {200f*cap_scale}
rs     sp    sn    {800*res_scale}

* peaking code
* A set peak bit opens its shunt, so a higher code means more degeneration and
* more peaking. The switches sit at the differential midpoint.
npkb1  peakb1 peak1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static control
nnkb1  peakb1 peak1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static control
npkb0  peakb0 peak0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static control
nnkb0  peakb0 peak0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static control
r1sp   sp     m1p   {830*res_scale}
nsw1   m1p    peakb1 m1n vss nmos_lvt l=20n nfin=8 $ 8 fins: small against the 1.66 kohm shunt
r1sn   m1n    sn    {830*res_scale}
r0sp   sp     m0p   {1750*res_scale}
nsw0   m0p    peakb0 m0n vss nmos_lvt l=20n nfin=4 $ 4 fins: small against the 3.5 kohm shunt
r0sn   m0n    sn    {1750*res_scale}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwlocal local vss {0.15f*cap_scale*wire_scale}
cwloc1  local1 vss {0.15f*cap_scale*wire_scale}
cwloc2  local2 vss {0.15f*cap_scale*wire_scale}
cwgp    gp    vss {0.15f*cap_scale*wire_scale}
cwgn    gn    vss {0.15f*cap_scale*wire_scale}
cwcalb  calb  vss {0.15f*cap_scale*wire_scale}
cwbias  nbias vss {0.15f*cap_scale*wire_scale}
cwsp    sp    vss {0.15f*cap_scale*wire_scale}
cwsn    sn    vss {0.15f*cap_scale*wire_scale}
cwpkb1  peakb1 vss {0.15f*cap_scale*wire_scale}
cwpkb0  peakb0 vss {0.15f*cap_scale*wire_scale}
cwm1p   m1p   vss {0.15f*cap_scale*wire_scale}
cwm1n   m1n   vss {0.15f*cap_scale*wire_scale}
cwm0p   m0p   vss {0.15f*cap_scale*wire_scale}
cwm0n   m0n   vss {0.15f*cap_scale*wire_scale}

.ends rx_ctle
