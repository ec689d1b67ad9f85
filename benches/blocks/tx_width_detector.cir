* tx_width_detector: threshold ladder, comparator offset and ripple
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* tx_width_detector.cir : threshold ladder, offset and ripple testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, word clock and enable
* ----------------------------------------------------------------------------
vblock  vdd_block 0 {vdd}
vdrive  vdd       0 {vdd}
vground vss       0 0
vtck2   tck2      0 pulse(0 {vdd} 250p 15p 15p 235p 500p)
ven     txwen     0 {vdd}

* ----------------------------------------------------------------------------
* Pad: a slow ramp through vdd/2, then 1100 and 0011 at 4 GHz, 0.25 to 0.75 vdd
* ----------------------------------------------------------------------------
*@nrz vpad padsrc shift high={0.75*vdd} low={0.25*vdd} edge=15p decimals=1 ui=62.5p idle=low stop=385n lead='0 {0.5*vdd-0.02} 80n {0.5*vdd+0.02} 80.5n {0.5*vdd}'
*@bits bits=1100*80 at=81n
*@bits bits=0011*79,0 at=101n
*@bits bits=1010*352 at=121n
*@bits bits=1100*352 at=209n
*@bits bits=1100*352 at=297n fall_delay=4p
voff    shift  0   0
rpad    padsrc pad 25
cpad    pad    0   150f

* ----------------------------------------------------------------------------
* Threshold code, 256 unless the sweep below sets it
* ----------------------------------------------------------------------------
vr8 txref8 0 {vdd}
vr7 txref7 0 0
vr6 txref6 0 0
vr5 txref5 0 0
vr4 txref4 0 0
vr3 txref3 0 0
vr2 txref2 0 0
vr1 txref1 0 0
vr0 txref0 0 0

xdut pad tck2 txwen txref8 txref7 txref6 txref5 txref4 txref3 txref2 txref1 txref0 txwdet vdd_block vss
+ tx_width_detector
cout txwdet 0 1f

.options klu rshunt=1e9
.tran 1p 386n

.control
* ---------------------------------------------------------------------------
* Threshold against code, operating points with the pad at vdd/2
* ---------------------------------------------------------------------------
setplot const
let sense = vector(512)
let gains = vector(2)
let j = 0
while j lt 2
  let padlevel = 0.02 + 0.05*j
  alter voff dc = $&padlevel
  op
  let tmp = v(xdut.sense)
  let supply = v(vdd)
  let level = v(xdut.halfway)
  set opname = $curplot
  setplot const
  let gains[j] = {$opname}.tmp
  let vdd = {$opname}.supply
  let compare = {$opname}.level
  let j = j + 1
end
let half = vdd/2
let gain = (gains[1] - gains[0])/0.05
alter voff dc = 0.02
let code = 0
while code lt 512
  let rest = code
  let bit = 8
  while bit ge 0
    let weight = 2^bit
    let on = floor(rest/weight)
    let rest = rest - on*weight
    let level = on*vdd
    alter vr$&bit dc = $&level
    let bit = bit - 1
  end
  op
  let tmp = v(xdut.sense)
  set opname = $curplot
  setplot const
  let sense[code] = {$opname}.tmp
  let code = code + 1
end
* the pad mean that puts sense on the comparison level
let threshold = half + (compare - sense)/gain
let steps = (threshold[1,511] - threshold[0,510])*1e3
let lsb = (threshold[511] - threshold[0])/511*1e3
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let mid = (threshold[256] - half)*1e3
let low = (threshold[0] - half)*1e3
let high = (threshold[511] - half)*1e3
echo "pad_gain = $&gain"
echo "lsb_mv = $&lsb"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "threshold256_mv = $&mid"
echo "threshold0_mv = $&low"
echo "threshold511_mv = $&high"

* ---------------------------------------------------------------------------
* Comparator offset on the ramp, ripple at the sample instants
* ---------------------------------------------------------------------------
alter vr8 dc = $&vdd
let bit = 7
while bit ge 0
  alter vr$&bit dc = 0
  let bit = bit - 1
end
alter voff dc = 0
stop when time > 121n
run
let tripv = half
set opname = $curplot
meas tran flip when v(txwdet)=$&tripv rise=1 from=5n to=80n
let decided = floor((flip - 250p)/500p)*500p + 250p
meas tran sense_at find v(xdut.sense) at=$&decided
meas tran half_at find v(xdut.halfway) at=$&decided
let offset = (sense_at - half_at)*1e3
echo "comparator_offset_mv = $&offset"
let flips = 0
meas tran lastflip when v(txwdet)=$&tripv cross=last from=5n to=80n
let backs = lastflip - flip
echo "flip_back_ns = $&backs"
* sense against the comparison level at the tck2 rises, less its mean
let late = (flip - decided)*1e12
echo "decision_ps = $&late"
let gap = v(xdut.sense) - v(xdut.halfway)
meas tran mean1100 avg gap from=95n to=100n
meas tran mean0011 avg gap from=115n to=120n
meas tran at1100 find gap at=99.75n
meas tran at0011 find gap at=119.75n
let ripple1100 = (at1100 - mean1100)*1e3
let ripple0011 = (at0011 - mean0011)*1e3
let ripple = (ripple1100 - ripple0011)/2
echo "ripple_1100_mv = $&ripple1100"
echo "ripple_0011_mv = $&ripple0011"
echo "ripple_mv = $&ripple"

* ---------------------------------------------------------------------------
* Closed-loop searches: 1010, 1100, and 1100 with 4 ps more high time
* ---------------------------------------------------------------------------
* Successive approximation from the top bit, one bit every 16 tck2 periods
* after 32 periods of settling on each pattern; the flip code is the lowest
* code that reads 0.
let flips = vector(3)
let pattern = 0
while pattern lt 3
  let code = 0
  let bit = 9
  while bit ge 0
    if bit lt 9
      let code = code + 2^bit
      let rest = code
      let b = 8
      while b ge 0
        let weight = 2^b
        let on = floor(rest/weight)
        let rest = rest - on*weight
        let level = on*vdd
        alter vr$&b dc = $&level
        let b = b - 1
      end
      let until = (121000 + pattern*88000 + 16000 + (9 - bit)*8000)*1e-12
    else
      let until = (121000 + pattern*88000 + 16000)*1e-12
    end
    delete all
    stop when time > $&until
    resume
    if bit lt 9
      let n = length(v(txwdet))
      let reading = v(txwdet)[n-1]
      if reading lt half
        let code = code - 2^bit
      end
    end
    let bit = bit - 1
  end
  let flips[pattern] = code + 1
  let pattern = pattern + 1
end
let found1010 = flips[0]
let found1100 = flips[1]
let found1100long = flips[2]
let moved = flips[2] - flips[1]
let expected = 4e-12*vdd/2/250e-12/(lsb*1e-3)
let same = flips[0] - flips[1]
echo "flip_1010 = $&found1010"
echo "flip_1100 = $&found1100"
echo "flip_1100_long = $&found1100long"
echo "flip_change_4ps = $&moved"
echo "flip_change_4ps_expected = $&expected"
echo "flip_1010_minus_1100 = $&same"
meas tran iblock avg i(vblock) from=90n to=100n
let power_uw = -iblock*vdd*1e6
echo "power_uw = $&power_uw"
.endc
.end
