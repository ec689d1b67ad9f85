* ----------------------------------------------------------------------------
* clk_dcc.sp : 8 GHz duty-cycle trim and duty detector
* ----------------------------------------------------------------------------
.subckt clk_dcc c8p c8n dcc3 dcc2 dcc1 dcc0 d8p d8n duty vdd vss

* Code complements
npb3  dccb3     dcc3   vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: static code
nnb3  dccb3     dcc3   vss    vss nmos_lvt l=20n nfin=1 $ 1 fin: static code
npb2  dccb2     dcc2   vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: static code
nnb2  dccb2     dcc2   vss    vss nmos_lvt l=20n nfin=1 $ 1 fin: static code
npb1  dccb1     dcc1   vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: static code
nnb1  dccb1     dcc1   vss    vss nmos_lvt l=20n nfin=1 $ 1 fin: static code
npb0  dccb0     dcc0   vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: static code
nnb0  dccb0     dcc0   vss    vss nmos_lvt l=20n nfin=1 $ 1 fin: static code

* Trim stage, d8p side
* A higher code takes pull-up legs out and puts pull-down legs in. trimp then
* stays low longer and d8p high longer.
nptp  trimp     c8p    vdd    vdd pmos_lvt l=20n nfin=3 $ 3 fins: base pull-up, sets the trim range
nntp  trimp     c8p    vss    vss nmos_lvt l=20n nfin=3 $ 3 fins: base pull-down, as the pmos
npip3 trimp     c8p    pup3   vdd pmos_lvt l=20n nfin=8 $ 8 fins: bit 3 leg
npsp3 pup3      dcc3   vdd    vdd pmos_lvt l=20n nfin=8 $ 8 fins: bit 3 leg switch
npip2 trimp     c8p    pup2   vdd pmos_lvt l=20n nfin=4 $ 4 fins: bit 2 leg
npsp2 pup2      dcc2   vdd    vdd pmos_lvt l=20n nfin=4 $ 4 fins: bit 2 leg switch
npip1 trimp     c8p    pup1   vdd pmos_lvt l=20n nfin=2 $ 2 fins: bit 1 leg
npsp1 pup1      dcc1   vdd    vdd pmos_lvt l=20n nfin=2 $ 2 fins: bit 1 leg switch
npip0 trimp     c8p    pup0   vdd pmos_lvt l=20n nfin=1 $ 1 fin: bit 0 leg
npsp0 pup0      dcc0   vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: bit 0 leg switch
npbi  trimp     c8p    pupb   vdd pmos_lvt l=20n nfin=1 $ 1 fin: fixed leg, balances code 8 at 8 legs up and 8 down
npbs  pupb      vss    vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: fixed leg switch, always on
nnip3 trimp     c8p    pdn3   vss nmos_lvt l=20n nfin=8 $ 8 fins: bit 3 leg
nnsp3 pdn3      dcc3   vss    vss nmos_lvt l=20n nfin=8 $ 8 fins: bit 3 leg switch
nnip2 trimp     c8p    pdn2   vss nmos_lvt l=20n nfin=4 $ 4 fins: bit 2 leg
nnsp2 pdn2      dcc2   vss    vss nmos_lvt l=20n nfin=4 $ 4 fins: bit 2 leg switch
nnip1 trimp     c8p    pdn1   vss nmos_lvt l=20n nfin=2 $ 2 fins: bit 1 leg
nnsp1 pdn1      dcc1   vss    vss nmos_lvt l=20n nfin=2 $ 2 fins: bit 1 leg switch
nnip0 trimp     c8p    pdn0   vss nmos_lvt l=20n nfin=1 $ 1 fin: bit 0 leg
nnsp0 pdn0      dcc0   vss    vss nmos_lvt l=20n nfin=1 $ 1 fin: bit 0 leg switch

* Trim stage, d8n side
* The legs are switched by the complement code, the mirror of the d8p side.
nptn  trimn     c8n    vdd    vdd pmos_lvt l=20n nfin=3 $ 3 fins: mirror of the d8p side
nntn  trimn     c8n    vss    vss nmos_lvt l=20n nfin=3 $ 3 fins: mirror of the d8p side
npin3 trimn     c8n    nup3   vdd pmos_lvt l=20n nfin=8 $ 8 fins: bit 3 leg
npsn3 nup3      dccb3  vdd    vdd pmos_lvt l=20n nfin=8 $ 8 fins: bit 3 leg switch
npin2 trimn     c8n    nup2   vdd pmos_lvt l=20n nfin=4 $ 4 fins: bit 2 leg
npsn2 nup2      dccb2  vdd    vdd pmos_lvt l=20n nfin=4 $ 4 fins: bit 2 leg switch
npin1 trimn     c8n    nup1   vdd pmos_lvt l=20n nfin=2 $ 2 fins: bit 1 leg
npsn1 nup1      dccb1  vdd    vdd pmos_lvt l=20n nfin=2 $ 2 fins: bit 1 leg switch
npin0 trimn     c8n    nup0   vdd pmos_lvt l=20n nfin=1 $ 1 fin: bit 0 leg
npsn0 nup0      dccb0  vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: bit 0 leg switch
nnbi  trimn     c8n    ndnb   vss nmos_lvt l=20n nfin=1 $ 1 fin: fixed leg, balances code 8 as on the d8p side
nnbs  ndnb      vdd    vss    vss nmos_lvt l=20n nfin=1 $ 1 fin: fixed leg switch, always on
nnin3 trimn     c8n    ndn3   vss nmos_lvt l=20n nfin=8 $ 8 fins: bit 3 leg
nnsn3 ndn3      dccb3  vss    vss nmos_lvt l=20n nfin=8 $ 8 fins: bit 3 leg switch
nnin2 trimn     c8n    ndn2   vss nmos_lvt l=20n nfin=4 $ 4 fins: bit 2 leg
nnsn2 ndn2      dccb2  vss    vss nmos_lvt l=20n nfin=4 $ 4 fins: bit 2 leg switch
nnin1 trimn     c8n    ndn1   vss nmos_lvt l=20n nfin=2 $ 2 fins: bit 1 leg
nnsn1 ndn1      dccb1  vss    vss nmos_lvt l=20n nfin=2 $ 2 fins: bit 1 leg switch
nnin0 trimn     c8n    ndn0   vss nmos_lvt l=20n nfin=1 $ 1 fin: bit 0 leg
nnsn0 ndn0      dccb0  vss    vss nmos_lvt l=20n nfin=1 $ 1 fin: bit 0 leg switch

* Cross-couple
npxp  trimp     trimn  vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeps the trimmed pair in antiphase
nnxp  trimp     trimn  vss    vss nmos_lvt l=20n nfin=1 $ 1 fin: weak, as the pmos
npxn  trimn     trimp  vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: mirror of the d8p side
nnxn  trimn     trimp  vss    vss nmos_lvt l=20n nfin=1 $ 1 fin: mirror of the d8p side

* Output drivers
npop  d8p       trimp  vdd    vdd pmos_lvt l=20n nfin=8 $ 8 fins: 22 gate fins of divider, rotator and detector tap plus the 3 fF spine
nnop  d8p       trimp  vss    vss nmos_lvt l=20n nfin=8 $ 8 fins: balanced with the pmos
npon  d8n       trimn  vdd    vdd pmos_lvt l=20n nfin=8 $ 8 fins: mirror of d8p
nnon  d8n       trimn  vss    vss nmos_lvt l=20n nfin=8 $ 8 fins: mirror of d8p

* Duty filters
* Two RC poles of 0.24 ns hold the 8 GHz ripple of filtp2 - filtn2 to a few
* mV. The comparator is clocked from d8n, so it samples that ripple near its
* peak, which puts its trip 0.2 to 0.3% of duty below 50%. The engine keeps
* the upper code of the pair around the trip, so the residue then lies more
* evenly about 50% instead of up to a whole step above it.
rfp1    d8p       filtp1 {12k*res_scale}
cfp1    filtp1    vss    {20f*cap_scale}
rfp2    filtp1    filtp2 {12k*res_scale}
cfp2    filtp2    vss    {20f*cap_scale}
rfn1    d8n       filtn1 {12k*res_scale}
cfn1    filtn1    vss    {20f*cap_scale}
rfn2    filtn1    filtn2 {12k*res_scale}
cfn2    filtn2    vss    {20f*cap_scale}

* Detector clock
* Four stages from a 1-fin tap keep d8n's load at one fin while the last
* stage drives the wide tail and resets.
npc1  clka      d8n    vdd    vdd pmos_lvt l=20n nfin=1   $ 1 fin: light tap on d8n
nnc1  clka      d8n    vss    vss nmos_lvt l=20n nfin=1   $ 1 fin: light tap on d8n
npcd  dummy     d8p    vdd    vdd pmos_lvt l=20n nfin=1   $ 1 fin: matches the tap on d8n
nncd  dummy     d8p    vss    vss nmos_lvt l=20n nfin=1   $ 1 fin: matches the tap on d8n
npdl  dummyload dummy  vdd    vdd pmos_lvt l=20n nfin=2   $ 2 fins: same load as the second stage
nndl  dummyload dummy  vss    vss nmos_lvt l=20n nfin=2   $ 2 fins: same load as the second stage
npc2  clkb      clka   vdd    vdd pmos_lvt l=20n nfin=2   $ 2 fins: fan-out of three into the third stage
nnc2  clkb      clka   vss    vss nmos_lvt l=20n nfin=2   $ 2 fins: as the pmos
npc3  clkc      clkb   vdd    vdd pmos_lvt l=20n nfin=6   $ 6 fins: fan-out of three into the last stage
nnc3  clkc      clkb   vss    vss nmos_lvt l=20n nfin=6   $ 6 fins: as the pmos
npc4  clk       clkc   vdd    vdd pmos_lvt l=20n nfin=16  $ 16 fins: 56 fins of tail and resets
nnc4  clk       clkc   vss    vss nmos_lvt l=20n nfin=16  $ 16 fins: as the pmos

* Comparator
* sidem falls first when filtp2 is above filtn2.
nntl  tail      clk    vss    vss nmos_lvt l=20n nfin=32  $ 32 fins: a quarter of the pair, resolves within the high phase at ss_cold
nnip  nodep     filtp2 tail   vss nmos_lvt l=20n nfin=128 $ 128 fins: input pair, 3.1 mV offset sigma, loads only the filter and not d8p
nnin  noden     filtn2 tail   vss nmos_lvt l=20n nfin=128 $ 128 fins: input pair
nnlm  sidem     sidep  nodep  vss nmos_lvt l=20n nfin=16  $ 16 fins: regenerative pair, an eighth of the input pair
nnlp  sidep     sidem  noden  vss nmos_lvt l=20n nfin=16  $ 16 fins: regenerative pair
nplm  sidem     sidep  vdd    vdd pmos_lvt l=20n nfin=8   $ 8 fins: regenerative pair, its offset divided by the input pair's gain
nplp  sidep     sidem  vdd    vdd pmos_lvt l=20n nfin=8   $ 8 fins: regenerative pair
nprm  sidem     clk    vdd    vdd pmos_lvt l=20n nfin=4   $ 4 fins: resets the side node within the low phase
nprp  sidep     clk    vdd    vdd pmos_lvt l=20n nfin=4   $ 4 fins: resets the side node within the low phase
nprnp nodep     clk    vdd    vdd pmos_lvt l=20n nfin=8   $ 8 fins: resets 144 fins of drain and source within the low phase
nprnn noden     clk    vdd    vdd pmos_lvt l=20n nfin=8   $ 8 fins: resets 144 fins of drain and source within the low phase

* Set-reset latch
npsa  flag      sidem  vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand, minimum size
npsb  flag      flagb  vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand, minimum size
nnsa  flag      sidem  stacka vss nmos_lvt l=20n nfin=1 $ 1 fin: nand, minimum size
nnsb  stacka    flagb  vss    vss nmos_lvt l=20n nfin=1 $ 1 fin: nand, minimum size
npra  flagb     sidep  vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand, minimum size
nprb  flagb     flag   vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand, minimum size
nnra  flagb     sidep  stackb vss nmos_lvt l=20n nfin=1 $ 1 fin: nand, minimum size
nnrb  stackb    flag   vss    vss nmos_lvt l=20n nfin=1 $ 1 fin: nand, minimum size

* Duty output
npd1  flagi     flag   vdd    vdd pmos_lvt l=20n nfin=1 $ 1 fin: buffer for the register input
nnd1  flagi     flag   vss    vss nmos_lvt l=20n nfin=1 $ 1 fin: buffer for the register input
npd2  duty      flagi  vdd    vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the route to the logic
nnd2  duty      flagi  vss    vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the route to the logic

* Wire loads
cwbit3  dccb3     vss    {0.15f*cap_scale*wire_scale}
cwbit2  dccb2     vss    {0.15f*cap_scale*wire_scale}
cwbit1  dccb1     vss    {0.15f*cap_scale*wire_scale}
cwbit0  dccb0     vss    {0.15f*cap_scale*wire_scale}
cwtrimp trimp     vss    {0.15f*cap_scale*wire_scale}
cwtrimn trimn     vss    {0.15f*cap_scale*wire_scale}
cwfp1   filtp1    vss    {0.15f*cap_scale*wire_scale}
cwfp2   filtp2    vss    {0.15f*cap_scale*wire_scale}
cwfn1   filtn1    vss    {0.15f*cap_scale*wire_scale}
cwfn2   filtn2    vss    {0.15f*cap_scale*wire_scale}
cwclka  clka      vss    {0.15f*cap_scale*wire_scale}
cwclkb  clkb      vss    {0.15f*cap_scale*wire_scale}
cwclkc  clkc      vss    {0.15f*cap_scale*wire_scale}
cwclk   clk       vss    {0.15f*cap_scale*wire_scale}
cwdum   dummy     vss    {0.15f*cap_scale*wire_scale}
cwdumld dummyload vss    {0.15f*cap_scale*wire_scale}
cwsidem sidem     vss    {0.15f*cap_scale*wire_scale}
cwsidep sidep     vss    {0.15f*cap_scale*wire_scale}
cwflag  flag      vss    {0.15f*cap_scale*wire_scale}
cwflagb flagb     vss    {0.15f*cap_scale*wire_scale}
cwflagi flagi     vss    {0.15f*cap_scale*wire_scale}
* Stack nets
cwpup3       pup3       vss {0.15f*cap_scale*wire_scale}
cwpup2       pup2       vss {0.15f*cap_scale*wire_scale}
cwpup1       pup1       vss {0.15f*cap_scale*wire_scale}
cwpup0       pup0       vss {0.15f*cap_scale*wire_scale}
cwpupb       pupb       vss {0.15f*cap_scale*wire_scale}
cwpdn3       pdn3       vss {0.15f*cap_scale*wire_scale}
cwpdn2       pdn2       vss {0.15f*cap_scale*wire_scale}
cwpdn1       pdn1       vss {0.15f*cap_scale*wire_scale}
cwpdn0       pdn0       vss {0.15f*cap_scale*wire_scale}
cwnup3       nup3       vss {0.15f*cap_scale*wire_scale}
cwnup2       nup2       vss {0.15f*cap_scale*wire_scale}
cwnup1       nup1       vss {0.15f*cap_scale*wire_scale}
cwnup0       nup0       vss {0.15f*cap_scale*wire_scale}
cwndnb       ndnb       vss {0.15f*cap_scale*wire_scale}
cwndn3       ndn3       vss {0.15f*cap_scale*wire_scale}
cwndn2       ndn2       vss {0.15f*cap_scale*wire_scale}
cwndn1       ndn1       vss {0.15f*cap_scale*wire_scale}
cwndn0       ndn0       vss {0.15f*cap_scale*wire_scale}
cwtail       tail       vss {0.15f*cap_scale*wire_scale}
cwnodep      nodep      vss {0.15f*cap_scale*wire_scale}
cwnoden      noden      vss {0.15f*cap_scale*wire_scale}
cwstacka     stacka     vss {0.15f*cap_scale*wire_scale}
cwstackb     stackb     vss {0.15f*cap_scale*wire_scale}
.ends clk_dcc
