* ----------------------------------------------------------------------------
* clk_divider.sp : 4 GHz quadrature and 2 GHz clock dividers
* ----------------------------------------------------------------------------
.subckt clk_divider d8p d8n ck4_0 ck4_90 ck4_180 ck4_270 ck2 vdd vss

* Master latch, open while d8p is high
npmad  ma       d8n     mapu vdd pmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
npmai  mapu     sa      vdd  vdd pmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
nnmad  ma       d8p     mapd vss nmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
nnmai  mapd     sa      vss  vss nmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
npmak  ma       d8p     maku vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
npmah  maku     mb      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnmak  ma       d8n     makd vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnmah  makd     mb      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
npmbd  mb       d8n     mbpu vdd pmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
npmbi  mbpu     sb      vdd  vdd pmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
nnmbd  mb       d8p     mbpd vss nmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
nnmbi  mbpd     sb      vss  vss nmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
npmbk  mb       d8p     mbku vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
npmbh  mbku     ma      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnmbk  mb       d8n     mbkd vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnmbh  mbkd     ma      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node

* Slave latch, open while d8n is high
* The inputs cross here, which makes the loop invert once and divide by two.
npsad  sa       d8p     sapu vdd pmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
npsai  sapu     mb      vdd  vdd pmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
nnsad  sa       d8n     sapd vss nmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
nnsai  sapd     mb      vss  vss nmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
npsak  sa       d8n     saku vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
npsah  saku     sb      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnsak  sa       d8p     sakd vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnsah  sakd     sb      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
npsbd  sb       d8p     sbpu vdd pmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
npsbi  sbpu     ma      vdd  vdd pmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
nnsbd  sb       d8n     sbpd vss nmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
nnsbi  sbpd     ma      vss  vss nmos_lvt l=20n nfin=2 $ 2 fins: settles the 4 GHz node within a quarter period
npsbk  sb       d8n     sbku vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
npsbh  sbku     sa      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnsbk  sb       d8p     sbkd vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnsbh  sbkd     sa      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node

* Quadrature buffers
npf0   buf0     ma      vdd  vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on the latch node
nnf0   buf0     ma      vss  vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on the latch node
npo0   ck4_0    buf0    vdd  vdd pmos_lvt l=20n nfin=6 $ 6 fins: 12 TX buffer gate fins (20 of a comparator on the RX copy), 3 fF spine, 2 GHz divider
nno0   ck4_0    buf0    vss  vss nmos_lvt l=20n nfin=6 $ 6 fins: 12 TX buffer gate fins (20 of a comparator on the RX copy), 3 fF spine, 2 GHz divider
npf90  buf90    sa      vdd  vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on the latch node
nnf90  buf90    sa      vss  vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on the latch node
npo90  ck4_90   buf90   vdd  vdd pmos_lvt l=20n nfin=6 $ 6 fins: 12 TX buffer gate fins (20 of a comparator on the RX copy), 3 fF spine, 2 GHz divider
nno90  ck4_90   buf90   vss  vss nmos_lvt l=20n nfin=6 $ 6 fins: 12 TX buffer gate fins (20 of a comparator on the RX copy), 3 fF spine, 2 GHz divider
npf180 buf180   mb      vdd  vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on the latch node
nnf180 buf180   mb      vss  vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on the latch node
npo180 ck4_180  buf180  vdd  vdd pmos_lvt l=20n nfin=6 $ 6 fins: 12 TX buffer gate fins (20 of a comparator on the RX copy), 3 fF spine, 2 GHz divider
nno180 ck4_180  buf180  vss  vss nmos_lvt l=20n nfin=6 $ 6 fins: 12 TX buffer gate fins (20 of a comparator on the RX copy), 3 fF spine, 2 GHz divider
npf270 buf270   sb      vdd  vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on the latch node
nnf270 buf270   sb      vss  vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on the latch node
npo270 ck4_270  buf270  vdd  vdd pmos_lvt l=20n nfin=6 $ 6 fins: 12 TX buffer gate fins (20 of a comparator on the RX copy), 3 fF spine, 2 GHz divider
nno270 ck4_270  buf270  vss  vss nmos_lvt l=20n nfin=6 $ 6 fins: 12 TX buffer gate fins (20 of a comparator on the RX copy), 3 fF spine, 2 GHz divider

* Second divider, master open while ck4_0 is high
nppad  pa       ck4_180 papu vdd pmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
nppai  papu     qa      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
nnpad  pa       ck4_0   papd vss nmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
nnpai  papd     qa      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
nppak  pa       ck4_0   paku vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nppah  paku     pb      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnpak  pa       ck4_180 pakd vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnpah  pakd     pb      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nppbd  pb       ck4_180 pbpu vdd pmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
nppbi  pbpu     qb      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
nnpbd  pb       ck4_0   pbpd vss nmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
nnpbi  pbpd     qb      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
nppbk  pb       ck4_0   pbku vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nppbh  pbku     pa      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnpbk  pb       ck4_180 pbkd vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnpbh  pbkd     pa      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node

* Second divider, slave open while ck4_180 is high
npqad  qa       ck4_0   qapu vdd pmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
npqai  qapu     pb      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
nnqad  qa       ck4_180 qapd vss nmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
nnqai  qapd     pb      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
npqak  qa       ck4_180 qaku vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
npqah  qaku     qb      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnqak  qa       ck4_0   qakd vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnqah  qakd     qb      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
npqbd  qb       ck4_0   qbpu vdd pmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
npqbi  qbpu     pa      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
nnqbd  qb       ck4_180 qbpd vss nmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
nnqbi  qbpd     pa      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: 2 GHz needs no more
npqbk  qb       ck4_180 qbku vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
npqbh  qbku     qa      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnqbk  qb       ck4_0   qbkd vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node
nnqbh  qbkd     qa      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: holds and regenerates the node

* 2 GHz buffer
npf2   buf2     pa      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: light load on the latch node
nnf2   buf2     pa      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on the latch node
npo2   ck2      buf2    vdd  vdd pmos_lvt l=20n nfin=6 $ 6 fins: eight flip-flop clocks, TX buffer and spine, about 10 fF
nno2   ck2      buf2    vss  vss nmos_lvt l=20n nfin=6 $ 6 fins: eight flip-flop clocks, TX buffer and spine, about 10 fF
npx2   bufdummy pb      vdd  vdd pmos_lvt l=20n nfin=1 $ 1 fin: same load on pb as on pa
nnx2   bufdummy pb      vss  vss nmos_lvt l=20n nfin=1 $ 1 fin: same load on pb as on pa

* Dummy clock load
* ck4_90 and ck4_270 carry the same gate load as the second divider puts on
* ck4_0 and ck4_180, to keep the four phases evenly spaced.
nnd90  dummy90  ck4_90  vss  vss nmos_lvt l=20n nfin=4 $ 4 fins: the second divider's nmos clock gates
npd90  dummy90  ck4_90  vdd  vdd pmos_lvt l=20n nfin=4 $ 4 fins: the second divider's pmos clock gates
nnd270 dummy270 ck4_270 vss  vss nmos_lvt l=20n nfin=4 $ 4 fins: the second divider's nmos clock gates
npd270 dummy270 ck4_270 vdd  vdd pmos_lvt l=20n nfin=4 $ 4 fins: the second divider's pmos clock gates

* Wire loads
cwma       ma       vss {0.15f*cap_scale*wire_scale}
cwmb       mb       vss {0.15f*cap_scale*wire_scale}
cwsa       sa       vss {0.15f*cap_scale*wire_scale}
cwsb       sb       vss {0.15f*cap_scale*wire_scale}
cwbuf0     buf0     vss {0.15f*cap_scale*wire_scale}
cwbuf90    buf90    vss {0.15f*cap_scale*wire_scale}
cwbuf180   buf180   vss {0.15f*cap_scale*wire_scale}
cwbuf270   buf270   vss {0.15f*cap_scale*wire_scale}
cwpa       pa       vss {0.15f*cap_scale*wire_scale}
cwpb       pb       vss {0.15f*cap_scale*wire_scale}
cwqa       qa       vss {0.15f*cap_scale*wire_scale}
cwqb       qb       vss {0.15f*cap_scale*wire_scale}
cwbuf2     buf2     vss {0.15f*cap_scale*wire_scale}
cwbufdummy bufdummy vss {0.15f*cap_scale*wire_scale}
cwdummy90  dummy90  vss {0.15f*cap_scale*wire_scale}
cwdummy270 dummy270 vss {0.15f*cap_scale*wire_scale}
* Stack nets
* The kit's devices carry no junction capacitance, so an unloaded stack net
* floats on clock feedthrough and stalls the solver at ff_cold.
cwmapu     mapu     vss {0.15f*cap_scale*wire_scale}
cwmapd     mapd     vss {0.15f*cap_scale*wire_scale}
cwmaku     maku     vss {0.15f*cap_scale*wire_scale}
cwmakd     makd     vss {0.15f*cap_scale*wire_scale}
cwmbpu     mbpu     vss {0.15f*cap_scale*wire_scale}
cwmbpd     mbpd     vss {0.15f*cap_scale*wire_scale}
cwmbku     mbku     vss {0.15f*cap_scale*wire_scale}
cwmbkd     mbkd     vss {0.15f*cap_scale*wire_scale}
cwsapu     sapu     vss {0.15f*cap_scale*wire_scale}
cwsapd     sapd     vss {0.15f*cap_scale*wire_scale}
cwsaku     saku     vss {0.15f*cap_scale*wire_scale}
cwsakd     sakd     vss {0.15f*cap_scale*wire_scale}
cwsbpu     sbpu     vss {0.15f*cap_scale*wire_scale}
cwsbpd     sbpd     vss {0.15f*cap_scale*wire_scale}
cwsbku     sbku     vss {0.15f*cap_scale*wire_scale}
cwsbkd     sbkd     vss {0.15f*cap_scale*wire_scale}
cwpapu     papu     vss {0.15f*cap_scale*wire_scale}
cwpapd     papd     vss {0.15f*cap_scale*wire_scale}
cwpaku     paku     vss {0.15f*cap_scale*wire_scale}
cwpakd     pakd     vss {0.15f*cap_scale*wire_scale}
cwpbpu     pbpu     vss {0.15f*cap_scale*wire_scale}
cwpbpd     pbpd     vss {0.15f*cap_scale*wire_scale}
cwpbku     pbku     vss {0.15f*cap_scale*wire_scale}
cwpbkd     pbkd     vss {0.15f*cap_scale*wire_scale}
cwqapu     qapu     vss {0.15f*cap_scale*wire_scale}
cwqapd     qapd     vss {0.15f*cap_scale*wire_scale}
cwqaku     qaku     vss {0.15f*cap_scale*wire_scale}
cwqakd     qakd     vss {0.15f*cap_scale*wire_scale}
cwqbpu     qbpu     vss {0.15f*cap_scale*wire_scale}
cwqbpd     qbpd     vss {0.15f*cap_scale*wire_scale}
cwqbku     qbku     vss {0.15f*cap_scale*wire_scale}
cwqbkd     qbkd     vss {0.15f*cap_scale*wire_scale}
.ends clk_divider
