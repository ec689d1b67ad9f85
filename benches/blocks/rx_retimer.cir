rx_retimer : bit order and output timing of the 4:8 retimer
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vss    vss    0 0
vddret vddret 0 {vdd}

* rck stand-ins: pulse sources through two kit inverters onto 3 fF spines
vck0   ckraw0   vss pulse(0 {vdd} 100p   15p 15p 110p 250p)
vck90  ckraw90  vss pulse(0 {vdd} 162.5p 15p 15p 110p 250p)
vck180 ckraw180 vss pulse(0 {vdd} 225p   15p 15p 110p 250p)
vck270 ckraw270 vss pulse(0 {vdd} 287.5p 15p 15p 110p 250p)
xa0    vss vdd ckraw0   ckb0   INVx1_ASAP7_75t_L
xb0    vss vdd ckb0     rck_0   INVx2_ASAP7_75t_L
xa90   vss vdd ckraw90  ckb90  INVx1_ASAP7_75t_L
xb90   vss vdd ckb90    rck_90  INVx2_ASAP7_75t_L
xa180  vss vdd ckraw180 ckb180 INVx1_ASAP7_75t_L
xb180  vss vdd ckb180   rck_180 INVx2_ASAP7_75t_L
xa270  vss vdd ckraw270 ckb270 INVx1_ASAP7_75t_L
xb270  vss vdd ckb270   rck_270 INVx2_ASAP7_75t_L
c0     rck_0   vss 3f
c90    rck_90  vss 3f
c180   rck_180 vss 3f
c270   rck_270 vss 3f

* ----------------------------------------------------------------------------
* Comparator outputs
* ----------------------------------------------------------------------------
* PRBS7 from the all-ones seed, bit 4n+i on q_i in 4 GHz cycle n. Each q_i
* changes 45 ps after its own sampling edge, driven by a kit inverter as
* strong as the comparator's SR latch.
vq0   qsrc0 vss pwl(
+ 0 0  150p 0  165p 0  400p 0  415p {vdd}  650p {vdd}
+ 665p {vdd}  900p {vdd}  915p {vdd}  1150p {vdd}  1165p {vdd}  1400p {vdd}
+ 1415p {vdd}  1650p {vdd}  1665p {vdd}  1900p {vdd}  1915p 0  2150p 0
+ 2165p {vdd}  2400p {vdd}  2415p {vdd}  2650p {vdd}  2665p {vdd}  2900p {vdd}
+ 2915p {vdd}  3150p {vdd}  3165p {vdd}  3400p {vdd}  3415p 0  3650p 0
+ 3665p 0  3900p 0  3915p {vdd}  4150p {vdd}  4165p {vdd}  4400p {vdd}
+ 4415p {vdd}  4650p {vdd}  4665p {vdd}  4900p {vdd}  4915p 0  5150p 0
+ 5165p {vdd}  5400p {vdd}  5415p 0  5650p 0  5665p {vdd}  5900p {vdd}
+ 5915p {vdd})
vq1   qsrc1 vss pwl(
+ 0 {vdd}  212.5p {vdd}  227.5p {vdd}  462.5p {vdd}  477.5p {vdd}  712.5p {vdd}
+ 727.5p {vdd}  962.5p {vdd}  977.5p 0  1212.5p 0  1227.5p {vdd}  1462.5p {vdd}
+ 1477.5p 0  1712.5p 0  1727.5p 0  1962.5p 0  1977.5p {vdd}  2212.5p {vdd}
+ 2227.5p {vdd}  2462.5p {vdd}  2477.5p 0  2712.5p 0  2727.5p 0  2962.5p 0
+ 2977.5p 0  3212.5p 0  3227.5p {vdd}  3462.5p {vdd}  3477.5p 0  3712.5p 0
+ 3727.5p {vdd}  3962.5p {vdd}  3977.5p 0  4212.5p 0  4227.5p {vdd}  4462.5p {vdd}
+ 4477.5p {vdd}  4712.5p {vdd}  4727.5p 0  4962.5p 0  4977.5p 0  5212.5p 0
+ 5227.5p 0  5462.5p 0  5477.5p 0  5712.5p 0  5727.5p 0  5962.5p 0
+ 5977.5p {vdd})
vq2   qsrc2 vss pwl(
+ 0 {vdd}  275p {vdd}  290p {vdd}  525p {vdd}  540p {vdd}  775p {vdd}
+ 790p {vdd}  1025p {vdd}  1040p 0  1275p 0  1290p {vdd}  1525p {vdd}
+ 1540p {vdd}  1775p {vdd}  1790p 0  2025p 0  2040p {vdd}  2275p {vdd}
+ 2290p {vdd}  2525p {vdd}  2540p 0  2775p 0  2790p 0  3025p 0
+ 3040p {vdd}  3275p {vdd}  3290p 0  3525p 0  3540p 0  3775p 0
+ 3790p {vdd}  4025p {vdd}  4040p 0  4275p 0  4290p {vdd}  4525p {vdd}
+ 4540p 0  4775p 0  4790p 0  5025p 0  5040p {vdd}  5275p {vdd}
+ 5290p 0  5525p 0  5540p 0  5775p 0  5790p 0  6025p 0
+ 6040p 0)
vq3   qsrc3 vss pwl(
+ 0 {vdd}  337.5p {vdd}  352.5p {vdd}  587.5p {vdd}  602.5p 0  837.5p 0
+ 852.5p {vdd}  1087.5p {vdd}  1102.5p {vdd}  1337.5p {vdd}  1352.5p 0  1587.5p 0
+ 1602.5p {vdd}  1837.5p {vdd}  1852.5p 0  2087.5p 0  2102.5p 0  2337.5p 0
+ 2352.5p 0  2587.5p 0  2602.5p {vdd}  2837.5p {vdd}  2852.5p 0  3087.5p 0
+ 3102.5p 0  3337.5p 0  3352.5p 0  3587.5p 0  3602.5p {vdd}  3837.5p {vdd}
+ 3852.5p {vdd}  4087.5p {vdd}  4102.5p 0  4337.5p 0  4352.5p 0  4587.5p 0
+ 4602.5p {vdd}  4837.5p {vdd}  4852.5p {vdd}  5087.5p {vdd}  5102.5p 0  5337.5p 0
+ 5352.5p {vdd}  5587.5p {vdd}  5602.5p 0  5837.5p 0  5852.5p {vdd}  6087.5p {vdd}
+ 6102.5p 0)
xq0    vss vdd qsrc0 q0 INVx1_ASAP7_75t_L
xq1    vss vdd qsrc1 q1 INVx1_ASAP7_75t_L
xq2    vss vdd qsrc2 q2 INVx1_ASAP7_75t_L
xq3    vss vdd qsrc3 q3 INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Retimer and its loads
* ----------------------------------------------------------------------------
xdut   q0 q1 q2 q3 rck_0 rck_90 rck_180 rck_270
+      rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rck2 vddret vss rx_retimer

* Next stage as equal capacitances, because kit flip-flops cost about 4 CPU
* seconds per ns each: a DFFLQNx1 D pin is 0.51 fF and its CLK pin 1.18 fF
* (AC at 1 GHz, tt). rck2 carries eight CLK pins and its 3 fF spine.
crck2  rck2 vss 12.5f
cn0    rxd0 vss 0.51f
cn1    rxd1 vss 0.51f
cn2    rxd2 vss 0.51f
cn3    rxd3 vss 0.51f
cn4    rxd4 vss 0.51f
cn5    rxd5 vss 0.51f
cn6    rxd6 vss 0.51f
cn7    rxd7 vss 0.51f

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
* The word seen at each falling edge of rck2 is compared with the pattern at
* every bit offset. The divider's start state and the pipeline set the offset,
* which must be a multiple of 4 so that rxd0 comes from comparator 0.
* Comparisons use gt, lt and ne because ngspice reads > and < in a let line
* as a redirection and never finds != true.
* The run starts from zero with uic, because the operating point of the kit
* stimulus inverters does not converge at ff_cold. The flops power up in
* whatever state they reach, like the divider.
.control
tran 1p 6150p uic
let half = 0.5 * v(vdd)[0]
compose pattern values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1

* sample every word
let words = 10
let received = vector(80)
let rise = vector(11)
let k = 0
while k lt words
  let edge = k + 1
  meas tran tfall when v(rck2)=$&half fall=$&edge
  meas tran trise when v(rck2)=$&half rise=$&edge
  let rise[k] = trise
  let j = 0
  foreach bit rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7
    meas tran level find v($bit) at=$&tfall
    let received[8*k+j] = level gt half
    let j = j + 1
  end
  let k = k + 1
end
let edge = words + 1
meas tran trise when v(rck2)=$&half rise=$&edge
let rise[words] = trise

* best offset, skipping the first three words while the pipeline fills
let first = 3
let best_errors = 1000
let best_offset = -1
let offset = 0
while offset lt 16
  let errors = 0
  let k = first
  while k lt words
    let j = 0
    while j lt 8
      let expected = pattern[offset + 8*(k-first) + j]
      if received[8*k+j] ne expected
        let errors = errors + 1
      end
      let j = j + 1
    end
    let k = k + 1
  end
  if errors lt best_errors
    let best_errors = errors
    let best_offset = offset
  end
  let offset = offset + 1
end
let words_checked = words - first
let bits_checked = 8 * words_checked
let bit_errors = best_errors
let alignment_bits = best_offset
print words_checked bits_checked bit_errors alignment_bits

* rxd timing against the rising edge of rck2
* A bit is timed only where it changes, because ngspice ends the run on a
* search that finds no edge.
let latest = 0
let earliest = 1
let late_changes = 0
let k = first
while k lt words
  let start = rise[k]
  let quiet = start + 150e-12
  let next = rise[k+1]
  foreach bit rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7
    meas tran level_before find v($bit) at=$&start
    meas tran level_after find v($bit) at=$&quiet
    if (level_before gt half) ne (level_after gt half)
      meas tran tchange when v($bit)=$&half cross=1 td=$&start
      let delay = tchange - start
      if delay gt latest
        let latest = delay
      end
      if delay lt earliest
        let earliest = delay
      end
    end
    meas tran level_max max v($bit) from=$&quiet to=$&next
    meas tran level_min min v($bit) from=$&quiet to=$&next
    if (level_max gt half) and (level_min lt half)
      let late_changes = late_changes + 1
    end
  end
  let k = k + 1
end
let rxd_delay_max_ps = latest * 1e12
let rxd_delay_min_ps = earliest * 1e12
print rxd_delay_max_ps rxd_delay_min_ps late_changes

* rck2 edges into the 12.5 fF load
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
let before = rise[4] - 150e-12
meas tran tsource when v(rck_0)=$&half rise=1 td=$&before
let rck0_to_rck2_ps = (rise[4] - tsource) * 1e12
let rck2_period_ps = (rise[5] - rise[4]) * 1e12
let mark = rise[4]
meas tran tlow when v(rck2)=$&half fall=1 td=$&mark
let rck2_duty = (tlow - rise[4]) / (rise[5] - rise[4])
meas tran rck2_slew trig v(rck2) val=$&low rise=5 targ v(rck2) val=$&high rise=5
let rck2_slew_ps = rck2_slew * 1e12
print rck0_to_rck2_ps rck2_period_ps rck2_duty rck2_slew_ps

meas tran iret avg i(vddret) from=1n to=6100p
let current_ua = -iret * 1e6
let power_uw = current_ua * v(vdd)[0]
print current_ua power_uw
rusage time
.endc
.end
