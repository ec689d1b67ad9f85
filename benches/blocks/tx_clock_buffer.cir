* tx_clock_buffer: launch trim sweep and code steps while running
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* tx_clock_buffer.cir : launch trim and code change testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vblock vdd_block 0 {vdd}
vdrive vdd       0 {vdd}
vground vss      0 0

* ----------------------------------------------------------------------------
* Divider clocks through kit inverters, 15 ps edges
* ----------------------------------------------------------------------------
* Each source is the complement of its clock, because the kit inverter flips it.
vsrc0   src0   0 pulse({vdd} 0 100p    15p 15p 110p 250p)
vsrc90  src90  0 pulse({vdd} 0 162.5p  15p 15p 110p 250p)
vsrc180 src180 0 pulse({vdd} 0 225p    15p 15p 110p 250p)
vsrc270 src270 0 pulse({vdd} 0 287.5p  15p 15p 110p 250p)
vsrc2   src2   0 pulse({vdd} 0 100p    15p 15p 235p 500p)
xin0   vss vdd src0   ck4_0   INVx2_ASAP7_75t_L
xin90  vss vdd src90  ck4_90  INVx2_ASAP7_75t_L
xin180 vss vdd src180 ck4_180 INVx2_ASAP7_75t_L
xin270 vss vdd src270 ck4_270 INVx2_ASAP7_75t_L
xin2   vss vdd src2   ck2     INVx2_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Launch code through 1 kohm
* ----------------------------------------------------------------------------
* The pins carry the Gray code of codes 0 to 7, 0.75 ns each from 1 ns, and
* then one-code steps down and up every 0.54 to 0.67 ns, which land at other
* phases of the register clock. The logic walks the code one step at a time.
vcode2 code2 0 pwl(0 0 4.000n 0 4.010n {vdd})
vcode1 code1 0 pwl(0 0 2.513n 0 2.523n {vdd} 5.513n {vdd} 5.523n 0 7.530n 0 7.540n {vdd} 8.070n
+ {vdd} 8.080n 0 8.610n 0 8.620n {vdd})
vcode0 code0 0 pwl(0 0 1.777n 0 1.787n {vdd} 3.277n {vdd} 3.287n 0 4.777n 0 4.787n {vdd} 6.277n
+ {vdd} 6.287n 0 7.000n 0 7.010n {vdd} 9.190n {vdd} 9.200n 0 9.860n 0 9.870n {vdd})
rcode2 code2 launch2 1k
rcode1 code1 launch1 1k
rcode0 code0 launch0 1k

* ----------------------------------------------------------------------------
* Block and loads
* ----------------------------------------------------------------------------
* Loads stand for the serializer clock pins (1.1 fF on each tck phase and
* 1.0 fF on tck2 by its pin charge at tt) plus the 3 fF spine.
* Width trims at their reset codes, 16 on every field
xdut ck4_0 ck4_90 ck4_180 ck4_270 ck2 launch2 launch1 launch0
+ vdd vss vss vss vss vdd vss vss vss vss vdd vss vss vss vss vdd vss vss vss vss
+ vdd vss vss vss vss
+ tck_0 tck_90 tck_180 tck_270 tck2 vdd_block vss tx_clock_buffer
cl0   tck_0   vss 4.1f
cl90  tck_90  vss 4.1f
cl180 tck_180 vss 4.1f
cl270 tck_270 vss 4.1f
cl2   tck2    vss 4f

* The kit operating point fails at ff_cold, so the run starts from zero and
* the clocks set every node within the first nanosecond.
.options klu
.tran 1p 10.52n 1.02n uic

.control
run
let half = mean(v(vdd))/2
* delay per code, 0.45 ns into each code, from the ck4 edge to the tck edge
* that follows it by 30 ps or more
let delays = vector(8)
let delays2 = vector(8)
let k = 0
while k lt 8
  let start = 1n + k*0.75n + 0.45n
  meas tran tin when v(ck4_0)=$&half rise=1 td=$&start
  let after = tin + 30p
  meas tran tout when v(tck_0)=$&half rise=1 td=$&after
  meas tran tin2 when v(ck2)=$&half rise=1 td=$&start
  let after = tin2 + 30p
  meas tran tout2 when v(tck2)=$&half rise=1 td=$&after
  meas tran tin9 when v(ck4_90)=$&half rise=1 td=$&start
  let after = tin9 + 30p
  meas tran tout9 when v(tck_90)=$&half rise=1 td=$&after
  let d = (tout - tin)*1e12
  let d2 = (tout2 - tin2)*1e12
  let d90 = (tout9 - tin9)*1e12
  let delays[k] = d
  let delays2[k] = d2
  echo "delay_code$&k = $&d"
  echo "delay2_code$&k = $&d2"
  echo "delay90_code$&k = $&d90"
  let k = k + 1
end
let steps = delays[1,7] - delays[0,6]
let span = delays[7] - delays[0]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
echo "span_ps = $&span"
echo "step_min_ps = $&step_min"
echo "step_max_ps = $&step_max"

* edge counts at three levels, taken between the first and last fall below
* 10% so that the window ends never cut an edge; a runt shows up as a
* mismatch between levels, a missing or extra edge against the input
let n = length(time)
let stamp = time[1,n-1]
let rail = 0.1*mean(v(vdd))
* the run ends at code 5, so the span is first cleared of the delay change
let rate = 8
let moved = (delays[5] - delays[0])*1e-3
foreach sig tck_0 tck_90 tck_180 tck_270 tck2
  if $sig eq tck2
    let rate = 4
    let moved = (delays2[5] - delays2[0])*1e-3
  end
  meas tran begin when v($sig)=$&rail fall=1 from=1.05n
  meas tran end when v($sig)=$&rail fall=last
  let inside = (stamp gt begin)*(stamp lt end)
  let lo = v($sig) gt 0.2*vdd
  let mi = v($sig) gt 0.5*vdd
  let hi = v($sig) gt 0.8*vdd
  let clo = mean(inside*abs(lo[1,n-1] - lo[0,n-2]))*(n-1)
  let cmi = mean(inside*abs(mi[1,n-1] - mi[0,n-2]))*(n-1)
  let chi = mean(inside*abs(hi[1,n-1] - hi[0,n-2]))*(n-1)
  let runt = abs(clo - cmi) + abs(chi - cmi)
  let span = (end - begin)*1e9
  echo "edges_$sig = $&cmi"
  let extra = cmi - rate*(span - moved)
  echo "extra_edges_$sig = $&extra"
  echo "runts_$sig = $&runt"
end
let mi = v(ck4_0) gt 0.5*vdd
let cin = mean(abs(mi[1,n-1] - mi[0,n-2]))*(n-1)
echo "edges_ck4_0 = $&cin"
let mi = v(ck2) gt 0.5*vdd
let cin = mean(abs(mi[1,n-1] - mi[0,n-2]))*(n-1)
echo "edges_ck2 = $&cin"
meas tran iblock avg i(vblock) from=1.5n to=7n
let power_uw = -iblock*mean(v(vdd))*1e6
echo "power_uw = $&power_uw"
.endc
.end
