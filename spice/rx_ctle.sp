* ----------------------------------------------------------------------------
* rx_ctle.sp : hybrid input network and degenerated CTLE
* ----------------------------------------------------------------------------
.subckt rx_ctle pad ref txd cal mid peak1 peak0 outp outn vdd vss

* ----------------------------------------------------------------------------
* Input network
* ----------------------------------------------------------------------------
* Every branch has the same RC product (480 ps), so the divider is flat from
* DC up and the far level never wanders. The inverted local bit enters at half
* the line weight (0.50, 0.25, 0.25) and cancels the local step at each gate.

* local bit buffer
* The buffer output lags txd by about 24 ps at tt, and the pad's local edge
* must arrive with it, or the gates see a common-mode glitch. The branch is
* split in two halves, and mid holds one high and the other low, so that the
* gates sit at their mission common mode while both ends idle at mid.
npinv1 local1     txd    vdd vdd pmos_lvt l=20n nfin=5  $ 5 fins: drives both halves, txd near 0.6 fF
nninv1 local1     txd    vss vss nmos_lvt l=20n nfin=4  $ 4 fins: balanced with the 5-fin pull-up
npmidb midb       mid    vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: static control
nnmidb midb       mid    vss vss nmos_lvt l=20n nfin=1  $ 1 fin: static control

* upper half, held high by mid
npup2a upx        mid    vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: stack of two, as a 6-fin pull-up
npup2b up2        local1 upx vdd pmos_lvt l=20n nfin=12 $ 12 fins: stack of two, as a 6-fin pull-up
nnup2a up2        local1 vss vss nmos_lvt l=20n nfin=5  $ 5 fins: balanced with the pull-up stack
nnup2b up2        mid    vss vss nmos_lvt l=20n nfin=5  $ 5 fins: mid pulls up2 low
npup3  local_up   up2    vdd vdd pmos_lvt l=20n nfin=32 $ 32 fins: half the 64-fin driver
nnup3  local_up   up2    vss vss nmos_lvt l=20n nfin=26 $ 26 fins: balanced with the 32-fin pull-up

* lower half, held low by mid
npdn2a dn2        local1 vdd vdd pmos_lvt l=20n nfin=6  $ 6 fins: as the upper half's pull-up
npdn2b dn2        midb   vdd vdd pmos_lvt l=20n nfin=6  $ 6 fins: mid pulls dn2 high
nndn2a dn2        local1 dnx vss nmos_lvt l=20n nfin=10 $ 10 fins: stack of two, as a 5-fin pull-down
nndn2b dnx        midb   vss vss nmos_lvt l=20n nfin=10 $ 10 fins: stack of two, as a 5-fin pull-down
npdn3  local_down dn2    vdd vdd pmos_lvt l=20n nfin=32 $ 32 fins: half the 64-fin driver
nndn3  local_down dn2    vss vss nmos_lvt l=20n nfin=26 $ 26 fins: balanced with the 32-fin pull-up

* line side
* c3 is the 16 fF branch less the pair's gate and Miller capacitance.
r1p    pad        gp    {15k*res_scale}
c1p    pad        gp    {32f*cap_scale}
r2pu   local_up   gp    {60k*res_scale}
c2pu   local_up   gp    {8f*cap_scale}
r2pd   local_down gp    {60k*res_scale}
c2pd   local_down gp    {8f*cap_scale}
r3p    vdd        gp    {30k*res_scale}
c3p    vdd        gp    {5f*cap_scale}

* reference side
r1n    ref        gn    {15k*res_scale}
c1n    ref        gn    {32f*cap_scale}
r2nu   local_up   gn    {60k*res_scale}
c2nu   local_up   gn    {8f*cap_scale}
r2nd   local_down gn    {60k*res_scale}
c2nd   local_down gn    {8f*cap_scale}
r3n    vdd        gn    {30k*res_scale}
c3n    vdd        gn    {5f*cap_scale}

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
cwloc1  local1 vss {0.15f*cap_scale*wire_scale}
cwup    local_up vss {0.15f*cap_scale*wire_scale}
cwdn    local_down vss {0.15f*cap_scale*wire_scale}
cwup2   up2   vss {0.15f*cap_scale*wire_scale}
cwdn2   dn2   vss {0.15f*cap_scale*wire_scale}
cwupx   upx   vss {0.15f*cap_scale*wire_scale}
cwdnx   dnx   vss {0.15f*cap_scale*wire_scale}
cwmidb  midb  vss {0.15f*cap_scale*wire_scale}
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
