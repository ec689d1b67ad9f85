* tx_serializer: PRBS7 words at the latest tt launch code (lag 182 ps)
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* tx_serializer_late.cir : serializer testbench at the longest tt lag
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vserial vdd_serial 0 {vdd}
vdrive  vdd        0 {vdd}
vground vss        0 0

* ----------------------------------------------------------------------------
* Clocks through kit inverters, 15 ps edges
* ----------------------------------------------------------------------------
* ck2 launches the words at the divider. The tck phases stand for the clock
* buffer outputs and lag ck2 by lag, its insertion delay plus launch trim
* (85 to 182 ps at tt, 59 to 276 ps over corners). Each source is the
* complement of its clock, because the kit inverter flips it.
.param lag=182p
vsrc2   src2   0 pulse({vdd} 0 100p            15p 15p 235p 500p)
vsrct2  srct2  0 pulse({vdd} 0 {100p+lag}      15p 15p 235p 500p)
vsrc0   src0   0 pulse({vdd} 0 {100p+lag}      15p 15p 110p 250p)
vsrc90  src90  0 pulse({vdd} 0 {162.5p+lag}    15p 15p 110p 250p)
vsrc180 src180 0 pulse({vdd} 0 {225p+lag}      15p 15p 110p 250p)
vsrc270 src270 0 pulse({vdd} 0 {287.5p+lag}    15p 15p 110p 250p)
xin2    vss vdd src2    ck2     INVx2_ASAP7_75t_L
xint2   vss vdd srct2   tck2    INVx3_ASAP7_75t_L
xin0    vss vdd src0    tck_0    INVx3_ASAP7_75t_L
xin90   vss vdd src90   tck_90   INVx3_ASAP7_75t_L
xin180  vss vdd src180  tck_180  INVx3_ASAP7_75t_L
xin270  vss vdd src270  tck_270  INVx3_ASAP7_75t_L
cspine0   tck_0   vss {3f*cap_scale}
cspine90  tck_90  vss {3f*cap_scale}
cspine180 tck_180 vss {3f*cap_scale}
cspine270 tck_270 vss {3f*cap_scale}
cspine2   tck2    vss {3f*cap_scale}

* ----------------------------------------------------------------------------
* Word source
* ----------------------------------------------------------------------------
* PRBS7 from an all-ones seed, cut into words with bit 0 sent first. The
* kit flops launch on the rising edge of ck2 and their QN output inverts, so
* the sources carry the complement.
*@nrz vword0 word0 0 high=0 low={vdd} edge=10p
*@bits bits=prbs7 skip=0 stride=8 count=14 at=-150p ui=500p edges=every
xlaunch0 vss vdd ck2 word0 d0 DFFHQNx1_ASAP7_75t_L
*@nrz vword1 word1 0 high=0 low={vdd} edge=10p
*@bits bits=prbs7 skip=1 stride=8 count=14 at=-150p ui=500p edges=every
xlaunch1 vss vdd ck2 word1 d1 DFFHQNx1_ASAP7_75t_L
*@nrz vword2 word2 0 high=0 low={vdd} edge=10p
*@bits bits=prbs7 skip=2 stride=8 count=14 at=-150p ui=500p edges=every
xlaunch2 vss vdd ck2 word2 d2 DFFHQNx1_ASAP7_75t_L
*@nrz vword3 word3 0 high=0 low={vdd} edge=10p
*@bits bits=prbs7 skip=3 stride=8 count=14 at=-150p ui=500p edges=every
xlaunch3 vss vdd ck2 word3 d3 DFFHQNx1_ASAP7_75t_L
*@nrz vword4 word4 0 high=0 low={vdd} edge=10p
*@bits bits=prbs7 skip=4 stride=8 count=14 at=-150p ui=500p edges=every
xlaunch4 vss vdd ck2 word4 d4 DFFHQNx1_ASAP7_75t_L
*@nrz vword5 word5 0 high=0 low={vdd} edge=10p
*@bits bits=prbs7 skip=5 stride=8 count=14 at=-150p ui=500p edges=every
xlaunch5 vss vdd ck2 word5 d5 DFFHQNx1_ASAP7_75t_L
*@nrz vword6 word6 0 high=0 low={vdd} edge=10p
*@bits bits=prbs7 skip=6 stride=8 count=14 at=-150p ui=500p edges=every
xlaunch6 vss vdd ck2 word6 d6 DFFHQNx1_ASAP7_75t_L
*@nrz vword7 word7 0 high=0 low={vdd} edge=10p
*@bits bits=prbs7 skip=7 stride=8 count=14 at=-150p ui=500p edges=every
xlaunch7 vss vdd ck2 word7 d7 DFFHQNx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Serializer and loads
* ----------------------------------------------------------------------------
* txd and txdb carry 10 fF each, the driver, replica, CTLE input and wire.
xserial d7 d6 d5 d4 d3 d2 d1 d0 tck2 tck_0 tck_90 tck_180 tck_270 txd txdb
+ txlate5 txlate6 vdd_serial vss tx_serializer
cload  txd  vss 10f
cloadb txdb vss 10f
cload5 txlate5 vss 2f
cload6 txlate6 vss 2f

* The kit operating point fails at ff_cold, so the run starts from zero.
.options klu
.tran 1p 7.6n 1n uic

.control
run
let supply = mean(v(vdd))
let half = supply/2
let ui = 62.5p
let n = length(time)
let stamp = time[1,n-1]

* txd crossing times, zero where there is none
let level = v(txd) gt half
let flips = abs(level[1,n-1] - level[0,n-2])
let inside = flips*(stamp gt 3n)*(stamp lt 7.5n)
let reference = vecmin(inside*stamp + (1 - inside))
let offset = (stamp - reference)/ui + 0.5
let offset = offset - floor(offset)
let crossings = mean(inside)*(n-1)
let phase = mean(inside*offset)/mean(inside)
let early = vecmin(inside*offset + (1 - inside)*9)
let late = vecmax(inside*offset - (1 - inside)*9)
let jitter_pp_ps = (late - early)*62.5
echo "txd_crossings = $&crossings"
echo "txd_jitter_pp_ps = $&jitter_pp_ps"

* sample at the UI centres and compare with the pattern at every shift
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1
let first = reference/ui + phase
let count = 64
let sampled = vector(count)
let i = 0
while i lt count
  let at = (first + i)*ui
  meas tran sample find v(txd) at=$&at
  let sampled[i] = sample gt half
  let i = i + 1
end
let best = count
let best_shift = -1
let shift = 0
while shift lt 48
  let errors = 0
  let i = 0
  while i lt count
    let errors = errors + abs(sampled[i] - pattern[shift + i])
    let i = i + 1
  end
  if errors lt best
    let best = errors
    let best_shift = shift
  end
  let shift = shift + 1
end
echo "bit_errors = $&best"
echo "bits_checked = $&count"
echo "pattern_shift = $&best_shift"

* txlate5 and txlate6 against the same pattern 5 and 6 bits back, sampled
* at the txd instants
foreach late 5 6
  let errors = 0
  let checked = 0
  let i = 0
  while i lt count
    let index = best_shift + i - $late
    if index ge 0
      let at = (first + i)*ui
      meas tran sample find v(txlate$late) at=$&at
      let errors = errors + abs((sample gt half) - pattern[index])
      let checked = checked + 1
    end
    let i = i + 1
  end
  echo "late{$late}_errors = $&errors"
  echo "late{$late}_checked = $&checked"
end

* lag of each late output behind the txd edge 5 or 6 UI before it, mean
* over four rising and four falling edges
foreach late 5 6
  let total = 0
  foreach way rise fall
    foreach k 1 2 3 4
      meas tran edge when v(txd)=$&half $way=$k from=3n
      let from = edge + ($late - 0.5)*ui
      meas tran moved when v(txlate$late)=$&half $way=1 from=$&from
      let total = total + moved - edge - $late*ui
    end
  end
  let lag_ps = total/8*1e12
  echo "late{$late}_lag_ps = $&lag_ps"
end

* margin of each retimed stream at its mux window, worst over 13 windows
* tag 0 is the txd path, 5 and 6 the txlate paths
foreach tag 0 5 6
foreach stream 0 1 2 3
  if $tag eq 0
    set node = retimed$stream
    set label = $stream
  end
  if $tag eq 5
    set node = retimedfive$stream
    set label = late5_$stream
  end
  if $tag eq 6
    set node = retimedsix$stream
    set label = late6_$stream
  end
  if $stream eq 0
    set open = tck_0
    set shut = tck_270
  end
  if $stream eq 1
    set open = tck_90
    set shut = tck_0
  end
  if $stream eq 2
    set open = tck_180
    set shut = tck_90
  end
  if $stream eq 3
    set open = tck_270
    set shut = tck_180
  end
  let level = v(xserial.$node) gt half
  let moves = stamp*abs(level[1,n-1] - level[0,n-2])
  let setup = 1
  let hold = 1
  let k = 1
  while k le 13
    meas tran opens when v($open)=$&half rise=$&k from=2.6n
    meas tran shuts when v($shut)=$&half fall=1 from=$&opens
    let window = (moves gt opens - 250p)*(moves lt opens)
    let last = vecmax(moves*window)
    if last gt 0
      if opens - last lt setup
        let setup = opens - last
      end
    end
    let window = (moves gt shuts)*(moves lt shuts + 250p)
    let next = vecmin(moves*window + (1 - window))
    if next lt 1
      if next - shuts lt hold
        let hold = next - shuts
      end
    end
    let k = k + 1
  end
  let setup_ps = setup*1e12
  let hold_ps = hold*1e12
  echo "setup_stream$label = $&setup_ps"
  echo "hold_stream$label = $&hold_ps"
end
end

* output edges and supply
let low = 0.2*supply
let high = 0.8*supply
meas tran rise20 when v(txd)=$&low rise=3 from=3n
meas tran rise80 when v(txd)=$&high rise=1 from=$&rise20
meas tran fall80 when v(txd)=$&high fall=3 from=3n
meas tran fall20 when v(txd)=$&low fall=1 from=$&fall80
let txd_rise_ps = (rise80 - rise20)*1e12
let txd_fall_ps = (fall20 - fall80)*1e12
echo "txd_rise_ps = $&txd_rise_ps"
echo "txd_fall_ps = $&txd_fall_ps"
meas tran iserial avg i(vserial) from=3n to=7n
let serializer_uw = -iserial*supply*1e6
echo "serializer_uw = $&serializer_uw"
.endc
.end
