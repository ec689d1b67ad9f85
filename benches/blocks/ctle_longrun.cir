* ctle_longrun: far level across 1024 far zeros
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* ctle_longrun.cir : baseline wander over a long far run
* ----------------------------------------------------------------------------
* Far end sends 128 bits of PRBS7, then 1024 zeros (64 ns). The local end
* sends its own PRBS7 throughout. Both windows span exactly one local PRBS7
* period (127 UI), so the local residue averages out of their difference.

vdd   vdd    0 {vdd}
vss   vss    0 0

* line: both 50 ohm drivers and the pad capacitance
*@nrz vlocal localsrc 0 high={vdd} low=0 edge=15p decimals=1 ui=62.5p
*@bits bits=prbs7 seed=0x35 count=1152 at=0
*@nrz vfar farsrc 0 high={vdd} low=0 edge=15p decimals=1 ui=62.5p
*@bits bits=prbs7 count=128 at=0
*@bits bits=0*1024 at=8n
rlocal localsrc pad 50
rfar   farsrc   pad 50
cpad   pad      0   150f

* reference: vdd/4 + V_local/2 behind the replica ladder's 200 ohm
*@nrz vref refsrc 0 high={0.75*vdd} low={0.25*vdd} edge=15p decimals=1 ui=62.5p
*@bits bits=prbs7 seed=0x35 count=1152 at=0
rref   refsrc ref 200

* local bit, 20 ps ahead of the line so that the inverted copy meets the pad edge
*@nrz vtxd txdsrc 0 high={vdd} low=0 edge=15p decimals=1 ui=62.5p
*@bits bits=prbs7 seed=0x35 count=1152 at=-20p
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

.tran 1p 72n

.control
run
let diff = v(outp) - v(outn)
meas tran start_level avg diff from=9n to=16.9375n
meas tran end_level avg diff from=64.0625n to=72n
let start_mv = 1000 * start_level
let end_mv = 1000 * end_level
let droop_mv = end_mv - start_mv
let droop_pct = 100 * droop_mv / start_mv
echo "run_start_mv = $&start_mv"
echo "run_end_mv = $&end_mv"
echo "run_droop_mv = $&droop_mv"
echo "run_droop_pct = $&droop_pct"
rusage time
.endc
.end
