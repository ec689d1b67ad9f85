* rx_ctle: gain, peaking, output common mode and supply current
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* rx_ctle.cir : CTLE gain over peak codes at one corner
* ----------------------------------------------------------------------------

vdd   vdd    0 {vdd}
vss   vss    0 0

* line at 25 ohm (both drivers), reference at the replica ladder's 200 ohm
* The DC and AC analyses take the local bit at 0 and the far end at mid. The
* transient runs the local bit through 127 bits of PRBS7 from 0.5 ns, then
* holds both ends at mid: txd at 1 and 0 with mid low (8.5 and 10 ns), and
* txd at 1 and 0 with mid high (11.5 and 13 ns).
vpad  padsrc 0 dc {vdd/4} ac 0.5 pwl(
+ 0.0p {0.25*vdd} 875.0p {0.25*vdd} 890.0p {0.75*vdd} 937.5p {0.75*vdd}
+ 952.5p {0.25*vdd} 1250.0p {0.25*vdd} 1265.0p {0.75*vdd} 1375.0p {0.75*vdd}
+ 1390.0p {0.25*vdd} 1625.0p {0.25*vdd} 1640.0p {0.75*vdd} 1687.5p {0.75*vdd}
+ 1702.5p {0.25*vdd} 1750.0p {0.25*vdd} 1765.0p {0.75*vdd} 1812.5p {0.75*vdd}
+ 1827.5p {0.25*vdd} 2000.0p {0.25*vdd} 2015.0p {0.75*vdd} 2250.0p {0.75*vdd}
+ 2265.0p {0.25*vdd} 2375.0p {0.25*vdd} 2390.0p {0.75*vdd} 2437.5p {0.75*vdd}
+ 2452.5p {0.25*vdd} 2625.0p {0.25*vdd} 2640.0p {0.75*vdd} 2687.5p {0.75*vdd}
+ 2702.5p {0.25*vdd} 2750.0p {0.25*vdd} 2765.0p {0.75*vdd} 2875.0p {0.75*vdd}
+ 2890.0p {0.25*vdd} 3000.0p {0.25*vdd} 3015.0p {0.75*vdd} 3187.5p {0.75*vdd}
+ 3202.5p {0.25*vdd} 3250.0p {0.25*vdd} 3265.0p {0.75*vdd} 3312.5p {0.75*vdd}
+ 3327.5p {0.25*vdd} 3375.0p {0.25*vdd} 3390.0p {0.75*vdd} 3437.5p {0.75*vdd}
+ 3452.5p {0.25*vdd} 3562.5p {0.25*vdd} 3577.5p {0.75*vdd} 3875.0p {0.75*vdd}
+ 3890.0p {0.25*vdd} 3937.5p {0.25*vdd} 3952.5p {0.75*vdd} 4000.0p {0.75*vdd}
+ 4015.0p {0.25*vdd} 4250.0p {0.25*vdd} 4265.0p {0.75*vdd} 4437.5p {0.75*vdd}
+ 4452.5p {0.25*vdd} 4625.0p {0.25*vdd} 4640.0p {0.75*vdd} 4687.5p {0.75*vdd}
+ 4702.5p {0.25*vdd} 4812.5p {0.25*vdd} 4827.5p {0.75*vdd} 4875.0p {0.75*vdd}
+ 4890.0p {0.25*vdd} 5000.0p {0.25*vdd} 5015.0p {0.75*vdd} 5125.0p {0.75*vdd}
+ 5140.0p {0.25*vdd} 5187.5p {0.25*vdd} 5202.5p {0.75*vdd} 5312.5p {0.75*vdd}
+ 5327.5p {0.25*vdd} 5375.0p {0.25*vdd} 5390.0p {0.75*vdd} 5437.5p {0.75*vdd}
+ 5452.5p {0.25*vdd} 5500.0p {0.25*vdd} 5515.0p {0.75*vdd} 5625.0p {0.75*vdd}
+ 5640.0p {0.25*vdd} 5687.5p {0.25*vdd} 5702.5p {0.75*vdd} 5937.5p {0.75*vdd}
+ 5952.5p {0.25*vdd} 6000.0p {0.25*vdd} 6015.0p {0.75*vdd} 6125.0p {0.75*vdd}
+ 6140.0p {0.25*vdd} 6312.5p {0.25*vdd} 6327.5p {0.75*vdd} 6437.5p {0.75*vdd}
+ 6452.5p {0.25*vdd} 6500.0p {0.25*vdd} 6515.0p {0.75*vdd} 6562.5p {0.75*vdd}
+ 6577.5p {0.25*vdd} 6687.5p {0.25*vdd} 6702.5p {0.75*vdd} 6750.0p {0.75*vdd}
+ 6765.0p {0.25*vdd} 6812.5p {0.25*vdd} 6827.5p {0.75*vdd} 7000.0p {0.75*vdd}
+ 7015.0p {0.25*vdd} 7062.5p {0.25*vdd} 7077.5p {0.75*vdd} 7250.0p {0.75*vdd}
+ 7265.0p {0.25*vdd} 7375.0p {0.25*vdd} 7390.0p {0.75*vdd} 7500.0p {0.75*vdd}
+ 7515.0p {0.25*vdd} 7625.0p {0.25*vdd} 7640.0p {0.75*vdd} 7687.5p {0.75*vdd}
+ 7702.5p {0.25*vdd} 7750.0p {0.25*vdd} 7765.0p {0.75*vdd} 7812.5p {0.75*vdd}
+ 7827.5p {0.25*vdd} 7875.0p {0.25*vdd} 7890.0p {0.75*vdd} 7937.5p {0.75*vdd}
+ 7952.5p {0.25*vdd} 8000.0p {0.25*vdd} 8015.0p {0.75*vdd} 8500.0p {0.75*vdd}
+ 8515.0p {0.5*vdd} )
vref  refsrc 0 dc {vdd/4} ac -0.5 pwl(
+ 0.0p {0.25*vdd} 875.0p {0.25*vdd} 890.0p {0.75*vdd} 937.5p {0.75*vdd}
+ 952.5p {0.25*vdd} 1250.0p {0.25*vdd} 1265.0p {0.75*vdd} 1375.0p {0.75*vdd}
+ 1390.0p {0.25*vdd} 1625.0p {0.25*vdd} 1640.0p {0.75*vdd} 1687.5p {0.75*vdd}
+ 1702.5p {0.25*vdd} 1750.0p {0.25*vdd} 1765.0p {0.75*vdd} 1812.5p {0.75*vdd}
+ 1827.5p {0.25*vdd} 2000.0p {0.25*vdd} 2015.0p {0.75*vdd} 2250.0p {0.75*vdd}
+ 2265.0p {0.25*vdd} 2375.0p {0.25*vdd} 2390.0p {0.75*vdd} 2437.5p {0.75*vdd}
+ 2452.5p {0.25*vdd} 2625.0p {0.25*vdd} 2640.0p {0.75*vdd} 2687.5p {0.75*vdd}
+ 2702.5p {0.25*vdd} 2750.0p {0.25*vdd} 2765.0p {0.75*vdd} 2875.0p {0.75*vdd}
+ 2890.0p {0.25*vdd} 3000.0p {0.25*vdd} 3015.0p {0.75*vdd} 3187.5p {0.75*vdd}
+ 3202.5p {0.25*vdd} 3250.0p {0.25*vdd} 3265.0p {0.75*vdd} 3312.5p {0.75*vdd}
+ 3327.5p {0.25*vdd} 3375.0p {0.25*vdd} 3390.0p {0.75*vdd} 3437.5p {0.75*vdd}
+ 3452.5p {0.25*vdd} 3562.5p {0.25*vdd} 3577.5p {0.75*vdd} 3875.0p {0.75*vdd}
+ 3890.0p {0.25*vdd} 3937.5p {0.25*vdd} 3952.5p {0.75*vdd} 4000.0p {0.75*vdd}
+ 4015.0p {0.25*vdd} 4250.0p {0.25*vdd} 4265.0p {0.75*vdd} 4437.5p {0.75*vdd}
+ 4452.5p {0.25*vdd} 4625.0p {0.25*vdd} 4640.0p {0.75*vdd} 4687.5p {0.75*vdd}
+ 4702.5p {0.25*vdd} 4812.5p {0.25*vdd} 4827.5p {0.75*vdd} 4875.0p {0.75*vdd}
+ 4890.0p {0.25*vdd} 5000.0p {0.25*vdd} 5015.0p {0.75*vdd} 5125.0p {0.75*vdd}
+ 5140.0p {0.25*vdd} 5187.5p {0.25*vdd} 5202.5p {0.75*vdd} 5312.5p {0.75*vdd}
+ 5327.5p {0.25*vdd} 5375.0p {0.25*vdd} 5390.0p {0.75*vdd} 5437.5p {0.75*vdd}
+ 5452.5p {0.25*vdd} 5500.0p {0.25*vdd} 5515.0p {0.75*vdd} 5625.0p {0.75*vdd}
+ 5640.0p {0.25*vdd} 5687.5p {0.25*vdd} 5702.5p {0.75*vdd} 5937.5p {0.75*vdd}
+ 5952.5p {0.25*vdd} 6000.0p {0.25*vdd} 6015.0p {0.75*vdd} 6125.0p {0.75*vdd}
+ 6140.0p {0.25*vdd} 6312.5p {0.25*vdd} 6327.5p {0.75*vdd} 6437.5p {0.75*vdd}
+ 6452.5p {0.25*vdd} 6500.0p {0.25*vdd} 6515.0p {0.75*vdd} 6562.5p {0.75*vdd}
+ 6577.5p {0.25*vdd} 6687.5p {0.25*vdd} 6702.5p {0.75*vdd} 6750.0p {0.75*vdd}
+ 6765.0p {0.25*vdd} 6812.5p {0.25*vdd} 6827.5p {0.75*vdd} 7000.0p {0.75*vdd}
+ 7015.0p {0.25*vdd} 7062.5p {0.25*vdd} 7077.5p {0.75*vdd} 7250.0p {0.75*vdd}
+ 7265.0p {0.25*vdd} 7375.0p {0.25*vdd} 7390.0p {0.75*vdd} 7500.0p {0.75*vdd}
+ 7515.0p {0.25*vdd} 7625.0p {0.25*vdd} 7640.0p {0.75*vdd} 7687.5p {0.75*vdd}
+ 7702.5p {0.25*vdd} 7750.0p {0.25*vdd} 7765.0p {0.75*vdd} 7812.5p {0.75*vdd}
+ 7827.5p {0.25*vdd} 7875.0p {0.25*vdd} 7890.0p {0.75*vdd} 7937.5p {0.75*vdd}
+ 7952.5p {0.25*vdd} 8000.0p {0.25*vdd} 8015.0p {0.75*vdd} 8500.0p {0.75*vdd}
+ 8515.0p {0.5*vdd} )
rpad  padsrc pad 25
rref  refsrc ref 200
cpad  pad    0   150f

* codes through 1 kohm
vtxd  txdsrc  0 dc 0 pwl(
+ 0.0p 0 855.0p 0 870.0p {vdd} 917.5p {vdd} 932.5p 0 1230.0p 0 1245.0p {vdd}
+ 1355.0p {vdd} 1370.0p 0 1605.0p 0 1620.0p {vdd} 1667.5p {vdd} 1682.5p 0
+ 1730.0p 0 1745.0p {vdd} 1792.5p {vdd} 1807.5p 0 1980.0p 0 1995.0p {vdd}
+ 2230.0p {vdd} 2245.0p 0 2355.0p 0 2370.0p {vdd} 2417.5p {vdd} 2432.5p 0
+ 2605.0p 0 2620.0p {vdd} 2667.5p {vdd} 2682.5p 0 2730.0p 0 2745.0p {vdd}
+ 2855.0p {vdd} 2870.0p 0 2980.0p 0 2995.0p {vdd} 3167.5p {vdd} 3182.5p 0
+ 3230.0p 0 3245.0p {vdd} 3292.5p {vdd} 3307.5p 0 3355.0p 0 3370.0p {vdd}
+ 3417.5p {vdd} 3432.5p 0 3542.5p 0 3557.5p {vdd} 3855.0p {vdd} 3870.0p 0
+ 3917.5p 0 3932.5p {vdd} 3980.0p {vdd} 3995.0p 0 4230.0p 0 4245.0p {vdd}
+ 4417.5p {vdd} 4432.5p 0 4605.0p 0 4620.0p {vdd} 4667.5p {vdd} 4682.5p 0
+ 4792.5p 0 4807.5p {vdd} 4855.0p {vdd} 4870.0p 0 4980.0p 0 4995.0p {vdd}
+ 5105.0p {vdd} 5120.0p 0 5167.5p 0 5182.5p {vdd} 5292.5p {vdd} 5307.5p 0
+ 5355.0p 0 5370.0p {vdd} 5417.5p {vdd} 5432.5p 0 5480.0p 0 5495.0p {vdd}
+ 5605.0p {vdd} 5620.0p 0 5667.5p 0 5682.5p {vdd} 5917.5p {vdd} 5932.5p 0
+ 5980.0p 0 5995.0p {vdd} 6105.0p {vdd} 6120.0p 0 6292.5p 0 6307.5p {vdd}
+ 6417.5p {vdd} 6432.5p 0 6480.0p 0 6495.0p {vdd} 6542.5p {vdd} 6557.5p 0
+ 6667.5p 0 6682.5p {vdd} 6730.0p {vdd} 6745.0p 0 6792.5p 0 6807.5p {vdd}
+ 6980.0p {vdd} 6995.0p 0 7042.5p 0 7057.5p {vdd} 7230.0p {vdd} 7245.0p 0
+ 7355.0p 0 7370.0p {vdd} 7480.0p {vdd} 7495.0p 0 7605.0p 0 7620.0p {vdd}
+ 7667.5p {vdd} 7682.5p 0 7730.0p 0 7745.0p {vdd} 7792.5p {vdd} 7807.5p 0
+ 7855.0p 0 7870.0p {vdd} 7917.5p {vdd} 7932.5p 0 7980.0p 0 7995.0p {vdd}
+ 8500.0p {vdd} 8515.0p {vdd} 10000.0p {vdd} 10015.0p 0 11500.0p 0
+ 11515.0p {vdd} 13000.0p {vdd} 13015.0p 0 )
vcal  calsrc  0 0
vmid  midsrc  0 dc 0 pwl(
+ 0.0p 0 11500.0p 0 11515.0p {vdd} )
vpk1  pk1src  0 {vdd}
vpk0  pk0src  0 0
rtxd  txdsrc  txd   1k
rcal  calsrc  cal   1k
rmid  midsrc  mid   1k
rpk1  pk1src  peak1 1k
rpk0  pk0src  peak0 1k

xctle pad ref txd cal mid peak1 peak0 outp outn vdd vss rx_ctle

* four comparators, the margin DAC and wire
coutp outp 0 10f
coutn outn 0 10f

.control
op
let supply = v(vdd)
set vsup = "$&supply"
let out_cm = (v(outp) + v(outn)) / 2
let gate_cm = (v(xctle.gp) + v(xctle.gn)) / 2
let supply_ma = -i(vdd) * 1000
let power_mw = supply_ma * supply
echo "out_cm = $&out_cm"
echo "gate_cm = $&gate_cm"
echo "source_cm = $&v(xctle.sp)"
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"

foreach code 0 1 2 3
  let b1 = floor($code / 2)
  let b0 = $code - 2 * b1
  let level1 = b1 * $vsup
  let level0 = b0 * $vsup
  alter vpk1 dc = $&level1
  alter vpk0 dc = $&level0
  ac dec 40 1e6 40e9
  let gain = mag(v(outp) - v(outn))
  meas ac dc_gain find gain at=1e7
  meas ac hf_gain find gain at=8e9
  meas ac top_gain max gain
  let peaking_db = 20 * log10(hf_gain / dc_gain)
  echo peak{$code}_dc_gain = $&dc_gain
  echo peak{$code}_gain_8g = $&hf_gain
  echo peak{$code}_peaking_db = $&peaking_db
end

alter vpk1 dc = $vsup
alter vpk0 dc = 0
ac dec 40 1e6 40e9
let gate = mag(v(xctle.gp) - v(xctle.gn))
let line_tap = mag(v(xctle.gp) / v(pad))
let ref_tap = mag(v(xctle.gn) / v(ref))
let ref_node = mag(v(ref) / v(refsrc))
meas ac gate_dc find gate at=1e7
meas ac gate_8g find gate at=8e9
meas ac line_tap_dc find line_tap at=1e7
meas ac line_tap_8g find line_tap at=8e9
meas ac ref_tap_8g find ref_tap at=8e9
meas ac ref_node_8g find ref_node at=8e9
echo "gate_dc = $&gate_dc"
echo "gate_8g = $&gate_8g"
echo "line_tap_dc = $&line_tap_dc"
echo "line_tap_8g = $&line_tap_8g"
echo "ref_tap_8g = $&ref_tap_8g"
echo "ref_node_8g = $&ref_node_8g"

* gate common mode and output offset at mid against mission
* The offset is read at nominal devices, then with a 3 sigma threshold shift
* on one tail device and on one input device, because the offset's change
* with the gate common mode is what calibration at mid gets wrong.
* nominal devices
tran 0.5p 14.5n
let diff = v(outp) - v(outn)
let gcm = (v(xctle.gp) + v(xctle.gn)) / 2
meas tran off_mission avg diff from=0.55n to=8.4875n
meas tran off_nomid1 avg diff from=9.5n to=10n
meas tran off_nomid0 avg diff from=11n to=11.5n
meas tran off_mid1 avg diff from=12.5n to=13n
meas tran off_mid0 avg diff from=14n to=14.5n
let mission_mv = 1000 * off_mission
let mid1_mv = 1000 * (off_mid1 - off_mission)
let mid0_mv = 1000 * (off_mid0 - off_mission)
let nomid1_mv = 1000 * (off_nomid1 - off_mission)
let nomid0_mv = 1000 * (off_nomid0 - off_mission)
echo "nominal_offset_mission_mv = $&mission_mv"
echo "nominal_offset_mid_txd1_mv = $&mid1_mv"
echo "nominal_offset_mid_txd0_mv = $&mid0_mv"
echo "nominal_offset_nomid_txd1_mv = $&nomid1_mv"
echo "nominal_offset_nomid_txd0_mv = $&nomid0_mv"
meas tran cm_mission avg gcm from=0.55n to=8.4875n
meas tran cm_nomid1 avg gcm from=9.5n to=10n
meas tran cm_nomid0 avg gcm from=11n to=11.5n
meas tran cm_mid1 avg gcm from=12.5n to=13n
meas tran cm_mid0 avg gcm from=14n to=14.5n
let cm_mid1_mv = 1000 * (cm_mid1 - cm_mission)
let cm_mid0_mv = 1000 * (cm_mid0 - cm_mission)
let cm_nomid1_mv = 1000 * (cm_nomid1 - cm_mission)
let cm_nomid0_mv = 1000 * (cm_nomid0 - cm_mission)
echo "gate_cm_mission = $&cm_mission"
echo "gate_cm_mid_txd1_mv = $&cm_mid1_mv"
echo "gate_cm_mid_txd0_mv = $&cm_mid0_mv"
echo "gate_cm_nomid_txd1_mv = $&cm_nomid1_mv"
echo "gate_cm_nomid_txd0_mv = $&cm_nomid0_mv"

* tail device 3 sigma
alter @n.xctle.nntp[delvtrand] = 0.009375
tran 0.5p 14.5n
let diff = v(outp) - v(outn)
let gcm = (v(xctle.gp) + v(xctle.gn)) / 2
meas tran off_mission avg diff from=0.55n to=8.4875n
meas tran off_nomid1 avg diff from=9.5n to=10n
meas tran off_nomid0 avg diff from=11n to=11.5n
meas tran off_mid1 avg diff from=12.5n to=13n
meas tran off_mid0 avg diff from=14n to=14.5n
let mission_mv = 1000 * off_mission
let mid1_mv = 1000 * (off_mid1 - off_mission)
let mid0_mv = 1000 * (off_mid0 - off_mission)
let nomid1_mv = 1000 * (off_nomid1 - off_mission)
let nomid0_mv = 1000 * (off_nomid0 - off_mission)
echo "tail_offset_mission_mv = $&mission_mv"
echo "tail_offset_mid_txd1_mv = $&mid1_mv"
echo "tail_offset_mid_txd0_mv = $&mid0_mv"
echo "tail_offset_nomid_txd1_mv = $&nomid1_mv"
echo "tail_offset_nomid_txd0_mv = $&nomid0_mv"

* input device 3 sigma
alter @n.xctle.nntp[delvtrand] = 0
alter @n.xctle.nnp[delvtrand] = 0.005929
tran 0.5p 14.5n
let diff = v(outp) - v(outn)
let gcm = (v(xctle.gp) + v(xctle.gn)) / 2
meas tran off_mission avg diff from=0.55n to=8.4875n
meas tran off_nomid1 avg diff from=9.5n to=10n
meas tran off_nomid0 avg diff from=11n to=11.5n
meas tran off_mid1 avg diff from=12.5n to=13n
meas tran off_mid0 avg diff from=14n to=14.5n
let mission_mv = 1000 * off_mission
let mid1_mv = 1000 * (off_mid1 - off_mission)
let mid0_mv = 1000 * (off_mid0 - off_mission)
let nomid1_mv = 1000 * (off_nomid1 - off_mission)
let nomid0_mv = 1000 * (off_nomid0 - off_mission)
echo "input_offset_mission_mv = $&mission_mv"
echo "input_offset_mid_txd1_mv = $&mid1_mv"
echo "input_offset_mid_txd0_mv = $&mid0_mv"
echo "input_offset_nomid_txd1_mv = $&nomid1_mv"
echo "input_offset_nomid_txd0_mv = $&nomid0_mv"
rusage time
.endc
.end
