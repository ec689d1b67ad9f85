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
* PRBS7 from seed 0x3F (the all-ones sequence one bit earlier), bit 4n+i on
* q_i in 4 GHz cycle n. Each q_i changes 45 ps after its own sampling edge,
* driven by a kit inverter as strong as the comparator's SR latch, so the
* sources carry the complement.
*@nrz vq0 qsrc0 vss high=0 low={vdd} edge=15p
*@bits bits=prbs7 seed=0x3f skip=0 stride=4 count=24 at=150p ui=250p edges=every
*@nrz vq1 qsrc1 vss high=0 low={vdd} edge=15p
*@bits bits=prbs7 seed=0x3f skip=1 stride=4 count=24 at=212.5p ui=250p edges=every
*@nrz vq2 qsrc2 vss high=0 low={vdd} edge=15p
*@bits bits=prbs7 seed=0x3f skip=2 stride=4 count=24 at=275p ui=250p edges=every
*@nrz vq3 qsrc3 vss high=0 low={vdd} edge=15p
*@bits bits=prbs7 seed=0x3f skip=3 stride=4 count=24 at=337.5p ui=250p edges=every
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
