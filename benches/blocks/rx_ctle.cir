* rx_ctle: gain, peaking, output common mode and supply current
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* rx_ctle.cir : CTLE gain over peak codes at one corner
* ----------------------------------------------------------------------------

vdd   vdd    0 {vdd}
vss   vss    0 0

* line at 25 ohm (both drivers), reference at the replica ladder's 200 ohm
vpad  padsrc 0 dc {vdd/4} ac 0.5
vref  refsrc 0 dc {vdd/4} ac -0.5
rpad  padsrc pad 25
rref  refsrc ref 200
cpad  pad    0   150f

* codes through 1 kohm
vtxd  txdsrc  0 0
vcal  calsrc  0 0
vpk1  pk1src  0 {vdd}
vpk0  pk0src  0 0
rtxd  txdsrc  txd   1k
rcal  calsrc  cal   1k
rpk1  pk1src  peak1 1k
rpk0  pk0src  peak0 1k

xctle pad ref txd cal peak1 peak0 outp outn vdd vss rx_ctle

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
rusage time
.endc
.end
