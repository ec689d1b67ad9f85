* ----------------------------------------------------------------------------
* rx_retimer.sp : quarter-rate retiming and 4:8 demultiplexer
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Flip-flop
* ----------------------------------------------------------------------------
* Rising-edge master-slave flop with transmission gates and clocked keepers,
* non-inverting. clk and clkb come from the clock driver of each domain.
.subckt rx_retimer_flop d q clk clkb vdd vss

* master, open while clk is low
nnmaster_pass  d          clkb  master     vss nmos_lvt l=20n nfin=1 $ 1 fin: one flop input, no drive needed
npmaster_pass  d          clk   master     vdd pmos_lvt l=20n nfin=1 $ 1 fin: one flop input, no drive needed
npmaster_inv   master_x   master vdd       vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives the slave gate only
nnmaster_inv   master_x   master vss       vss nmos_lvt l=20n nfin=1 $ 1 fin: drives the slave gate only
npmaster_hold  master_pu  master_x vdd     vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, off while the gate is open
npmaster_hclk  master     clkb  master_pu  vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper switch
nnmaster_hclk  master     clk   master_pd  vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper switch
nnmaster_hold  master_pd  master_x vss     vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, off while the gate is open

* slave, open while clk is high
nnslave_pass   master_x   clk   slave      vss nmos_lvt l=20n nfin=1 $ 1 fin: drives one inverter gate
npslave_pass   master_x   clkb  slave      vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives one inverter gate
npslave_inv    q          slave vdd        vdd pmos_lvt l=20n nfin=1 $ 1 fin: one flop input and 0.15 fF of wire
nnslave_inv    q          slave vss        vss nmos_lvt l=20n nfin=1 $ 1 fin: one flop input and 0.15 fF of wire
npslave_hold   slave_pu   q     vdd        vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, off while the gate is open
npslave_hclk   slave      clk   slave_pu   vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper switch
nnslave_hclk   slave      clkb  slave_pd   vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper switch
nnslave_hold   slave_pd   q     vss        vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, off while the gate is open

cwmaster   master    vss {0.15f*cap_scale*wire_scale}
cwmasterx  master_x  vss {0.15f*cap_scale*wire_scale}
cwslave    slave     vss {0.15f*cap_scale*wire_scale}

* The keeper stacks' middle nets float when both devices are off, since the
* kit's devices carry no junction capacitance, and at ff_cold they left the
* rails and stopped the lane deck's Newton iteration at a 2 ps step.
cwmasterpu master_pu vss {0.15f*cap_scale*wire_scale}
cwmasterpd master_pd vss {0.15f*cap_scale*wire_scale}
cwslavepu  slave_pu  vss {0.15f*cap_scale*wire_scale}
cwslavepd  slave_pd  vss {0.15f*cap_scale*wire_scale}

.ends rx_retimer_flop

.subckt rx_retimer q0 q1 q2 q3 rck_0 rck_90 rck_180 rck_270
+ rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rck2 vdd vss

* ----------------------------------------------------------------------------
* Clock drivers
* ----------------------------------------------------------------------------
* Each rck phase drives one small inverter and nothing else.
npck0b     clock0b   rck_0    vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: two flops and the next inverter
nnck0b     clock0b   rck_0    vss vss nmos_lvt l=20n nfin=2 $ 2 fins: two flops and the next inverter
npck0      clock0    clock0b  vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: two flops
nnck0      clock0    clock0b  vss vss nmos_lvt l=20n nfin=2 $ 2 fins: two flops

npck90b    clock90b  rck_90   vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one flop and the next inverter
nnck90b    clock90b  rck_90   vss vss nmos_lvt l=20n nfin=1 $ 1 fin: one flop and the next inverter
npck90     clock90   clock90b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one flop
nnck90     clock90   clock90b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: one flop

npck270b   clock270b rck_270  vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: two flops and the next inverter
nnck270b   clock270b rck_270  vss vss nmos_lvt l=20n nfin=2 $ 2 fins: two flops and the next inverter
npck270    clock270  clock270b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: two flops
nnck270    clock270  clock270b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: two flops

* rck_180 clocks twelve flops, so it gets a tapered driver. clock180b lags
* clock180 here, as rck2b lags rck2, and the flop's hold window is the same
* for either order.
npck180a   clock180a rck_180   vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: pin load below one kit INVx2
nnck180a   clock180a rck_180   vss vss nmos_lvt l=20n nfin=2 $ 2 fins: pin load below one kit INVx2
npck180    clock180  clock180a vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: twelve flops, next inverter, 3 fF spine
nnck180    clock180  clock180a vss vss nmos_lvt l=20n nfin=5 $ 5 fins: twelve flops, next inverter, 3 fF spine
npck180b   clock180b clock180  vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: twelve flops and the 3 fF spine
nnck180b   clock180b clock180  vss vss nmos_lvt l=20n nfin=5 $ 5 fins: twelve flops and the 3 fF spine

* ----------------------------------------------------------------------------
* Divide by two
* ----------------------------------------------------------------------------
* The start state is free, and the logic finds the word boundary.
xdivide    divideb   divide   clock0 clock0b vdd vss rx_retimer_flop
npdivideb  divideb   divide   vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: feedback and the rck2 driver
nndivideb  divideb   divide   vss vss nmos_lvt l=20n nfin=2 $ 2 fins: feedback and the rck2 driver
npck2      rck2      divideb  vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: 12.5 fF outside plus eight flops
nnck2      rck2      divideb  vss vss nmos_lvt l=20n nfin=8 $ 8 fins: 12.5 fF outside plus eight flops
npck2b     rck2b     rck2     vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: eight flops and the 3 fF spine
nnck2b     rck2b     rck2     vss vss nmos_lvt l=20n nfin=3 $ 3 fins: eight flops and the 3 fF spine

* ----------------------------------------------------------------------------
* Entry stages
* ----------------------------------------------------------------------------
* Each comparator output is caught half a 4 GHz period after its own sampling
* edge, then moved onto clock180 through the phase 90 degrees behind it.
xentry0    q0        stream0a clock180  clock180b  vdd vss rx_retimer_flop
xentry1    q1        entry1   clock270  clock270b  vdd vss rx_retimer_flop
xentry2    q2        entry2   clock0    clock0b    vdd vss rx_retimer_flop
xentry3    q3        entry3   clock90   clock90b   vdd vss rx_retimer_flop
xhop3      entry3    hop3     clock270  clock270b  vdd vss rx_retimer_flop

* ----------------------------------------------------------------------------
* Alignment chains on clock180
* ----------------------------------------------------------------------------
* After a clock180 edge of cycle m, stream0a holds comparator 0 from cycle m,
* stream1a and stream2a from cycle m-1 and stream3a from cycle m-2.
xs0b       stream0a  stream0b clock180  clock180b  vdd vss rx_retimer_flop
xs0c       stream0b  stream0c clock180  clock180b  vdd vss rx_retimer_flop
xs0d       stream0c  stream0d clock180  clock180b  vdd vss rx_retimer_flop
xs1a       entry1    stream1a clock180  clock180b  vdd vss rx_retimer_flop
xs1b       stream1a  stream1b clock180  clock180b  vdd vss rx_retimer_flop
xs1c       stream1b  stream1c clock180  clock180b  vdd vss rx_retimer_flop
xs2a       entry2    stream2a clock180  clock180b  vdd vss rx_retimer_flop
xs2b       stream2a  stream2b clock180  clock180b  vdd vss rx_retimer_flop
xs2c       stream2b  stream2c clock180  clock180b  vdd vss rx_retimer_flop
xs3a       hop3      stream3a clock180  clock180b  vdd vss rx_retimer_flop
xs3b       stream3a  stream3b clock180  clock180b  vdd vss rx_retimer_flop

* ----------------------------------------------------------------------------
* Word register on rck2
* ----------------------------------------------------------------------------
* The word holds cycles m-3 (rxd3..rxd0) and m-2 (rxd7..rxd4).
xword0     stream0d  rxd0     rck2      rck2b      vdd vss rx_retimer_flop
xword1     stream1c  rxd1     rck2      rck2b      vdd vss rx_retimer_flop
xword2     stream2c  rxd2     rck2      rck2b      vdd vss rx_retimer_flop
xword3     stream3b  rxd3     rck2      rck2b      vdd vss rx_retimer_flop
xword4     stream0c  rxd4     rck2      rck2b      vdd vss rx_retimer_flop
xword5     stream1b  rxd5     rck2      rck2b      vdd vss rx_retimer_flop
xword6     stream2b  rxd6     rck2      rck2b      vdd vss rx_retimer_flop
xword7     stream3a  rxd7     rck2      rck2b      vdd vss rx_retimer_flop

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwck0b     clock0b   vss {0.15f*cap_scale*wire_scale}
cwck0      clock0    vss {0.15f*cap_scale*wire_scale}
cwck90b    clock90b  vss {0.15f*cap_scale*wire_scale}
cwck90     clock90   vss {0.15f*cap_scale*wire_scale}
cwck270b   clock270b vss {0.15f*cap_scale*wire_scale}
cwck270    clock270  vss {0.15f*cap_scale*wire_scale}
cwck180a   clock180a vss {0.15f*cap_scale*wire_scale}
cwck180b   clock180b vss {3f*cap_scale*wire_scale}
cwck180    clock180  vss {3f*cap_scale*wire_scale}
cwck2b     rck2b     vss {3f*cap_scale*wire_scale}
cwdivide   divide    vss {0.15f*cap_scale*wire_scale}
cwdivideb  divideb   vss {0.15f*cap_scale*wire_scale}
cwe1       entry1    vss {0.15f*cap_scale*wire_scale}
cwe2       entry2    vss {0.15f*cap_scale*wire_scale}
cwe3       entry3    vss {0.15f*cap_scale*wire_scale}
cwh3       hop3      vss {0.15f*cap_scale*wire_scale}
cws0a      stream0a  vss {0.15f*cap_scale*wire_scale}
cws0b      stream0b  vss {0.15f*cap_scale*wire_scale}
cws0c      stream0c  vss {0.15f*cap_scale*wire_scale}
cws0d      stream0d  vss {0.15f*cap_scale*wire_scale}
cws1a      stream1a  vss {0.15f*cap_scale*wire_scale}
cws1b      stream1b  vss {0.15f*cap_scale*wire_scale}
cws1c      stream1c  vss {0.15f*cap_scale*wire_scale}
cws2a      stream2a  vss {0.15f*cap_scale*wire_scale}
cws2b      stream2b  vss {0.15f*cap_scale*wire_scale}
cws2c      stream2c  vss {0.15f*cap_scale*wire_scale}
cws3a      stream3a  vss {0.15f*cap_scale*wire_scale}
cws3b      stream3b  vss {0.15f*cap_scale*wire_scale}

.ends rx_retimer
