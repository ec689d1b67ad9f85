* ctle_local: far-bit gain against the local bit, gate common mode
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* ctle_local.cir : local-bit cancellation in the CTLE input network
* ----------------------------------------------------------------------------
* 0 to 2 ns   local bit 0, far bit toggles every 0.5 ns
* 2 to 4 ns   local bit 1, far bit toggles every 0.5 ns
* 4 to 6 ns   far end at mid level, local PRBS7 at 16 Gb/s

vdd   vdd    0 {vdd}
vss   vss    0 0

* line: both 50 ohm drivers and the pad capacitance
*@nrz vlocal localsrc 0 high={vdd} low=0 edge=15p decimals=1
*@bits bits=0,1 at=0 ui=2n
*@bits bits=prbs7 count=32 at=4n ui=62.5p
*@nrz vfar farsrc 0 high={vdd} low=0 mid={vdd/2} edge=15p decimals=1
*@bits bits=01*4,m at=0 ui=500p
rlocal localsrc pad 50
rfar   farsrc   pad 50
cpad   pad      0   150f

* reference: vdd/4 + V_local/2 behind the replica ladder's 200 ohm
*@nrz vref refsrc 0 high={0.75*vdd} low={0.25*vdd} edge=15p decimals=1
*@bits bits=0,1 at=0 ui=2n
*@bits bits=prbs7 count=32 at=4n ui=62.5p
rref   refsrc ref 200

* local bit, 20 ps ahead of the line so that the inverted copy meets the pad edge
*@nrz vtxd txdsrc 0 high={vdd} low=0 edge=15p decimals=1
*@bits bits=0,1 at=-20p ui=2n
*@bits bits=prbs7 count=32 at=3980p ui=62.5p
rtxd   txdsrc txd 100

* codes through 1 kohm, peak code 2
vcal   calsrc 0 0
vmid   midsrc 0 0
vpk1   pk1src 0 {vdd}
vpk0   pk0src 0 0
rcal   calsrc cal   1k
rmid   midsrc mid   1k
rpk1   pk1src peak1 1k
rpk0   pk0src peak0 1k

xctle pad ref txd cal mid peak1 peak0 outp outn vdd vss rx_ctle

* four comparators, the margin DAC and wire
coutp outp 0 10f
coutn outn 0 10f

.tran 0.5p 6n

.control
run
let diff = v(outp) - v(outn)
let gate_cm = (v(xctle.gp) + v(xctle.gn)) / 2
let gate_diff = v(xctle.gp) - v(xctle.gn)
meas tran low0  find diff at=1.45n
meas tran high0 find diff at=1.95n
meas tran low1  find diff at=3.45n
meas tran high1 find diff at=3.95n
meas tran gate_low0  find gate_diff at=1.45n
meas tran gate_high0 find gate_diff at=1.95n
meas tran cm0 avg gate_cm from=1.5n to=1.95n
meas tran cm1 avg gate_cm from=3.5n to=3.95n
meas tran cm_max max gate_cm from=4.1n to=6n
meas tran cm_min min gate_cm from=4.1n to=6n
meas tran echo_max max diff from=4.1n to=6n
meas tran echo_min min diff from=4.1n to=6n
meas tran gdiff_max max gate_diff from=4.1n to=6n
meas tran gdiff_min min gate_diff from=4.1n to=6n
meas tran inv_delay trig v(txd) val=0.35 rise=1 targ v(xctle.local_up) val=0.35 fall=1
meas tran inv_delay_down trig v(txd) val=0.35 rise=1 targ v(xctle.local_down) val=0.35 fall=1
let swing0 = 500 * (high0 - low0)
let swing1 = 500 * (high1 - low1)
let local_gain_change_pct = 100 * (swing1 - swing0) / swing0
let gate_swing = 500 * (gate_high0 - gate_low0)
let gate_cm_step_mv = 1000 * (cm1 - cm0)
let gate_cm_excursion_mv = 1000 * (cm_max - cm_min)
let echo_pp_mv = 1000 * (echo_max - echo_min)
let gate_diff_pp_mv = 1000 * (gdiff_max - gdiff_min)
let inv_delay_ps = inv_delay * 1e12
let inv_delay_down_ps = inv_delay_down * 1e12
echo "far_swing_local0_mv = $&swing0"
echo "far_swing_local1_mv = $&swing1"
echo "local_gain_change_pct = $&local_gain_change_pct"
echo "gate_far_swing_mv = $&gate_swing"
echo "gate_cm_step_mv = $&gate_cm_step_mv"
echo "gate_cm_excursion_mv = $&gate_cm_excursion_mv"
echo "gate_diff_pp_mv = $&gate_diff_pp_mv"
echo "echo_pp_mv = $&echo_pp_mv"
echo "inv_delay_ps = $&inv_delay_ps"
echo "inv_delay_down_ps = $&inv_delay_down_ps"
rusage time
.endc
.end
