* ----------------------------------------------------------------------------
* tx_width_detector.sp : pad mean against a trimmed threshold
* ----------------------------------------------------------------------------
.subckt tx_width_detector pad tck2 txwen txref8 txref7 txref6 txref5 txref4 txref3 txref2 txref1
+ txref0 txwdet vdd vss

* ----------------------------------------------------------------------------
* Pad filter
* ----------------------------------------------------------------------------
* Three poles near 0.3 ns leave about 0.5 mV of a 1100 pattern's 4 GHz ripple
* and settle within 0.1 mV in about 5 ns at tt, by calculation. The ripple is the same at
* every sample of one pattern, because tck2 is locked to the word.
rpad1   pad      filt1    {16k*res_scale}
cpad1   filt1    vss      {20f*cap_scale}
rpad2   filt1    filt2    {24k*res_scale}
cpad2   filt2    vss      {12.5f*cap_scale}
rpad3   filt2    sense    {32k*res_scale}
csense  sense    vss      {10f*cap_scale}

* ----------------------------------------------------------------------------
* Threshold ladder
* ----------------------------------------------------------------------------
* An R-2R ladder on inverted code bits pulls sense down by 0.286 of its
* output, so the pad mean that puts sense at vdd/2 rises by about 0.55 mV a
* code by calculation (an 8-bit version measured 1.09 mV a code at tt). Every leg sees its inverter's resistance in series with 320 kohm,
* and the inverter widths grow with the weight from bit 4 up, so that the
* difference between pmos and nmos resistance moves no bit by more than a
* tenth of a code.
npl8    leg8     txref8   vdd      vdd pmos_lvt l=20n nfin=32  $ 32 fins: weight 256, 0.1 code of pmos-nmos resistance difference
nnl8    leg8     txref8   vss      vss nmos_lvt l=20n nfin=32  $ 32 fins: weight 256, 0.1 code of pmos-nmos resistance difference
npl7    leg7     txref7   vdd      vdd pmos_lvt l=20n nfin=16  $ 16 fins: weight 128, as bit 8
nnl7    leg7     txref7   vss      vss nmos_lvt l=20n nfin=16  $ 16 fins: weight 128, as bit 8
npl6    leg6     txref6   vdd      vdd pmos_lvt l=20n nfin=8   $ 8 fins: weight 64, as bit 8
nnl6    leg6     txref6   vss      vss nmos_lvt l=20n nfin=8   $ 8 fins: weight 64, as bit 8
npl5    leg5     txref5   vdd      vdd pmos_lvt l=20n nfin=4   $ 4 fins: weight 32, as bit 8
nnl5    leg5     txref5   vss      vss nmos_lvt l=20n nfin=4   $ 4 fins: weight 32, as bit 8
npl4    leg4     txref4   vdd      vdd pmos_lvt l=20n nfin=2   $ 2 fins: weight 16, as bit 8
nnl4    leg4     txref4   vss      vss nmos_lvt l=20n nfin=2   $ 2 fins: weight 16, as bit 8
npl3    leg3     txref3   vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: weight 8, static code
nnl3    leg3     txref3   vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: weight 8, static code
npl2    leg2     txref2   vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nnl2    leg2     txref2   vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
npl1    leg1     txref1   vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nnl1    leg1     txref1   vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
npl0    leg0     txref0   vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: static code
nnl0    leg0     txref0   vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: static code
rend    rung0    vss      {320k*res_scale}
rleg0   leg0     rung0    {320k*res_scale}
rrung1  rung0    rung1    {160k*res_scale}
rleg1   leg1     rung1    {320k*res_scale}
rrung2  rung1    rung2    {160k*res_scale}
rleg2   leg2     rung2    {320k*res_scale}
rrung3  rung2    rung3    {160k*res_scale}
rleg3   leg3     rung3    {320k*res_scale}
rrung4  rung3    rung4    {160k*res_scale}
rleg4   leg4     rung4    {320k*res_scale}
rrung5  rung4    rung5    {160k*res_scale}
rleg5   leg5     rung5    {320k*res_scale}
rrung6  rung5    rung6    {160k*res_scale}
rleg6   leg6     rung6    {320k*res_scale}
rrung7  rung6    rung7    {160k*res_scale}
rleg7   leg7     rung7    {320k*res_scale}
rrung8  rung7    rung8    {160k*res_scale}
rleg8   leg8     rung8    {320k*res_scale}
rladder rung8    sense    {20k*res_scale}

* Comparison level
* vdd/2 through a copy of the pad filter, with the ladder's 180 kohm on its
* last node, so the comparator's kick settles alike on both inputs.
rhalfup level1   vdd      {32k*res_scale}
rhalfdn level1   vss      {32k*res_scale}
clevel1 level1   vss      {20f*cap_scale}
rlevel2 level1   level2   {24k*res_scale}
clevel2 level2   vss      {12.5f*cap_scale}
rlevel3 level2   halfway  {32k*res_scale}
chalf   halfway  vss      {10f*cap_scale}
rside   halfway  level1   {180k*res_scale}

* ----------------------------------------------------------------------------
* Sample clock
* ----------------------------------------------------------------------------
* txwen low holds the clock low, the comparator in reset and txwdet at its
* last decision.
npga    gated    tck2     vdd      vdd pmos_lvt l=20n nfin=2   $ 2 fins: light tap on tck2
npgb    gated    txwen    vdd      vdd pmos_lvt l=20n nfin=2   $ 2 fins: as the tck2 device
nnga    gated    tck2     gatedn   vss nmos_lvt l=20n nfin=2   $ 2 fins: light tap on tck2
nngb    gatedn   txwen    vss      vss nmos_lvt l=20n nfin=2   $ 2 fins: as the tck2 device
npck    clk      gated    vdd      vdd pmos_lvt l=20n nfin=6   $ 6 fins: 28 fins of tail and resets
nnck    clk      gated    vss      vss nmos_lvt l=20n nfin=6   $ 6 fins: 28 fins of tail and resets

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* sidem falls first when sense is above halfway.
nntl    tail     clk      vss      vss nmos_lvt l=20n nfin=12  $ 12 fins: resolves within the 250 ps high phase at ss_cold
nnip    nodep    sense    tail     vss nmos_lvt l=20n nfin=32  $ 32 fins: input pair, 6.3 mV offset sigma against a range of 280 mV
nnin    noden    halfway  tail     vss nmos_lvt l=20n nfin=32  $ 32 fins: input pair
nnlm    sidem    sidep    nodep    vss nmos_lvt l=20n nfin=8   $ 8 fins: regenerative pair, a quarter of the input pair
nnlp    sidep    sidem    noden    vss nmos_lvt l=20n nfin=8   $ 8 fins: regenerative pair
nplm    sidem    sidep    vdd      vdd pmos_lvt l=20n nfin=4   $ 4 fins: regenerative pair
nplp    sidep    sidem    vdd      vdd pmos_lvt l=20n nfin=4   $ 4 fins: regenerative pair
nprm    sidem    clk      vdd      vdd pmos_lvt l=20n nfin=2   $ 2 fins: resets the side node within the low phase
nprp    sidep    clk      vdd      vdd pmos_lvt l=20n nfin=2   $ 2 fins: resets the side node within the low phase
nprnp   nodep    clk      vdd      vdd pmos_lvt l=20n nfin=4   $ 4 fins: resets 40 fins of drain and source within the low phase
nprnn   noden    clk      vdd      vdd pmos_lvt l=20n nfin=4   $ 4 fins: resets 40 fins of drain and source within the low phase

* Set-reset latch
npsa    flag     sidem    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: nand, minimum size
npsb    flag     flagb    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: nand, minimum size
nnsa    flag     sidem    stacka   vss nmos_lvt l=20n nfin=1   $ 1 fin: nand, minimum size
nnsb    stacka   flagb    vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: nand, minimum size
npra    flagb    sidep    vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: nand, minimum size
nprb    flagb    flag     vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: nand, minimum size
nnra    flagb    sidep    stackb   vss nmos_lvt l=20n nfin=1   $ 1 fin: nand, minimum size
nnrb    stackb   flag     vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: nand, minimum size

* Output
npo1    flagi    flag     vdd      vdd pmos_lvt l=20n nfin=1   $ 1 fin: buffer for the register input
nno1    flagi    flag     vss      vss nmos_lvt l=20n nfin=1   $ 1 fin: buffer for the register input
npo2    txwdet   flagi    vdd      vdd pmos_lvt l=20n nfin=2   $ 2 fins: drives the route to the logic
nno2    txwdet   flagi    vss      vss nmos_lvt l=20n nfin=2   $ 2 fins: drives the route to the logic

* ----------------------------------------------------------------------------
* Wire
* ----------------------------------------------------------------------------
cwfilt1   filt1    vss {0.15f*cap_scale*wire_scale}
cwfilt2   filt2    vss {0.15f*cap_scale*wire_scale}
cwsense   sense    vss {0.15f*cap_scale*wire_scale}
cwleg8    leg8     vss {0.15f*cap_scale*wire_scale}
cwleg7    leg7     vss {0.15f*cap_scale*wire_scale}
cwleg6    leg6     vss {0.15f*cap_scale*wire_scale}
cwleg5    leg5     vss {0.15f*cap_scale*wire_scale}
cwleg4    leg4     vss {0.15f*cap_scale*wire_scale}
cwleg3    leg3     vss {0.15f*cap_scale*wire_scale}
cwleg2    leg2     vss {0.15f*cap_scale*wire_scale}
cwleg1    leg1     vss {0.15f*cap_scale*wire_scale}
cwleg0    leg0     vss {0.15f*cap_scale*wire_scale}
cwrung0   rung0    vss {0.15f*cap_scale*wire_scale}
cwrung1   rung1    vss {0.15f*cap_scale*wire_scale}
cwrung2   rung2    vss {0.15f*cap_scale*wire_scale}
cwrung3   rung3    vss {0.15f*cap_scale*wire_scale}
cwrung4   rung4    vss {0.15f*cap_scale*wire_scale}
cwrung5   rung5    vss {0.15f*cap_scale*wire_scale}
cwrung6   rung6    vss {0.15f*cap_scale*wire_scale}
cwrung7   rung7    vss {0.15f*cap_scale*wire_scale}
cwrung8   rung8    vss {0.15f*cap_scale*wire_scale}
cwlevel1  level1   vss {0.15f*cap_scale*wire_scale}
cwlevel2  level2   vss {0.15f*cap_scale*wire_scale}
cwhalfway halfway  vss {0.15f*cap_scale*wire_scale}
cwgated   gated    vss {0.15f*cap_scale*wire_scale}
cwgatedn  gatedn   vss {0.15f*cap_scale*wire_scale}
cwclk     clk      vss {0.15f*cap_scale*wire_scale}
cwtail    tail     vss {0.15f*cap_scale*wire_scale}
cwnodep   nodep    vss {0.15f*cap_scale*wire_scale}
cwnoden   noden    vss {0.15f*cap_scale*wire_scale}
cwsidem   sidem    vss {0.15f*cap_scale*wire_scale}
cwsidep   sidep    vss {0.15f*cap_scale*wire_scale}
cwflag    flag     vss {0.15f*cap_scale*wire_scale}
cwflagb   flagb    vss {0.15f*cap_scale*wire_scale}
cwstacka  stacka   vss {0.15f*cap_scale*wire_scale}
cwstackb  stackb   vss {0.15f*cap_scale*wire_scale}
cwflagi   flagi    vss {0.15f*cap_scale*wire_scale}
.ends tx_width_detector
