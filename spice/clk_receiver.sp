* ----------------------------------------------------------------------------
* clk_receiver.sp : forwarded 8 GHz clock input receiver
* ----------------------------------------------------------------------------
.subckt clk_receiver ckp ckn c8p c8n vdd vss

* Termination
rtermp  ckp    common {50*res_scale}
rtermn  ckn    common {50*res_scale}
ccommon common vss    {1p*cap_scale}

* AC coupling
ccoupp  ckp    gatep1 {25f*cap_scale}
ccoupn  ckn    gaten1 {25f*cap_scale}

* Gain stage 1
np1p outp1 gatep1 vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: about 30 uA at the trip point, gain near 3.5 at 8 GHz
nn1p outp1 gatep1 vss vss nmos_lvt l=20n nfin=6 $ 6 fins: equal to the pmos for a trip near mid-rail
np1n outn1 gaten1 vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: mirror of the ckp side
nn1n outn1 gaten1 vss vss nmos_lvt l=20n nfin=6 $ 6 fins: mirror of the ckp side
rfb1p   outp1  gatep1 {30k*res_scale}
rfb1n   outn1  gaten1 {30k*res_scale}

* Gain stage 2
np2p outp2 outp1  vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: same trip as stage 1, so the stages couple at DC
nn2p outp2 outp1  vss vss nmos_lvt l=20n nfin=6 $ 6 fins: same trip as stage 1
np2n outn2 outn1  vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: mirror of the ckp side
nn2n outn2 outn1  vss vss nmos_lvt l=20n nfin=6 $ 6 fins: mirror of the ckp side
rfb2p   outp2  outp1  {30k*res_scale}
rfb2n   outn2  outn1  {30k*res_scale}

* Squaring stage
np3p sqp   outp2  vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives the output inverter and the cross-couple
nn3p sqp   outp2  vss vss nmos_lvt l=20n nfin=4 $ 4 fins: balanced with the pmos
np3n sqn   outn2  vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: mirror of the ckp side
nn3n sqn   outn2  vss vss nmos_lvt l=20n nfin=4 $ 4 fins: mirror of the ckp side

* Cross-couple
npxp sqp   sqn    vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: pulls the pair into antiphase without stalling it
nnxp sqp   sqn    vss vss nmos_lvt l=20n nfin=1 $ 1 fin: weak, as the pmos
npxn sqn   sqp    vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: mirror of the ckp side
nnxn sqn   sqp    vss vss nmos_lvt l=20n nfin=1 $ 1 fin: mirror of the ckp side

* Output drivers
np4p c8p   sqp    vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: drives the 37 fins of the duty trim input
nn4p c8p   sqp    vss vss nmos_lvt l=20n nfin=8 $ 8 fins: balanced with the pmos
np4n c8n   sqn    vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: mirror of the ckp side
nn4n c8n   sqn    vss vss nmos_lvt l=20n nfin=8 $ 8 fins: mirror of the ckp side

* Wire loads
cwgp1   gatep1 vss    {0.15f*cap_scale*wire_scale}
cwgn1   gaten1 vss    {0.15f*cap_scale*wire_scale}
cwop1   outp1  vss    {0.15f*cap_scale*wire_scale}
cwon1   outn1  vss    {0.15f*cap_scale*wire_scale}
cwop2   outp2  vss    {0.15f*cap_scale*wire_scale}
cwon2   outn2  vss    {0.15f*cap_scale*wire_scale}
cwsqp   sqp    vss    {0.15f*cap_scale*wire_scale}
cwsqn   sqn    vss    {0.15f*cap_scale*wire_scale}
cwcom   common vss    {0.15f*cap_scale*wire_scale}
.ends clk_receiver
