* ----------------------------------------------------------------------------
* rx_comparator.sp : StrongARM sampler with SR latch and offset trim
* ----------------------------------------------------------------------------
.subckt rx_comparator inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
* input pair
ninp     left       inp       tail       vss  nmos_lvt  l=20n nfin=12  $ 12 fins: 10 mV pair sigma, under 0.8 fF input
ninn     right      inn       tail       vss  nmos_lvt  l=20n nfin=12  $ matches ninp

* clocked tail
ntail    tail       clk       vss        vss  nmos_lvt  l=20n nfin=12  $ 12 fins: keeps the pair source near ground

* cross-coupled latch
nlatchp  outn       outp      left       vss  nmos_lvt  l=20n nfin=4   $ 4 fins: resolves 0.5 mV within 100 ps
nlatchn  outp       outn      right      vss  nmos_lvt  l=20n nfin=4   $ matches nlatchp
nloadp   outn       outp      vdd        vdd  pmos_lvt  l=20n nfin=4   $ 4 fins: holds the undecided output at vdd
nloadn   outp       outn      vdd        vdd  pmos_lvt  l=20n nfin=4   $ matches nloadp

* reset
nrstop   outn       clk       vdd        vdd  pmos_lvt  l=20n nfin=2   $ 2 fins: precharge within 60 ps
nrston   outp       clk       vdd        vdd  pmos_lvt  l=20n nfin=2   $ matches nrstop
nrstlp   left       clk       vdd        vdd  pmos_lvt  l=20n nfin=2   $ 2 fins: precharge left with trim load
nrstln   right      clk       vdd        vdd  pmos_lvt  l=20n nfin=2   $ matches nrstlp

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* The NAND inputs load outp and outn by an amount that depends on the held
* state, which shows up as millivolts of hysteresis. Two inverters per side
* isolate the latch, because they start every evaluation in the same state.
nbufs1p  sethigh    outn      vdd        vdd  pmos_lvt  l=20n nfin=1   $ 1 fin: light, state-free load on outn
nbufs1n  sethigh    outn      vss        vss  nmos_lvt  l=20n nfin=1   $ 1 fin: light, state-free load on outn
nbufs2p  setlow     sethigh   vdd        vdd  pmos_lvt  l=20n nfin=2   $ 2 fins: drives the NAND input
nbufs2n  setlow     sethigh   vss        vss  nmos_lvt  l=20n nfin=2   $ 2 fins: drives the NAND input
nbufr1p  resethigh  outp      vdd        vdd  pmos_lvt  l=20n nfin=1   $ mirror of nbufs1p
nbufr1n  resethigh  outp      vss        vss  nmos_lvt  l=20n nfin=1   $ mirror of nbufs1n
nbufr2p  resetlow   resethigh vdd        vdd  pmos_lvt  l=20n nfin=2   $ mirror of nbufs2p
nbufr2n  resetlow   resethigh vss        vss  nmos_lvt  l=20n nfin=2   $ mirror of nbufs2n

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* outn falls when inp wins, so setlow falls and sets q.
nsetp1   q          setlow    vdd        vdd  pmos_lvt  l=20n nfin=2   $ 2 fins: drives a flip-flop D pin
nsetp2   q          qb        vdd        vdd  pmos_lvt  l=20n nfin=2   $ matches nsetp1
nsetn1   q          setlow    setstack   vss  nmos_lvt  l=20n nfin=2   $ 2 fins: series pair of the NAND
nsetn2   setstack   qb        vss        vss  nmos_lvt  l=20n nfin=2   $ matches nsetn1
nrstp1   qb         resetlow  vdd        vdd  pmos_lvt  l=20n nfin=2   $ mirror of nsetp1
nrstp2   qb         q         vdd        vdd  pmos_lvt  l=20n nfin=2   $ mirror of nsetp2
nrstn1   qb         resetlow  resetstack vss  nmos_lvt  l=20n nfin=2   $ mirror of nsetn1
nrstn2   resetstack q         vss        vss  nmos_lvt  l=20n nfin=2   $ mirror of nsetn2

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
* Varactors hang on the pair drains. A varactor whose source and drain are low
* is inverted and loads its node, one whose source and drain are high is off.
* Code c turns on c fins on left and 64-c fins on right, so code 32 is
* balanced and a higher code slows left and raises the threshold of inp - inn.
* The operating point reports singular-matrix warnings at the varactors'
* internal nodes and gets through them by gmin stepping.

* code buffers
ninvb5p  tbar5      trim5     vdd        vdd  pmos_lvt  l=20n nfin=8   $ 8 fins: holds the 32-fin varactors still
ninvb5n  tbar5      trim5     vss        vss  nmos_lvt  l=20n nfin=8   $ 8 fins: holds the 32-fin varactors still
ninvt5p  ttrue5     tbar5     vdd        vdd  pmos_lvt  l=20n nfin=8   $ 8 fins: holds the 32-fin varactors still
ninvt5n  ttrue5     tbar5     vss        vss  nmos_lvt  l=20n nfin=8   $ 8 fins: holds the 32-fin varactors still
ninvb4p  tbar4      trim4     vdd        vdd  pmos_lvt  l=20n nfin=4   $ 4 fins: holds the 16-fin varactors still
ninvb4n  tbar4      trim4     vss        vss  nmos_lvt  l=20n nfin=4   $ 4 fins: holds the 16-fin varactors still
ninvt4p  ttrue4     tbar4     vdd        vdd  pmos_lvt  l=20n nfin=4   $ 4 fins: holds the 16-fin varactors still
ninvt4n  ttrue4     tbar4     vss        vss  nmos_lvt  l=20n nfin=4   $ 4 fins: holds the 16-fin varactors still
ninvb3p  tbar3      trim3     vdd        vdd  pmos_lvt  l=20n nfin=2   $ 2 fins: holds the 8-fin varactors still
ninvb3n  tbar3      trim3     vss        vss  nmos_lvt  l=20n nfin=2   $ 2 fins: holds the 8-fin varactors still
ninvt3p  ttrue3     tbar3     vdd        vdd  pmos_lvt  l=20n nfin=2   $ 2 fins: holds the 8-fin varactors still
ninvt3n  ttrue3     tbar3     vss        vss  nmos_lvt  l=20n nfin=2   $ 2 fins: holds the 8-fin varactors still
ninvb2p  tbar2      trim2     vdd        vdd  pmos_lvt  l=20n nfin=1   $ 1 fin: static code
ninvb2n  tbar2      trim2     vss        vss  nmos_lvt  l=20n nfin=1   $ 1 fin: static code
ninvt2p  ttrue2     tbar2     vdd        vdd  pmos_lvt  l=20n nfin=1   $ 1 fin: static code
ninvt2n  ttrue2     tbar2     vss        vss  nmos_lvt  l=20n nfin=1   $ 1 fin: static code
ninvb1p  tbar1      trim1     vdd        vdd  pmos_lvt  l=20n nfin=1   $ 1 fin: static code
ninvb1n  tbar1      trim1     vss        vss  nmos_lvt  l=20n nfin=1   $ 1 fin: static code
ninvt1p  ttrue1     tbar1     vdd        vdd  pmos_lvt  l=20n nfin=1   $ 1 fin: static code
ninvt1n  ttrue1     tbar1     vss        vss  nmos_lvt  l=20n nfin=1   $ 1 fin: static code
ninvb0p  tbar0      trim0     vdd        vdd  pmos_lvt  l=20n nfin=1   $ 1 fin: static code
ninvb0n  tbar0      trim0     vss        vss  nmos_lvt  l=20n nfin=1   $ 1 fin: static code
ninvt0p  ttrue0     tbar0     vdd        vdd  pmos_lvt  l=20n nfin=1   $ 1 fin: static code
ninvt0n  ttrue0     tbar0     vss        vss  nmos_lvt  l=20n nfin=1   $ 1 fin: static code

* left varactors, on when the bit is set
nvarl5   tbar5      left      tbar5      vss  nmos_lvt  l=20n nfin=32  $ 32 fins: binary weight
nvarl4   tbar4      left      tbar4      vss  nmos_lvt  l=20n nfin=16  $ 16 fins: binary weight
nvarl3   tbar3      left      tbar3      vss  nmos_lvt  l=20n nfin=8   $ 8 fins: binary weight
nvarl2   tbar2      left      tbar2      vss  nmos_lvt  l=20n nfin=4   $ 4 fins: binary weight
nvarl1   tbar1      left      tbar1      vss  nmos_lvt  l=20n nfin=2   $ 2 fins: binary weight
nvarl0   tbar0      left      tbar0      vss  nmos_lvt  l=20n nfin=1   $ 1 fin: binary weight
nvarld   vdd        left      vdd        vss  nmos_lvt  l=20n nfin=1   $ 1 fin: always off, balances nvarrd

* right varactors, on when the bit is clear
nvarr5   ttrue5     right     ttrue5     vss  nmos_lvt  l=20n nfin=32  $ 32 fins: binary weight
nvarr4   ttrue4     right     ttrue4     vss  nmos_lvt  l=20n nfin=16  $ 16 fins: binary weight
nvarr3   ttrue3     right     ttrue3     vss  nmos_lvt  l=20n nfin=8   $ 8 fins: binary weight
nvarr2   ttrue2     right     ttrue2     vss  nmos_lvt  l=20n nfin=4   $ 4 fins: binary weight
nvarr1   ttrue1     right     ttrue1     vss  nmos_lvt  l=20n nfin=2   $ 2 fins: binary weight
nvarr0   ttrue0     right     ttrue0     vss  nmos_lvt  l=20n nfin=1   $ 1 fin: binary weight
nvarrd   vss        right     vss        vss  nmos_lvt  l=20n nfin=1   $ 1 fin: always on, centres code 32

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwleft   left       vss  {0.15f*cap_scale*wire_scale}
cwright  right      vss  {0.15f*cap_scale*wire_scale}
cwtail   tail       vss  {0.15f*cap_scale*wire_scale}
cwoutp   outp       vss  {0.15f*cap_scale*wire_scale}
cwoutn   outn       vss  {0.15f*cap_scale*wire_scale}
cwsethi  sethigh    vss  {0.15f*cap_scale*wire_scale}
cwsetlo  setlow     vss  {0.15f*cap_scale*wire_scale}
cwsetst  setstack   vss  {0.15f*cap_scale*wire_scale}
cwrsthi  resethigh  vss  {0.15f*cap_scale*wire_scale}
cwrstlo  resetlow   vss  {0.15f*cap_scale*wire_scale}
cwrstst  resetstack vss  {0.15f*cap_scale*wire_scale}
cwtb5    tbar5      vss  {0.15f*cap_scale*wire_scale}
cwtb4    tbar4      vss  {0.15f*cap_scale*wire_scale}
cwtb3    tbar3      vss  {0.15f*cap_scale*wire_scale}
cwtb2    tbar2      vss  {0.15f*cap_scale*wire_scale}
cwtb1    tbar1      vss  {0.15f*cap_scale*wire_scale}
cwtb0    tbar0      vss  {0.15f*cap_scale*wire_scale}
cwtt5    ttrue5     vss  {0.15f*cap_scale*wire_scale}
cwtt4    ttrue4     vss  {0.15f*cap_scale*wire_scale}
cwtt3    ttrue3     vss  {0.15f*cap_scale*wire_scale}
cwtt2    ttrue2     vss  {0.15f*cap_scale*wire_scale}
cwtt1    ttrue1     vss  {0.15f*cap_scale*wire_scale}
cwtt0    ttrue0     vss  {0.15f*cap_scale*wire_scale}

.ends rx_comparator
