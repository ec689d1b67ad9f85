* rx_margin_dac: range, steps and common mode over all 256 codes
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* rx_margin_dac.cir : DAC transfer on the CTLE loads, code by code
* ----------------------------------------------------------------------------

vdd   vdd    0 {vdd}
vss   vss    0 0

* CTLE as the load, far end and local end at mid level
* The line and reference are static here, so they are held by their sources
* directly; the 3.75 ps pad pole only made the time step collapse.
vpad  pad    0 {vdd/2}
vref  ref    0 {vdd/2}
vtxd  txdsrc  0 0
vcal  calsrc  0 0
vpk1  pk1src  0 {vdd}
vpk0  pk0src  0 0
rtxd  txdsrc  txd   1k
rcal  calsrc  cal   1k
rpk1  pk1src  peak1 1k
rpk0  pk0src  peak0 1k
xctle pad ref txd cal peak1 peak0 outp outn vdd vss rx_ctle

* code bits through 1 kohm
* The code steps from -128 to 127. A code that moves a segment is held for
* 400 ps and any other for 100 ps, because the steered sources' drain nodes
* take about 150 ps to follow the output difference. Each code is read 10 ps
* before the next step.
vd7 s7 0 pwl(
+ 0p {vdd} 17600p {vdd} 17620p 0 )
vd6 s6 0 pwl(
+ 0p 0 8800p 0 8820p {vdd} 17600p {vdd} 17620p 0 26400p 0 26420p {vdd} )
vd5 s5 0 pwl(
+ 0p 0 4400p 0 4420p {vdd} 8800p {vdd} 8820p 0 13200p 0 13220p {vdd}
+ 17600p {vdd} 17620p 0 22000p 0 22020p {vdd} 26400p {vdd} 26420p 0 30800p 0
+ 30820p {vdd} )
vd4 s4 0 pwl(
+ 0p 0 2200p 0 2220p {vdd} 4400p {vdd} 4420p 0 6600p 0 6620p {vdd}
+ 8800p {vdd} 8820p 0 11000p 0 11020p {vdd} 13200p {vdd} 13220p 0 15400p 0
+ 15420p {vdd} 17600p {vdd} 17620p 0 19800p 0 19820p {vdd} 22000p {vdd}
+ 22020p 0 24200p 0 24220p {vdd} 26400p {vdd} 26420p 0 28600p 0 28620p {vdd}
+ 30800p {vdd} 30820p 0 33000p 0 33020p {vdd} )
vd3 s3 0 pwl(
+ 0p 0 1100p 0 1120p {vdd} 2200p {vdd} 2220p 0 3300p 0 3320p {vdd}
+ 4400p {vdd} 4420p 0 5500p 0 5520p {vdd} 6600p {vdd} 6620p 0 7700p 0
+ 7720p {vdd} 8800p {vdd} 8820p 0 9900p 0 9920p {vdd} 11000p {vdd} 11020p 0
+ 12100p 0 12120p {vdd} 13200p {vdd} 13220p 0 14300p 0 14320p {vdd}
+ 15400p {vdd} 15420p 0 16500p 0 16520p {vdd} 17600p {vdd} 17620p 0 18700p 0
+ 18720p {vdd} 19800p {vdd} 19820p 0 20900p 0 20920p {vdd} 22000p {vdd}
+ 22020p 0 23100p 0 23120p {vdd} 24200p {vdd} 24220p 0 25300p 0 25320p {vdd}
+ 26400p {vdd} 26420p 0 27500p 0 27520p {vdd} 28600p {vdd} 28620p 0 29700p 0
+ 29720p {vdd} 30800p {vdd} 30820p 0 31900p 0 31920p {vdd} 33000p {vdd}
+ 33020p 0 34100p 0 34120p {vdd} )
vd2 s2 0 pwl(
+ 0p 0 700p 0 720p {vdd} 1100p {vdd} 1120p 0 1800p 0 1820p {vdd} 2200p {vdd}
+ 2220p 0 2900p 0 2920p {vdd} 3300p {vdd} 3320p 0 4000p 0 4020p {vdd}
+ 4400p {vdd} 4420p 0 5100p 0 5120p {vdd} 5500p {vdd} 5520p 0 6200p 0
+ 6220p {vdd} 6600p {vdd} 6620p 0 7300p 0 7320p {vdd} 7700p {vdd} 7720p 0
+ 8400p 0 8420p {vdd} 8800p {vdd} 8820p 0 9500p 0 9520p {vdd} 9900p {vdd}
+ 9920p 0 10600p 0 10620p {vdd} 11000p {vdd} 11020p 0 11700p 0 11720p {vdd}
+ 12100p {vdd} 12120p 0 12800p 0 12820p {vdd} 13200p {vdd} 13220p 0 13900p 0
+ 13920p {vdd} 14300p {vdd} 14320p 0 15000p 0 15020p {vdd} 15400p {vdd}
+ 15420p 0 16100p 0 16120p {vdd} 16500p {vdd} 16520p 0 17200p 0 17220p {vdd}
+ 17600p {vdd} 17620p 0 18300p 0 18320p {vdd} 18700p {vdd} 18720p 0 19400p 0
+ 19420p {vdd} 19800p {vdd} 19820p 0 20500p 0 20520p {vdd} 20900p {vdd}
+ 20920p 0 21600p 0 21620p {vdd} 22000p {vdd} 22020p 0 22700p 0 22720p {vdd}
+ 23100p {vdd} 23120p 0 23800p 0 23820p {vdd} 24200p {vdd} 24220p 0 24900p 0
+ 24920p {vdd} 25300p {vdd} 25320p 0 26000p 0 26020p {vdd} 26400p {vdd}
+ 26420p 0 27100p 0 27120p {vdd} 27500p {vdd} 27520p 0 28200p 0 28220p {vdd}
+ 28600p {vdd} 28620p 0 29300p 0 29320p {vdd} 29700p {vdd} 29720p 0 30400p 0
+ 30420p {vdd} 30800p {vdd} 30820p 0 31500p 0 31520p {vdd} 31900p {vdd}
+ 31920p 0 32600p 0 32620p {vdd} 33000p {vdd} 33020p 0 33700p 0 33720p {vdd}
+ 34100p {vdd} 34120p 0 34800p 0 34820p {vdd} )
vd1 s1 0 pwl(
+ 0p 0 500p 0 520p {vdd} 700p {vdd} 720p 0 900p 0 920p {vdd} 1100p {vdd}
+ 1120p 0 1600p 0 1620p {vdd} 1800p {vdd} 1820p 0 2000p 0 2020p {vdd}
+ 2200p {vdd} 2220p 0 2700p 0 2720p {vdd} 2900p {vdd} 2920p 0 3100p 0
+ 3120p {vdd} 3300p {vdd} 3320p 0 3800p 0 3820p {vdd} 4000p {vdd} 4020p 0
+ 4200p 0 4220p {vdd} 4400p {vdd} 4420p 0 4900p 0 4920p {vdd} 5100p {vdd}
+ 5120p 0 5300p 0 5320p {vdd} 5500p {vdd} 5520p 0 6000p 0 6020p {vdd}
+ 6200p {vdd} 6220p 0 6400p 0 6420p {vdd} 6600p {vdd} 6620p 0 7100p 0
+ 7120p {vdd} 7300p {vdd} 7320p 0 7500p 0 7520p {vdd} 7700p {vdd} 7720p 0
+ 8200p 0 8220p {vdd} 8400p {vdd} 8420p 0 8600p 0 8620p {vdd} 8800p {vdd}
+ 8820p 0 9300p 0 9320p {vdd} 9500p {vdd} 9520p 0 9700p 0 9720p {vdd}
+ 9900p {vdd} 9920p 0 10400p 0 10420p {vdd} 10600p {vdd} 10620p 0 10800p 0
+ 10820p {vdd} 11000p {vdd} 11020p 0 11500p 0 11520p {vdd} 11700p {vdd}
+ 11720p 0 11900p 0 11920p {vdd} 12100p {vdd} 12120p 0 12600p 0 12620p {vdd}
+ 12800p {vdd} 12820p 0 13000p 0 13020p {vdd} 13200p {vdd} 13220p 0 13700p 0
+ 13720p {vdd} 13900p {vdd} 13920p 0 14100p 0 14120p {vdd} 14300p {vdd}
+ 14320p 0 14800p 0 14820p {vdd} 15000p {vdd} 15020p 0 15200p 0 15220p {vdd}
+ 15400p {vdd} 15420p 0 15900p 0 15920p {vdd} 16100p {vdd} 16120p 0 16300p 0
+ 16320p {vdd} 16500p {vdd} 16520p 0 17000p 0 17020p {vdd} 17200p {vdd}
+ 17220p 0 17400p 0 17420p {vdd} 17600p {vdd} 17620p 0 18100p 0 18120p {vdd}
+ 18300p {vdd} 18320p 0 18500p 0 18520p {vdd} 18700p {vdd} 18720p 0 19200p 0
+ 19220p {vdd} 19400p {vdd} 19420p 0 19600p 0 19620p {vdd} 19800p {vdd}
+ 19820p 0 20300p 0 20320p {vdd} 20500p {vdd} 20520p 0 20700p 0 20720p {vdd}
+ 20900p {vdd} 20920p 0 21400p 0 21420p {vdd} 21600p {vdd} 21620p 0 21800p 0
+ 21820p {vdd} 22000p {vdd} 22020p 0 22500p 0 22520p {vdd} 22700p {vdd}
+ 22720p 0 22900p 0 22920p {vdd} 23100p {vdd} 23120p 0 23600p 0 23620p {vdd}
+ 23800p {vdd} 23820p 0 24000p 0 24020p {vdd} 24200p {vdd} 24220p 0 24700p 0
+ 24720p {vdd} 24900p {vdd} 24920p 0 25100p 0 25120p {vdd} 25300p {vdd}
+ 25320p 0 25800p 0 25820p {vdd} 26000p {vdd} 26020p 0 26200p 0 26220p {vdd}
+ 26400p {vdd} 26420p 0 26900p 0 26920p {vdd} 27100p {vdd} 27120p 0 27300p 0
+ 27320p {vdd} 27500p {vdd} 27520p 0 28000p 0 28020p {vdd} 28200p {vdd}
+ 28220p 0 28400p 0 28420p {vdd} 28600p {vdd} 28620p 0 29100p 0 29120p {vdd}
+ 29300p {vdd} 29320p 0 29500p 0 29520p {vdd} 29700p {vdd} 29720p 0 30200p 0
+ 30220p {vdd} 30400p {vdd} 30420p 0 30600p 0 30620p {vdd} 30800p {vdd}
+ 30820p 0 31300p 0 31320p {vdd} 31500p {vdd} 31520p 0 31700p 0 31720p {vdd}
+ 31900p {vdd} 31920p 0 32400p 0 32420p {vdd} 32600p {vdd} 32620p 0 32800p 0
+ 32820p {vdd} 33000p {vdd} 33020p 0 33500p 0 33520p {vdd} 33700p {vdd}
+ 33720p 0 33900p 0 33920p {vdd} 34100p {vdd} 34120p 0 34600p 0 34620p {vdd}
+ 34800p {vdd} 34820p 0 35000p 0 35020p {vdd} )
vd0 s0 0 pwl(
+ 0p 0 400p 0 420p {vdd} 500p {vdd} 520p 0 600p 0 620p {vdd} 700p {vdd}
+ 720p 0 800p 0 820p {vdd} 900p {vdd} 920p 0 1000p 0 1020p {vdd} 1100p {vdd}
+ 1120p 0 1500p 0 1520p {vdd} 1600p {vdd} 1620p 0 1700p 0 1720p {vdd}
+ 1800p {vdd} 1820p 0 1900p 0 1920p {vdd} 2000p {vdd} 2020p 0 2100p 0
+ 2120p {vdd} 2200p {vdd} 2220p 0 2600p 0 2620p {vdd} 2700p {vdd} 2720p 0
+ 2800p 0 2820p {vdd} 2900p {vdd} 2920p 0 3000p 0 3020p {vdd} 3100p {vdd}
+ 3120p 0 3200p 0 3220p {vdd} 3300p {vdd} 3320p 0 3700p 0 3720p {vdd}
+ 3800p {vdd} 3820p 0 3900p 0 3920p {vdd} 4000p {vdd} 4020p 0 4100p 0
+ 4120p {vdd} 4200p {vdd} 4220p 0 4300p 0 4320p {vdd} 4400p {vdd} 4420p 0
+ 4800p 0 4820p {vdd} 4900p {vdd} 4920p 0 5000p 0 5020p {vdd} 5100p {vdd}
+ 5120p 0 5200p 0 5220p {vdd} 5300p {vdd} 5320p 0 5400p 0 5420p {vdd}
+ 5500p {vdd} 5520p 0 5900p 0 5920p {vdd} 6000p {vdd} 6020p 0 6100p 0
+ 6120p {vdd} 6200p {vdd} 6220p 0 6300p 0 6320p {vdd} 6400p {vdd} 6420p 0
+ 6500p 0 6520p {vdd} 6600p {vdd} 6620p 0 7000p 0 7020p {vdd} 7100p {vdd}
+ 7120p 0 7200p 0 7220p {vdd} 7300p {vdd} 7320p 0 7400p 0 7420p {vdd}
+ 7500p {vdd} 7520p 0 7600p 0 7620p {vdd} 7700p {vdd} 7720p 0 8100p 0
+ 8120p {vdd} 8200p {vdd} 8220p 0 8300p 0 8320p {vdd} 8400p {vdd} 8420p 0
+ 8500p 0 8520p {vdd} 8600p {vdd} 8620p 0 8700p 0 8720p {vdd} 8800p {vdd}
+ 8820p 0 9200p 0 9220p {vdd} 9300p {vdd} 9320p 0 9400p 0 9420p {vdd}
+ 9500p {vdd} 9520p 0 9600p 0 9620p {vdd} 9700p {vdd} 9720p 0 9800p 0
+ 9820p {vdd} 9900p {vdd} 9920p 0 10300p 0 10320p {vdd} 10400p {vdd}
+ 10420p 0 10500p 0 10520p {vdd} 10600p {vdd} 10620p 0 10700p 0 10720p {vdd}
+ 10800p {vdd} 10820p 0 10900p 0 10920p {vdd} 11000p {vdd} 11020p 0 11400p 0
+ 11420p {vdd} 11500p {vdd} 11520p 0 11600p 0 11620p {vdd} 11700p {vdd}
+ 11720p 0 11800p 0 11820p {vdd} 11900p {vdd} 11920p 0 12000p 0 12020p {vdd}
+ 12100p {vdd} 12120p 0 12500p 0 12520p {vdd} 12600p {vdd} 12620p 0 12700p 0
+ 12720p {vdd} 12800p {vdd} 12820p 0 12900p 0 12920p {vdd} 13000p {vdd}
+ 13020p 0 13100p 0 13120p {vdd} 13200p {vdd} 13220p 0 13600p 0 13620p {vdd}
+ 13700p {vdd} 13720p 0 13800p 0 13820p {vdd} 13900p {vdd} 13920p 0 14000p 0
+ 14020p {vdd} 14100p {vdd} 14120p 0 14200p 0 14220p {vdd} 14300p {vdd}
+ 14320p 0 14700p 0 14720p {vdd} 14800p {vdd} 14820p 0 14900p 0 14920p {vdd}
+ 15000p {vdd} 15020p 0 15100p 0 15120p {vdd} 15200p {vdd} 15220p 0 15300p 0
+ 15320p {vdd} 15400p {vdd} 15420p 0 15800p 0 15820p {vdd} 15900p {vdd}
+ 15920p 0 16000p 0 16020p {vdd} 16100p {vdd} 16120p 0 16200p 0 16220p {vdd}
+ 16300p {vdd} 16320p 0 16400p 0 16420p {vdd} 16500p {vdd} 16520p 0 16900p 0
+ 16920p {vdd} 17000p {vdd} 17020p 0 17100p 0 17120p {vdd} 17200p {vdd}
+ 17220p 0 17300p 0 17320p {vdd} 17400p {vdd} 17420p 0 17500p 0 17520p {vdd}
+ 17600p {vdd} 17620p 0 18000p 0 18020p {vdd} 18100p {vdd} 18120p 0 18200p 0
+ 18220p {vdd} 18300p {vdd} 18320p 0 18400p 0 18420p {vdd} 18500p {vdd}
+ 18520p 0 18600p 0 18620p {vdd} 18700p {vdd} 18720p 0 19100p 0 19120p {vdd}
+ 19200p {vdd} 19220p 0 19300p 0 19320p {vdd} 19400p {vdd} 19420p 0 19500p 0
+ 19520p {vdd} 19600p {vdd} 19620p 0 19700p 0 19720p {vdd} 19800p {vdd}
+ 19820p 0 20200p 0 20220p {vdd} 20300p {vdd} 20320p 0 20400p 0 20420p {vdd}
+ 20500p {vdd} 20520p 0 20600p 0 20620p {vdd} 20700p {vdd} 20720p 0 20800p 0
+ 20820p {vdd} 20900p {vdd} 20920p 0 21300p 0 21320p {vdd} 21400p {vdd}
+ 21420p 0 21500p 0 21520p {vdd} 21600p {vdd} 21620p 0 21700p 0 21720p {vdd}
+ 21800p {vdd} 21820p 0 21900p 0 21920p {vdd} 22000p {vdd} 22020p 0 22400p 0
+ 22420p {vdd} 22500p {vdd} 22520p 0 22600p 0 22620p {vdd} 22700p {vdd}
+ 22720p 0 22800p 0 22820p {vdd} 22900p {vdd} 22920p 0 23000p 0 23020p {vdd}
+ 23100p {vdd} 23120p 0 23500p 0 23520p {vdd} 23600p {vdd} 23620p 0 23700p 0
+ 23720p {vdd} 23800p {vdd} 23820p 0 23900p 0 23920p {vdd} 24000p {vdd}
+ 24020p 0 24100p 0 24120p {vdd} 24200p {vdd} 24220p 0 24600p 0 24620p {vdd}
+ 24700p {vdd} 24720p 0 24800p 0 24820p {vdd} 24900p {vdd} 24920p 0 25000p 0
+ 25020p {vdd} 25100p {vdd} 25120p 0 25200p 0 25220p {vdd} 25300p {vdd}
+ 25320p 0 25700p 0 25720p {vdd} 25800p {vdd} 25820p 0 25900p 0 25920p {vdd}
+ 26000p {vdd} 26020p 0 26100p 0 26120p {vdd} 26200p {vdd} 26220p 0 26300p 0
+ 26320p {vdd} 26400p {vdd} 26420p 0 26800p 0 26820p {vdd} 26900p {vdd}
+ 26920p 0 27000p 0 27020p {vdd} 27100p {vdd} 27120p 0 27200p 0 27220p {vdd}
+ 27300p {vdd} 27320p 0 27400p 0 27420p {vdd} 27500p {vdd} 27520p 0 27900p 0
+ 27920p {vdd} 28000p {vdd} 28020p 0 28100p 0 28120p {vdd} 28200p {vdd}
+ 28220p 0 28300p 0 28320p {vdd} 28400p {vdd} 28420p 0 28500p 0 28520p {vdd}
+ 28600p {vdd} 28620p 0 29000p 0 29020p {vdd} 29100p {vdd} 29120p 0 29200p 0
+ 29220p {vdd} 29300p {vdd} 29320p 0 29400p 0 29420p {vdd} 29500p {vdd}
+ 29520p 0 29600p 0 29620p {vdd} 29700p {vdd} 29720p 0 30100p 0 30120p {vdd}
+ 30200p {vdd} 30220p 0 30300p 0 30320p {vdd} 30400p {vdd} 30420p 0 30500p 0
+ 30520p {vdd} 30600p {vdd} 30620p 0 30700p 0 30720p {vdd} 30800p {vdd}
+ 30820p 0 31200p 0 31220p {vdd} 31300p {vdd} 31320p 0 31400p 0 31420p {vdd}
+ 31500p {vdd} 31520p 0 31600p 0 31620p {vdd} 31700p {vdd} 31720p 0 31800p 0
+ 31820p {vdd} 31900p {vdd} 31920p 0 32300p 0 32320p {vdd} 32400p {vdd}
+ 32420p 0 32500p 0 32520p {vdd} 32600p {vdd} 32620p 0 32700p 0 32720p {vdd}
+ 32800p {vdd} 32820p 0 32900p 0 32920p {vdd} 33000p {vdd} 33020p 0 33400p 0
+ 33420p {vdd} 33500p {vdd} 33520p 0 33600p 0 33620p {vdd} 33700p {vdd}
+ 33720p 0 33800p 0 33820p {vdd} 33900p {vdd} 33920p 0 34000p 0 34020p {vdd}
+ 34100p {vdd} 34120p 0 34500p 0 34520p {vdd} 34600p {vdd} 34620p 0 34700p 0
+ 34720p {vdd} 34800p {vdd} 34820p 0 34900p 0 34920p {vdd} 35000p {vdd}
+ 35020p 0 35100p 0 35120p {vdd} )
rd7 s7 dac7 1k
rd6 s6 dac6 1k
rd5 s5 dac5 1k
rd4 s4 dac4 1k
rd3 s3 dac3 1k
rd2 s2 dac2 1k
rd1 s1 dac1 1k
rd0 s0 dac0 1k

xdac dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 outp outn vdd vss rx_margin_dac

* four comparators and wire
coutp outp 0 8f
coutn outn 0 8f

* The outputs are static between steps, so the step may grow to 5 ps. Larger
* steps collapse the time step at the segment carries. The decoder's stacked
* nodes carry only leakage at -40 C, and 1 Gohm shunts (under 1 nA each) let
* the operating point converge there.
.options klu rshunt=1e9
.tran 1p 35.20n 0 5p

.control
run
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let total = -i(vdd)
let levels = vector(256)
let modes = vector(256)
let index = 0
let when = 0
while index < 256
  let carry = floor(index / 8) * 8 = index
  let when = when + 100e-12 + 300e-12 * carry
  let read = when - 10e-12
  meas tran sample find diff at=$&read
  meas tran sample_cm find cm at=$&read
  let levels[index] = sample
  let modes[index] = sample_cm
  let index = index + 1
end
meas tran supply avg total from=17.940n to=17.990n
let zero = levels[128]
let range_pos_mv = 1000 * (levels[255] - zero)
let range_neg_mv = 1000 * (zero - levels[0])
let steps = levels[1,255] - levels[0,254]
let step_max_mv = 1000 * vecmax(steps)
let step_min_mv = 1000 * vecmin(steps)
let monotonic = 0
if step_min_mv > 0
  let monotonic = 1
end
let cm_change_mv = 1000 * (vecmax(modes) - vecmin(modes))
let zero_mv = 1000 * zero
let cm_mid = modes[128]
let supply_ua = 1e6 * supply
echo "dac_range_pos_mv = $&range_pos_mv"
echo "dac_range_neg_mv = $&range_neg_mv"
echo "dac_step_max_mv = $&step_max_mv"
echo "dac_step_min_mv = $&step_min_mv"
echo "dac_monotonic = $&monotonic"
echo "dac_cm_change_mv = $&cm_change_mv"
echo "dac_zero_code_mv = $&zero_mv"
echo "dac_out_cm = $&cm_mid"
echo "total_supply_ua = $&supply_ua"
rusage time
.endc
.end
