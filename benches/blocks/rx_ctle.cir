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
*@nrz vpad padsrc 0 high={0.75*vdd} low={0.25*vdd} mid={0.5*vdd} edge=15p decimals=1 ui=62.5p prefix='dc {vdd/4} ac 0.5'
*@bits bits=prbs7 count=127 at=500p
*@bits bits=m at=8500p
*@nrz vref refsrc 0 high={0.75*vdd} low={0.25*vdd} mid={0.5*vdd} edge=15p decimals=1 ui=62.5p prefix='dc {vdd/4} ac -0.5'
*@bits bits=prbs7 count=127 at=500p
*@bits bits=m at=8500p
rpad  padsrc pad 25
rref  refsrc ref 200
cpad  pad    0   150f

* codes through 1 kohm
*@nrz vtxd txdsrc 0 high={vdd} low=0 edge=15p decimals=1 prefix='dc 0'
*@bits bits=prbs7 count=127 at=480p ui=62.5p
*@bits bits=1010 at=8500p ui=1500p edges=every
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
