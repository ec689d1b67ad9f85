clk_rotator: stepped code sweep from the forwarded clock to rck_0..270
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* clk_rotator.cir : forwarded clock to the four sampling clocks
* ----------------------------------------------------------------------------
* sequence.spice holds the code sources, the transient and its length. It is
* written by benches/quadrature.py for the sweep or for the quadrature codes.
.include sequence.spice
.options klu method=gear

* ----------------------------------------------------------------------------
* Supplies, one sense source per block
* ----------------------------------------------------------------------------
* The supply ramps up under a zero start (uic), as in the lane.
vsupply  vdd      0         pwl(0 0 200p {vdd})
vsenrx   vdd      vdd_rx    0
vsendcc  vdd      vdd_dcc   0
vsentx   vdd      vdd_tx    0
vsenrot  vdd      vdd_rot   0
vsenrdiv vdd      vdd_rdiv  0
vsenload vdd      vdd_load  0

* ----------------------------------------------------------------------------
* Forwarded clock pair
* ----------------------------------------------------------------------------
* 0 to 0.7 V at 8 GHz with 15 ps edges behind 50 ohm. The 2.1 pF shunt leaves
* about 0.16 V peak-to-peak at the pin, the worst amplitude after the pair.
vclkp    sourcep  0         pulse(0 0.7 0 15p 15p 47.5p 125p)
vclkn    sourcen  0         pulse(0.7 0 0 15p 15p 47.5p 125p)
rsrcp    sourcep  ckp       50
rsrcn    sourcen  ckn       50
clossp   ckp      0         2.1p
clossn   ckn      0         2.1p
cpadp    ckp      0         {150f*cap_scale}
cpadn    ckn      0         {150f*cap_scale}

* ----------------------------------------------------------------------------
* Duty code 8 and load through 1 kohm
* ----------------------------------------------------------------------------
rcode3   vdd      dcc3      1k
rcode2   0        dcc2      1k
rcode1   0        dcc1      1k
rcode0   0        dcc0      1k
rload    vdd      load      1k

* ----------------------------------------------------------------------------
* Clock chain as in the lane
* ----------------------------------------------------------------------------
xrx      ckp ckn c8p c8n vdd_rx 0 clk_receiver
xdcc     c8p c8n dcc3 dcc2 dcc1 dcc0 d8p d8n duty vdd_dcc 0 clk_dcc
xtxdiv   d8p d8n ck4_0 ck4_90 ck4_180 ck4_270 ck2 vdd_tx 0 clk_divider
xrot     d8p d8n sela selb
+        therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8
+        therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+        load clk8 clk8b vdd_rot 0 clk_rotator
xrxdiv   clk8 clk8b rck_0 rck_90 rck_180 rck_270 rck2x vdd_rdiv 0 clk_divider

* ----------------------------------------------------------------------------
* Spine loads
* ----------------------------------------------------------------------------
cwc8p    c8p      0         {3f*cap_scale*wire_scale}
cwc8n    c8n      0         {3f*cap_scale*wire_scale}
cwd8p    d8p      0         {3f*cap_scale*wire_scale}
cwd8n    d8n      0         {3f*cap_scale*wire_scale}
cwclk8   clk8     0         {3f*cap_scale*wire_scale}
cwclk8b  clk8b    0         {3f*cap_scale*wire_scale}
cwrck2x  rck2x    0         {3f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* TX side loads
* ----------------------------------------------------------------------------
* TX clock buffer and spine, 8 fF a phase as the divider is sized for
ctx0     ck4_0    0         8f
ctx90    ck4_90   0         8f
ctx180   ck4_180  0         8f
ctx270   ck4_270  0         8f
ctx2     ck2      0         10f

* ----------------------------------------------------------------------------
* Sampling clock loads
* ----------------------------------------------------------------------------
* Each phase carries one comparator's clock gates (12-fin tail, four 2-fin
* resets), the retimer's first inverter and the spine.
.subckt sample_load clock vdd vss retimer=2
nntail  vss    clock vss vss nmos_lvt l=20n nfin=12
npreset vdd    clock vdd vdd pmos_lvt l=20n nfin=8
npinv   inside clock vdd vdd pmos_lvt l=20n nfin={retimer}
nninv   inside clock vss vss nmos_lvt l=20n nfin={retimer}
cwinv   inside vss   {0.15f*cap_scale*wire_scale}
cwclock clock  vss   {3f*cap_scale*wire_scale}
.ends sample_load
xload0   rck_0    vdd_load 0 sample_load retimer=2
xload90  rck_90   vdd_load 0 sample_load retimer=1
xload180 rck_180  vdd_load 0 sample_load retimer=2
xload270 rck_270  vdd_load 0 sample_load retimer=2

* ----------------------------------------------------------------------------
* Records
* ----------------------------------------------------------------------------
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rotator.txt v(rck_0) v(rck_90) v(rck_180) v(rck_270) v(clk8) v(clk8b) v(d8p) v(d8n) v(ck4_0) v(ck4_90) v(ck4_180) v(ck4_270) v(xrot.ramp_clk_a) v(xrot.ramp_clk_b) v(xrot.ramp_clkb_a) v(xrot.ramp_clkb_b) i(vsenrot) i(vsenrdiv) i(vsendcc) i(vsenrx)
rusage time
.endc

.end
