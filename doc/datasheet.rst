==========================
Gemtwin lane datasheet
==========================

1. Description
==============

Gemtwin is one end of a simultaneous-bidirectional die-to-die lane. The pad
carries this end's 16 Gb/s NRZ data and the far end's at once, at
(V_local + V_far)/2. A 1/8-scale replica of the SST driver, switched by the
same bit, drives a 400 ohm ladder to VDD/2, so its output ``ref`` follows the
local half of the pad. The CTLE amplifies pad minus ref, which leaves the far
bit. The far end's 8 GHz clock arrives on a matched pair; it is squared up,
duty trimmed and divided to 4 GHz quadrature, whose unrotated phases clock the
serializer through a launch trim. A phase rotator interpolates four 8 GHz
phases into a rotated pair, and a second divider turns that pair into the four
sampling clocks of the quarter-rate comparators. The logic trains every code
on the model before the lane carries data (section 6).

The figures in this datasheet come from transistor-level ngspice runs of the
schematic (no layout exists) with estimated wire loads, unless a row says it
comes from the channel model. Each figure names the run that made it.

2. Pins of the lane
===================

The lane is ``gemtwin_lane`` in ``spice/lane.sp``. Its pins are listed in the
table below, in order.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - pad
     - inout
     - data pad, 150 fF of pad and ESD capacitance inside the lane
   * - ckp, ckn
     - in
     - forwarded 8 GHz clock pair, 100 ohm differential termination
   * - d7 .. d0
     - in
     - word to send, launched on the rising edge of ck2; d0 is sent first
   * - ck2
     - out
     - 2 GHz TX word clock, divided from the forwarded clock
   * - rxd7 .. rxd0
     - out
     - received word; changes within 150 ps after a rising edge of rck2,
       captured on its falling edge; rxd0 is the earliest bit
   * - rck2
     - out
     - 2 GHz RX word clock, divided from rck_0
   * - duty
     - out
     - 1 when the 8 GHz clock's high time exceeds half a period
   * - mid
     - in
     - 1 idles the driver and replica at mid level (four slices up, four down)
       and holds the CTLE's local branch at its mission mean
   * - cal
     - in
     - 1 shorts the CTLE gates
   * - load
     - in
     - 1 makes the rotator's code latches transparent
   * - sela, selb, therm15 .. therm0
     - in
     - rotator quadrant selects and interpolator thermometer, decoded by the
       logic from rot[6:0], 1.95 ps a step
   * - launch2 .. launch0
     - in
     - TX launch delay code, as its Gray code so that a one-code step moves
       one pin
   * - dcc3 .. dcc0
     - in
     - duty trim, offset binary, 8 is no trim
   * - step4 .. step0, tail3 .. tail0
     - in
     - replica step trim (16 nominal) and RC tail (8 is no tail)
   * - peak1, peak0
     - in
     - CTLE peaking, 2 nominal
   * - dacsign, dacfull0 .. 15, dacpart0 .. 15, daclsb0 .. 6
     - in
     - margin DAC steering, decoded by the logic from the two's-complement
       dac[7:0], 0 in mission mode
   * - trima5 .. trimd0
     - in
     - offset trims of the four comparators, 32 is no trim
   * - vdd, vss
     - supply
     - 0.7 V nominal

3. Blocks
=========

Every block is one hand-written subcircuit in ``spice/``. The rotator, DAC,
serializer, replica and TX clock buffer netlists are regular arrays written by
the generators in ``tools/``, whose files say so. The table gives each
block's transistor count in the shipped netlist and, where a run on the
shipped netlist measured it, its power at tt.

.. list-table::
   :header-rows: 1
   :widths: 18 42 14 14 12

   * - Block
     - Circuit
     - Transistors
     - Power at tt
     - Testbench
   * - clk_receiver
     - 100 ohm termination, 25 fF coupling, two resistive-feedback inverter
       stages a side
     - 20
     - 0.12 mW
     - ``make clock``
   * - clk_dcc
     - 16-leg strength trim of the 8 GHz drivers, StrongARM duty detector
       with a 128-fin input pair, clocked from d8n
     - 91
     - 0.13 mW
     - ``make clock``
   * - clk_divider
     - master-slave divide-by-2 for 4 GHz I/Q, second divider for ck2
     - 90
     - not measured
     - ``make clock``, ``make divider``
   * - clk_rotator
     - filtered taps on the 8 GHz pair, two-stage RC polyphase, restoring
       buffers, quadrant muxes into RC ramps, two graded 16-slice
       interpolators, 18 code latches
     - 450
     - 1.36 mW
     - ``make rotator``, ``make quadrature``
   * - clk_divider (RX copy)
     - the same divider on the rotated pair, making rck_0 to rck_270
     - 90
     - 0.06 mW
     - ``make rotator``
   * - tx_clock_buffer
     - interpolation of the divider's 4 GHz quadrature, one RC ramp and an
       eight-slice mixer a phase, Gray-code register on tck2, tck2
       resampled from ck2, per-boundary delay trims and a distortion trim
     - 530
     - not measured
     - ``make txclock``
   * - tx_serializer
     - 8:4 capture on a resampled tck2, per-stream retiming latches, 4:1
       mux, two predriver chains, late streams txlate5 and txlate6 for the
       replica's tap
     - 628
     - not measured
     - ``make serializer``
   * - tx_driver
     - 8 SST slices of 275 ohm with series devices, mid-level gating
     - 58
     - not measured
     - ``make driver``
   * - tx_replica
     - main replica, 5-bit step, fast and slow terms, far-pad tap, rise and
       fall skew trims (section 5.1)
     - 258
     - not measured
     - ``make replica``
   * - tx_width_detector
     - three-pole filter of the pad, R-2R threshold ladder on a 9-bit code,
       StrongARM comparison on tck2, set-reset latch
     - 47
     - not measured
     - ``benches/blocks/tx_width_detector.cir``
   * - rx_ctle
     - compensated three-branch input divider with local common-mode
       cancellation held at its mean while mid is asserted, NMOS pair with RC
       degeneration, 540 ohm loads
     - 31
     - not measured
     - ``make ctle``, ``make ctle-cases``
   * - rx_margin_dac
     - 16 eight-unit NMOS sink segments, the next one split eight ways,
       a mirrored PMOS source, sign steering, no decoder, reference
       resistor held at 0.6 of the supply by an amplifier
     - 385
     - not measured
     - ``make dac``
   * - rx_comparator
     - StrongARM with varactor offset trim, NAND SR latch
     - 65
     - 0.02 mW each
     - ``make comparator``
   * - rx_retimer
     - 25 own master-slave flip-flops, divide-by-2 for rck2
     - 424
     - not measured
     - ``make retimer``

The receiver, duty trim, rotator and RX divider figures come from the
``quadrature`` bench at tt in the whole CI run of 56395be (schematic, one
supply source a block, eight rotator codes). The comparator's comes from its
block testbench (``make comparator``, schematic, tt) of commit d65b4cc,
whose comparator netlist is the one shipped. No run on the shipped netlists
measured the other blocks' supply alone, so their power is not given. The
lane's whole power is in section 5.

4. Channel
==========

The channel is the project's own coupled RLGC model of a 25 mm organic-package
stripline (``gemtwin/channel.py``), written out as an ngspice ladder
(``spice/channel.sp``) whose pulse response is held against an FFT of the
model's S21 in ``tests/test_channel.py``. No compliance with a standard is
claimed. The values are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - length, Z0, er
     - 25 mm, 50 ohm, 3.5
   * - R_dc
     - 0.5 ohm/mm
   * - skin resistance at 8 GHz
     - 2.63 ohm/mm, causal (1 + j) sqrt(f) term
   * - tan delta
     - 0.02
   * - loss at 8 GHz between 50 ohm ports (model)
     - 7.0 dB
   * - near-end coupling to each neighbour (model)
     - 0.92% of the launched step
   * - far-end pad reflection at the near pad (model, ``make reflection``)
     - -9.5 mV, 344 ps after a 368 mV local edge

.. image:: channel_loss.png

5. Lane results
===============

The lane results come from the ``lane`` bench in the whole CI run of
56395be on a clean clone (``signoff sim signoff/gemtwin.toml lane --corner
C`` runs it alone), a transistor-level run of the whole lane through the
channel model with PRBS7 both ways at once on the schematic. After 2.25 ns
of settling and the 130 UI echo segment, counting covers 144 UI, 136 to
144 bits each way. Every code comes from the logic's training on the model
at that corner, with dac 0 and peak 2. The table lists the figures by
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors received
     - Errors sent
     - Power
     - Energy
     - Eye, transistors / model
     - Model error
     - Phase error
   * - tt
     - 0 of 136
     - 0 of 144
     - 5.43 mW
     - 0.170 pJ/bit
     - 165.8 / 160.0 mV
     - 3.5%
     - 0.10 ps
   * - ss_hot
     - 0 of 136
     - 0 of 136
     - 4.47 mW
     - 0.140 pJ/bit
     - 176.5 / 178.5 mV
     - 1.2%
     - 0.25 ps
   * - ss_cold
     - 0 of 136
     - 0 of 144
     - 4.15 mW
     - 0.130 pJ/bit
     - 191.1 / 190.3 mV
     - 0.4%
     - 0.34 ps
   * - ff_cold
     - 0 of 136
     - 0 of 136
     - 7.19 mW
     - 0.225 pJ/bit
     - 153.2 / 150.6 mV
     - 1.7%
     - 0.24 ps

The power is the lane's supply over the counting window, and the energy that
power over 32 Gb/s. The model error is the eye height at the comparator
inputs from the transistor run's own samples at its own sampling instants,
against the bit-by-bit model on the same bits with noise off. The phase
error is the worst distance between a comparator's sampling instant in the
lane and in the model. Every deck ran at a 2 ps maximum step on its first
attempt.

The echo row is read in the lane deck itself. After settling, the far end
idles at mid for 130 local bits while this end sends PRBS7 (the training
protocol's echo state), and the residue is the largest differential voltage
at the comparator inputs at the lane's own four sampling instants (rck
edges plus the comparator aperture) over that segment. The far end then
starts its PRBS7 and the deck counts bits as before. The model's residue on
the same local bits is evaluated at the lane's measured instants and at its
own instants. The residue figures are in section 5.1.

The eye at the comparator inputs at tt is shown below (schematic, the tt
lane of the whole CI run of 56395be, 144 UI from 8 UI into the counting
window, on that run's codes). It was drawn by ``gemtwin.plots.eye``, the
function behind ``make lane``'s eye plot, from that run's waveforms, with
the sampling instant at rck_0's crossing plus the comparator's 8.6 ps
aperture.

.. image:: lane_eye_tt.png

5.1 Echo replica and residue
----------------------------

ref follows the pad's own response on the lossy line, whose input impedance
is 62.5 ohm at DC, 71 to 77 ohm from 100 MHz to 1 GHz and 56 to 58 ohm above
2 GHz. ``tx_replica`` (258 devices, written by ``tools/make_tx_replica.py``)
contains the following parts.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Design
   * - main replica
     - two half slices at 0.43 of a driver slice, held at mid by mid
   * - step, 5 bits
     - binary legs that follow the data when set and sit at mid when clear,
       so ref's conductance does not move with the code, 0.498 to 0.676 of
       the source in 0.0054 to 0.0058 a code
   * - slow term, slowgain 4 bits, slowtime 3 bits
     - in-phase branch of 1.98 mS into a capacitor to ref (478 fF plus
       binary 283, 566 and 1132 fF), a fixed group of 0.57 of the branch
       always following the data, +0.115 of the source over the gain codes,
       0.39 to 2.06 ns at tt
   * - fast term, fastgain 4 bits, fasttime 3 bits
     - opposing branch of 0.80 mS into 40 fF plus binary 14, 28 and 56 fF,
       -0.066 to -0.080 of the source at 0.5 UI over the gain codes at tt,
       125 to 313 ps at tt
   * - far-pad tap, 3 bits
     - transition tap w (b[n-6] - b[n-5]) on the serializer's txlate5 and
       txlate6, up to -0.045 to -0.049 of the source at cursor 5
   * - skewrise, skewfall, 3 bits each
     - binary capacitors on the two data inverters that time ref's rise and
       fall, 0.46 ps a code at ff_cold to 1.6 ps at ss_hot
   * - term slices
     - each from its own buffer (NOR of the data and mid), at the main
       replica's current density

``tx_serializer`` makes txlate5 and txlate6 in the word domain: latch ranks
hold the previous word's bits 3 to 7 and this word's bits 0 to 2, a copy of
the 8:4 selection, four retiming latches and a 4:1 mux give b[n-5], and four
more latches take each window of it one window later for b[n-6] (628
devices, 368 before). The serializer testbench at tt, ss_hot and ff_cold,
and its late-launch variant at ss_hot and ss_cold, gave 0 errors in 64 bits
on txd, txlate5 and txlate6 with at least 74.9 ps of setup and hold margin
on the late streams. The glitch bench at tt gave 0 clock faults with it.

The replica testbench (``make replica``) drives the driver and the replica
through the channel model with the real rx_ctle on pad and ref, far end and
neighbours idle at mid. The table gives the pad's own step and ref, as a
fraction of the source, at times after the pad's rising crossing, at the
codes that fit best at each corner (step, fastgain, fasttime, slowgain,
slowtime, tap, skewrise, skewfall), on the schematic. These testbench
figures, and the replica's power and testbench residue below, come from
the netlists of commit 1cf60ef, before the driver's NOR stage and the
replica's input stage were resized; the testbench has not been rerun on
the shipped netlists.

.. list-table::
   :header-rows: 1

   * - Corner, codes
     - Node
     - 0.5 UI
     - 1.5 UI
     - 2.5 UI
     - 5 UI
     - 10 UI
     - 20 UI
     - 64 UI
   * - tt, 17/12/2/9/3/1/3/3
     - pad
     - 0.5465
     - 0.5785
     - 0.5988
     - 0.6293
     - 0.6084
     - 0.5949
     - 0.5823
   * -
     - ref
     - 0.5485
     - 0.5838
     - 0.6043
     - 0.6227
     - 0.6256
     - 0.6136
     - 0.5972
   * - ss_hot, 3/13/0/10/1/1/2/2
     - pad
     - 0.4896
     - 0.5234
     - 0.5442
     - 0.5762
     - 0.5555
     - 0.5411
     - 0.5280
   * -
     - ref
     - 0.4910
     - 0.5272
     - 0.5460
     - 0.5563
     - 0.5501
     - 0.5342
     - 0.5155
   * - ss_cold, 7/15/1/11/1/1/2/2
     - pad
     - 0.5122
     - 0.5449
     - 0.5655
     - 0.5968
     - 0.5762
     - 0.5622
     - 0.5493
   * -
     - ref
     - 0.5151
     - 0.5399
     - 0.5596
     - 0.5767
     - 0.5763
     - 0.5606
     - 0.5436
   * - ff_cold, 23/11/5/12/3/1/5/5
     - pad
     - 0.5961
     - 0.6277
     - 0.6474
     - 0.6760
     - 0.6554
     - 0.6429
     - 0.6309
   * -
     - ref
     - 0.5969
     - 0.6283
     - 0.6480
     - 0.6620
     - 0.6602
     - 0.6440
     - 0.6316

The largest difference between ref and the pad's pulse is 0.042, 0.044,
0.053 and 0.032 of the source at tt, ss_hot, ss_cold and ff_cold, and ref
sits 0.01 to 0.025 below the pad near 5 UI. One exponential can't follow the
line's skin-effect tail from 2 to 20 UI, and at ss_cold the fast gain wants
its top code. With the skew trims at their best codes ref crosses within 1 ps
of the pad on both edges at every corner (rise and fall -0.32 and -0.02 ps
at tt, +0.36 and -0.71 ps at ss_hot, -0.75 and +0.34 ps at ss_cold, +0.01
and +0.21 ps at ff_cold). The tap's bits reach ref within 0.1 UI of the
replica's own path (-3.8 to +1.2 ps in the lane). The replica takes 0.676
mW at tt over PRBS7. In the testbench the residue at the CTLE output is
15.6 mV at mid-UI at tt, and up to 31.6 mV over 20 to 80% of the UI, against
47.6 mV at the reset codes.

The lane deck's echo segment gave the residues below in the whole CI run of
56395be on a clean clone (schematic, 130 local bits, trained codes, far end
and neighbours idle at mid). The model's residue is on the same local bits,
at the lane's measured instants and at its own. The codes are retrained for
each netlist. The row is missed at every corner after its third attempt,
and the model's own row at ss_hot and ss_cold (pending list).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - residue, lane (limit 20 mV)
     - 28.9 mV
     - 30.0 mV
     - 37.6 mV
     - 34.3 mV
   * - mean of the samples, lane
     - -8.1 mV
     - -6.6 mV
     - -8.5 mV
     - -4.0 mV
   * - residue, model at the lane's instants
     - 29.4 mV
     - 21.3 mV
     - 21.0 mV
     - 36.4 mV
   * - residue, model at its own instants
     - 29.4 mV
     - 21.4 mV
     - 19.9 mV
     - 36.3 mV
   * - model against lane (limit 3 mV, own row)
     - 0.5 mV
     - 8.8 mV
     - 16.6 mV
     - 2.1 mV
   * - trained rot, launch
     - 32, 5
     - 32, 4
     - 10, 0
     - 23, 4
   * - trained step, fastgain, fasttime, slowgain, slowtime, tap, skewrise,
       skewfall
     - 19, 8, 6, 6, 3, 0, 3, 3
     - 8, 8, 5, 8, 3, 0, 1, 3
     - 7, 9, 4, 10, 4, 0, 4, 3
     - 24, 9, 4, 9, 5, 0, 7, 1

6. Training and registers
=========================

The logic (``rtl/``, 16 lanes) trains every code of the lane before it
carries data. One engine on a local 100 MHz configuration clock runs the
steps in order, each with a time-out and a status bit: clock presence, duty
calibration, offset calibration, rotator training, echo calibration, bit
slip, and then the far end's training. A frequency-window detector holds each
lane's forwarded-clock domains in reset until it has seen their clock.
Each lane holds its own code and status registers on the configuration
clock (``rtl/lane_codes.sv``). The engine writes them over one control bus
shared by every lane, with a select for the lane under training and one for
the lane that the register bus addresses, and reads the lane under training
through a view that every other lane holds at zero. The register map is the
same as with the registers inside the engine.

The steps are the following.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Step
     - Operation
   * - duty
     - Searches dcc for the duty detector's flip.
   * - offset
     - Both ends idle at mid with cal off, so that the DC offset of a supply
       difference between the dies is trimmed too. mid holds the CTLE's
       local branch at its mission mean. Each trim is moved to the code
       nearest half ones; a comparator with no crossing in range is flagged.
   * - rot
     - The far end sends PRBS7 while this end's transmitter idles at mid, so
       that the untrained echo does not move the window. The PRBS checker's
       errors are counted over the rot codes, and the code is centred in the
       error-free window.
   * - echo
     - The far end idles at mid while this end sends PRBS7. launch is
       scanned first, then each replica field in turn (step, fastgain,
       fasttime, slowgain, slowtime, tap, skewrise, skewfall), then every
       field again within one code of its choice while any field moves (at
       most three passes), and launch once more at the trimmed codes. The
       criterion is the narrowest spread of DAC flip codes at the sampling
       instants. Fields of 3 bits or fewer are scanned code by code, the
       4-bit and 5-bit ones on a grid of 4 from code 2 and then within two
       codes of the best, and a tie keeps the present code.
   * - slip
     - The far end sends a marker word, and the 32-position bit slip finds
       the word order.
   * - far end
     - Sent only after this end's launch code is fixed. The far end trains
       its receiver, steering this end's transmitter through the sideband.

The two ends command each other over a sideband request and acknowledge pair
between their configuration domains, with the commands IDLE, SEND, ALIGN,
TRAIN and DONE. The responder acknowledges only once every lane with a clock
has taken the new transmit mode, and a phase without acknowledge times out
and marks the far end absent. The rot code is loaded into the rotator in two
strokes at a quadrant boundary, the thermometer first and the selects two
cycles later.

After training, the eye scan measures one lane's margins in mission mode,
both ends sending PRBS. The engine steps the rot code through offsets from
the trained code (outer loop) and the DAC through absolute codes (inner
loop), counts the PRBS7 checker's errors over the dwell at each point, and
holds each count in register 0x0D until the host reads it and writes the
register back. At the end the lane gets its trained rot and DAC codes back.
Only reception is disturbed, because the transmitter runs on the unrotated
clock. The self-synchronising checker counts three errors for each wrong bit
while errors are sparse, so a count c over a dwell of w words stands for an
error ratio of c / (96 w).

The register block is listed below. Lane code fields ignore bus writes while
training or a scan runs.

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 12 34

   * - Address
     - Field
     - Bits
     - Reset
     - Meaning
   * - 0x00
     - start, leader, cal_shorted, far_off
     - 0, 1, 2, 3
     - 0, 1, 0, 0
     - start training; this end leads; offset calibration with cal instead
       of at mid; the leader skips the far end's training
   * - 0x01
     - running, finished, train_requested, far_pass, far_timeout, far_absent,
       scan_busy, scan_failed
     - 0 to 7
     - 0
     - link and scan status, read only
   * - 0x02
     - error_window, ones_window
     - 15:0, 31:16
     - 32, 16
     - words a count (ones_window at most 2047)
   * - 0x03
     - duty_window
     - 15:0
     - 128
     - configuration cycles a duty count
   * - 0x04
     - handshake_limit
     - 23:0
     - 2048
     - cycles for a sideband phase, the clock wait and one count
   * - 0x05
     - step_limit
     - 23:0
     - 2^20
     - cycles for one step of one lane
   * - 0x06
     - far_limit
     - 23:0
     - 2^22
     - cycles for the far end's training
   * - 0x07
     - present
     - 15:0
     - 0
     - forwarded clocks seen, a bit a lane, read only
   * - 0x08
     - last_count
     - 15:0
     - 0
     - last count, read only
   * - 0x0A
     - scan dac_low, dac_high, dac_step, lane
     - 7:0, 15:8, 19:16, 27:24
     - -128, 127, 1, 0
     - DAC codes of the eye scan (two's complement), inclusive
   * - 0x0B
     - scan rot_low, rot_high, rot_step
     - 6:0, 14:8, 19:16
     - 0, 0, 1
     - rot offsets from the lane's code (two's complement), inclusive
   * - 0x0C
     - scan dwell
     - 15:0
     - 1024
     - words a scan point
   * - 0x0D
     - scan count, dac, rot offset, valid
     - 15:0, 23:16, 30:24, 31
     - 0
     - the point waiting to be read; a write takes it and the scan moves on
   * - 0x0E
     - scan start
     - 0
     - 0
     - write 1 to start a scan of the lane in 0x0A
   * - 0x80 + 8n
     - trim0 .. trim3
     - 5:0, 11:6, 17:12, 23:18
     - 32
     - comparator trims of lane n (trim0 drives trima)
   * - 0x81 + 8n
     - rot, launch, dcc, peak, step
     - 6:0, 10:8, 15:12, 17:16, 28:24
     - 0, 0, 8, 2, 16
     - codes of lane n
   * - 0x82 + 8n
     - dac, cal, mid, tx_mode
     - 7:0, 16, 17, 21:20
     - 0, 0, 1, 0
     - tx_mode 0 PRBS7, 1 PRBS31, 2 marker, 3 core words
   * - 0x83 + 8n
     - pass, fail, timeout, no_crossing
     - 5:0, 13:8, 21:16, 27:24
     - 0
     - a bit a step (0 clock, 1 duty, 2 offset, 3 echo, 4 rot, 5 slip), and
       a bit a comparator for no_crossing
   * - 0x84 + 8n
     - slip, aligned, rot_window
     - 20:16, 21, 29:24
     - 0
     - read only
   * - 0x85 + 8n
     - echo_spread
     - 7:0
     - 0
     - narrowest DAC flip spread in codes, read only
   * - 0x86 + 8n
     - fastgain, fasttime, slowgain, slowtime, tap, skewrise, skewfall
     - 3:0, 6:4, 11:8, 14:12, 18:16, 22:20, 26:24
     - 8, 4, 8, 4, 0, 4, 4
     - replica codes of lane n

The logic bench (``make logic``, bench ``logic``) runs the RTL in Icarus, two
ends against each other, around the model's synthetic receiver. Its cases and
their results in the whole CI run of 59860f3 (14 cases, 0 failures) are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Result
   * - clean channel
     - both ends train to the model's best codes (rot 20, launch 3, replica
       codes at their reset values, dcc 8, trims 27, 35, 23, 39 against
       offsets of 10, -6, 18 and -14 mV), every step passes, 124,184
       configuration cycles for both ends
   * - supplies 5% apart, replica optimum off the search grid
     - each end's 5.95 mV DC offset is trimmed out, every step passes; the
       near end lands exactly on step 19, fastgain 5, fasttime 1, slowgain
       3, slowtime 6, tap 3, skewrise 5, skewfall 2, and the far end, whose
       best tap is 0, on tap 0 (judged as three cases: supplies, off_grid,
       no_tap)
   * - PRBS seeds
     - no two of the 16 lanes' first 64 bits after reset match, aligned or
       up to 2 UI apart (lane n starts 8n bits along PRBS7, and its PRBS31
       seed comes from a hash of n)
   * - TX width errors at the reset trims (tx_width)
     - each end's width fields within one code of the synthetic receiver's
       nearest codes, UI widths within 1 ps and distortion within 0.5 ps at
       the trained codes, the detector stopped after the step
   * - offset beyond the trim range
     - offset fails with comparator 2 flagged and its trim left at 32, and
       the sequence finishes
   * - TX distortion of -9.5 ps, beyond the trim (width_beyond_trim)
     - the width step fails and leaves txdist at the end nearest the need
   * - forwarded clock absent
     - clock time-out, the other steps are not run, the sequence finishes
   * - forwarded clock lost in training
     - the running step times out, the sequence finishes
   * - far end never acknowledges
     - every step that needs it times out, far_absent is set
   * - reset test, 16 lanes
     - 0 of 2,358 output bits unknown after reset
   * - eye scan (eye_scan), after the clean case's training
     - 20 engine counts at the lower edge of the eye a quarter UI either side
       of the trained rot code, at the code itself and at the upper edge,
       each within five binomial deviations and 12% of three counts for each
       wrong bit at the model's rate there

The trace of the clean-channel training is shown below (logic bench in the
whole CI run of 59860f3, synthetic receiver, no transistors).

.. image:: training_trace.png

6.1 Layout of the logic
-----------------------

The logic is the lane's one layout, because nothing analog is drawn on
ASAP7. The ``flow`` bench (``make flow``, ``flow/run.sh``) takes one lane
through the stock OpenROAD flow of the kit as a hardened block (3,997 cells
from synthesis, 38.88 um square, pins on M5, die ports on its bottom side
and engine ports on its top side) and then places 16 copies in one row
below the engine at the top. Synthesis maps at the slow corner and repair
runs at the slow and fast corners together. The SDC defines each lane's
2 GHz clocks, the 500 MHz word clocks on a gate after the divider register,
the crossings from rck2 to the word clock with their multicycles, the
100 MHz configuration clock, asynchronous groups between unrelated clocks,
and a 5% derate on every clock. The flow's slacks come from one OpenSTA
session a corner, each with that corner's Liberty alone, the routed design
and its parasitics. LVS is not run, because the flow's ``make lvs`` fails
as installed.

The top does not route yet, so the flow bench prints no figure and the six
flow rows are open (``signoff/pending``, ``doc/failures.rst`` section 10).
With the code registers inside the engine, the lane block (2,594 cells,
32.4 um) routed with 0 violations and met the derated setup and hold at
both corners (slow +14.9 and +45.7 ps, fast +226.0 and +15.3 ps, flow runs
of the working tree), but the top held 26,400 cells of its own and its
global routing stopped with overflow in both placements tried. With the
registers moved into the lanes, the top's synthesis gives 8,580 instances.
In a ring placement its global routing then passed, but the detailed router
reached the flow's 12 GB cap at 20% of its first pass, and the lane's
detailed router alone took 24 CPU minutes. The flow bench stays outside the
sign-off configuration until the top routes (``make flow`` runs it). The
routed lane shown below is the earlier one, with the registers in the
engine.

.. image:: flow_lane.png

7. Model
========

The model (``gemtwin/model``) is built at each corner from block runs on the
schematic: far, echo and crosstalk pulse
responses at the comparator inputs through the channel, pads and the lane's
blocks; the absolute sampling instant of every comparator for every rot code
from the clock pad through the rotator, the RX divider and the comparator's
aperture; this end's pad edge for every launch code; the DAC's offset for
every code; the comparators' offset against trim; and the DC offset of a
supply difference between the dies. The rotator table measures every fourth
code of one 8 GHz turn and interpolates the thermometer steps between them.
In the rotator run each rck phase is loaded by the retimer's first two clock
inverters with the flop-pin capacitance behind them, which is the whole clock
load of the retimer, and by the StrongARM core of each comparator at trim 32,
taken with its varactors and first output inverters from the comparator's own
netlist. The run fails if the retimer's clock inverters in the netlist differ
from its stand-in or a core device is missing. The core gives the same rck
edges as the whole comparator (within 1e-5 ps in one rotator block run at
tt with each, schematic). Every clock-chain run starts from the same soft supply ramp as the
lane deck and uses a 2 ps maximum step, like the lane deck, so the model's
instants and the lane's agree in step error. At 1 ps the clock edges of both
come about 1.3 to 2.1 ps earlier. Each measured rot code is held 500 ps and
its edges come from the second 4 GHz period of the hold, because edges up to
about 130 ps after a code change are still moving. The local bits reach the
driver, replica and CTLE through the serializer's own predriver devices,
taken from its netlist, because the CTLE's cancellation branch takes txd
directly and the predriver's edge rates set where the echo's edge glitch
falls.
The lane and model benches at one corner share one set of block runs
(``gemtwin/model/cache.py``). The first bench to ask makes them and stores
the receiver under a digest of the corner's header and netlist, the model's
code, the channel and the corner table, and the other bench waits for it
and reads the same file. Each bench prints ``model_built_here``.

The echo enters the statistical eye as a known function of the local bits.
Each local symbol's echo cursor and each transition's edge cursor are summed
as a two-state chain, keyed by the symbol before, so a transition's term
always follows the two symbols that it joins. The far end's bits and the
neighbours' crosstalk enter as independent terms.

Every rate is an estimate. The model assumes the CTLE's input-referred noise
from a ``.noise`` run, a comparator noise of 1.0 mV rms, random jitter of
0.5 ps rms and a duty residue of half a dcc step. The table gives the eye at
the comparator inputs at 1e-12 (worst comparator, model's best codes, dac 0)
from the model bench in the whole CI run of 59860f3 (statistical). The
figures at the trained codes, which the specification's rows judge, are in
the README's results table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye height
     - Eye width
     - Far cursor
     - Echo spread
     - Held-out echo miss
     - CTLE noise
   * - tt
     - 103.7 mV
     - 0.592 UI
     - 127.5 mV
     - 36.9 mV
     - 2.1 mV
     - 1.62 mV rms
   * - ss_hot
     - 103.9 mV
     - 0.480 UI
     - 125.5 mV
     - 32.6 mV
     - 1.5 mV
     - 1.74 mV rms
   * - ss_cold
     - 114.8 mV
     - 0.520 UI
     - 148.1 mV
     - 38.4 mV
     - 2.8 mV
     - 1.44 mV rms
   * - ff_cold
     - 70.8 mV
     - 0.528 UI
     - 116.6 mV
     - 66.2 mV
     - 2.2 mV
     - 1.51 mV rms

The specification holds the eye at the slow corners, where it is met at the
trained codes. The stretch width of 0.5 UI is met at the trained codes at
tt and ss_hot only (0.372 UI at ss_cold, 0.084 UI at ff_cold). The echo
spread is the sum of the echo's absolute cursors at the sampling instant,
the worst one-sided residue, which the lane deck's echo segment measures on
transistors (section 5.1). The held-out echo miss is the largest error of
the model's sum of single-field changes on a code deck that the model was
not built from (one term's gain and time both at their top codes).

The statistical eye and the bathtub at ss_hot are shown below (model, at the
trained codes, drawn by the model bench in the whole CI run of 59860f3,
96.3 mV and 0.504 UI).

.. image:: model_eye_ss_hot.png

.. image:: model_bathtub_ss_hot.png

7.1 Eye scan on the model
-------------------------

After training, the model bench runs the engine's eye scan (section 6) in
Icarus on the near lane, both ends sending PRBS, with the model's rates at
every point. The rates come from the bit-by-bit model with the stated noise
and jitter and the neighbours' crosstalk, at the DAC offset and sampling
instants that the block runs measured for each code, so the scan moves the
real DAC and rotator, steps and all. One sweep steps the DAC from -128 to
126 in steps of 2 at the trained rot code, and one steps rot from 28 codes
before the trained code to 28 after (1/32 UI a code) at DAC code 0. Every
point counts the checker over 1,024 words (32,768 bits), which resolves the
scan's error ratio of 1e-3 with about 98 counts at the edge of the eye. Each
edge lies half way between the last point at or below 1e-3 and the first
above it, and is turned into millivolts and UI through the same measured
DAC and rotator transfers.

The statistical eye is read in the way the lane's one checker counts: the
four comparators' error ratios at their own instants and thresholds are
averaged, and the opening at 1e-3 is found against a DAC shift at the
trained instants and against a common time shift at the trained DAC code.
The table gives the model bench's figures in the whole CI run of 59860f3
(model estimates, 32,768 bits a point, 185 points a corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Scan height
     - Statistical height
     - Difference
     - Scan width
     - Statistical width
     - Difference
   * - tt
     - 150.0 mV
     - 148.7 mV
     - 0.9%
     - 0.744 UI
     - 0.756 UI
     - 0.012 UI
   * - ss_hot
     - 149.5 mV
     - 152.0 mV
     - 1.7%
     - 0.685 UI
     - 0.680 UI
     - 0.005 UI
   * - ss_cold
     - 171.0 mV
     - 172.5 mV
     - 0.9%
     - 0.643 UI
     - 0.660 UI
     - 0.017 UI
   * - ff_cold
     - 133.6 mV
     - 135.7 mV
     - 1.6%
     - 0.282 UI
     - 0.272 UI
     - 0.010 UI

The specification allows 20% in height and 0.1 UI in width. The margin map
at ss_hot below (also from that run) adds a coarse sweep of both codes, 256
words a point, with the scan's contour at 1e-3 in white and the statistical
eye's in red.

.. image:: margin_scan_ss_hot.png

8. Rotator
==========

The specification's 3 ps step is met at the slow corners. At tt and ff_cold
the largest step is above 3 ps.

The ``rotator`` bench (``make rotator-bench CORNER=C``) sweeps the rotator
on the schematic with the real clock receiver and duty trim fed by an 8 GHz
source behind 50 ohm, the RX divider copy, and every rck phase loaded by a
comparator's clock input and the retimer. It runs a nominal sweep and four
``delvtrand`` seeds (25 mV over sqrt(nfin)) over all 128 codes and the
wrap, trapezoidal at 2 ps, and takes the worst of the runs and the four rck
phases. The quarter error is the largest deviation of rck_90, rck_180 and
rck_270 from their quarter positions behind rck_0. With the restoring
stages at their earlier 4-fin sizing it gave the figures below.

.. list-table::
   :header-rows: 1

   * - Run
     - ss_hot step / quarter error
     - ss_cold step / quarter error
   * - nominal
     - 2.30 / 0.55 ps
     - 2.20 / 0.27 ps
   * - seed 1
     - 3.40 / 10.1 ps
     - 3.28 / 6.87 ps
   * - seed 2
     - lost edges (96 codes)
     - 3.09 / 8.64 ps
   * - seed 3
     - 3.65 / 14.8 ps
     - 2.93 / 7.11 ps
   * - seed 4
     - 2.81 / 8.04 ps
     - 2.67 / 6.84 ps

The mismatch sets the duty of the restored squares and the ramps, which do
not reach the rails, so the restoring stages and square inverters have 16
fins instead of 4, the coupling capacitors 12 fF, the bias resistors 16
kohm, the taps 4 fins, the predrivers and mux legs 8 and the ramp drivers
16.

The bench runs inside CI (``signoff/gemtwin.toml``, bench ``rotator``).
Codes c and c + 64 set the same pins, so each rck output is swept over one
8 GHz turn and the wrap (66 code windows of 1.5 rck periods), and its codes
64 to 127 are its own first turn one 8 GHz period later. The two seam steps
(63 to 64 and 127 to 0) come from the wrap windows measured on the same
output, and no output's edges enter another's sequence, where the
quadrature error would show as a false seam step. The forwarded clock is a
sine pair, and 0.35 fF on d8p and d8n stands in for the TX divider. On
mismatch seed 4 at ss_hot, a two-turn sweep matched the one-turn derivation
within 0.071 ps in every step. The table gives the bench's figures in the
whole CI run of 56395be (schematic, nominal and four seeds, 128 codes and
the wrap each).

.. list-table::
   :header-rows: 1

   * - Run
     - ss_hot step / quarter error
     - ss_cold step / quarter error
   * - nominal
     - 2.34 / 0.37 ps
     - 2.20 / 0.32 ps
   * - seed 1
     - 2.73 / 3.51 ps
     - 2.71 / 2.96 ps
   * - seed 2
     - 2.75 / 3.63 ps
     - 2.54 / 2.56 ps
   * - seed 3
     - 2.90 / 3.02 ps
     - 2.74 / 2.63 ps
   * - seed 4
     - 2.58 / 5.33 ps
     - 2.62 / 4.87 ps
   * - codes found, monotonic
     - 128, yes (every run)
     - 128, yes (every run)
   * - CPU
     - 12.3 min
     - 12.8 min

Every rotator row is met at both slow corners.

Code steps were checked for glitches by the ``glitch`` bench on the schematic
(``signoff sim signoff/gemtwin.toml glitch --corner C``). The rot code steps
across every quadrant boundary of its decode in both directions, and the
launch code through all its one-code steps up and down, with the pins of each
change spread over 100 ps so that the TX clock buffer's register takes the
worst intermediate code. A clock fault is a pulse shorter than 40% of the
period, a missing edge or an extra edge on rck_0 to rck_270, tck_0 to
tck_270 or tck2. The table gives the bench's figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - clock faults (all short pulses)
     - 13
     - 27
     - 16
     - 4
   * - narrowest rck pulse, share of the period
     - 0.475
     - 0.423
     - 0.477
     - 0.475
   * - narrowest TX clock pulse, share of the period
     - 0.324
     - 0.277
     - 0.290
     - 0.347
   * - launch step
     - 13.9 ps
     - 21.5 ps
     - 18.0 ps
     - 9.4 ps

These figures come from the binary launch register. The rotator shows no
fault. Every fault is a TX clock pulse after a launch change whose pins
straddle tck2, so the register holds an intermediate code for one cycle and
the delay drops by several steps at once. With the launch pins now carrying
the Gray code from a register of their own and the engine walking every
change one code at a time, the same bench gave 0, 7, 0 and 0 faults at tt,
ss_hot, ss_cold and ff_cold (narrowest TX clock pulse 0.438, 0.391, 0.420 and
0.459 of the period), and the whole CI run of 4939f04 gave the same counts.
The 7 at ss_hot followed one-code steps of 21.5 ps, above 10% of the period.

The TX clock buffer now interpolates two phases of the divider's 4 GHz
quadrature that are exactly 1 UI apart, so its span does not depend on gate
delay. In the whole CI run of 56395be the glitch bench gave 0 clock faults
at every corner, with the narrowest TX clock pulse after a one-code launch
step at 0.452, 0.450, 0.456 and 0.447 of the period at tt, ss_hot, ss_cold
and ff_cold. After the 7 to 0 jump that reset makes, which moves the edges
by the whole span at once and is judged against the short limit less that
span, the narrowest pulse was 0.267, 0.258, 0.266 and 0.273 of the period.
The table gives the launch trim from the block testbench
(``make txclock``) and from the model's launch runs (schematic), both at
commit 074f8e6, before the per-boundary and distortion trims were added to
the buffer; neither has been rerun on the shipped netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - span over codes 0 to 7, block testbench
     - 57.1 ps
     - 56.2 ps
     - 56.1 ps
     - 57.8 ps
   * - one-code steps, block testbench
     - 6.2 to 10.1 ps
     - 5.6 to 11.0 ps
     - 5.6 to 10.3 ps
     - 7.4 to 10.1 ps
   * - span, model launch runs
     - 57.2 ps
     - 56.6 ps
     - 56.3 ps
     - 57.8 ps
   * - block power
     - 348 uW
     - 299 uW
     - 217 uW
     - 470 uW

The ``txwidth`` bench draws four ``delvtrand`` seeds on the divider, the TX
clock buffer, the serializer and the driver and measures every UI width at the
pad with a 10101010 pattern at launch codes 0, 4 and 7, at the width codes
that the logic's width step finds on each seed, and the peak to peak of the
pad's edge phases over 128 UI of PRBS7. Its own rows allow a spread of 6.25
ps (0.1 UI, which leaves the far eye 0.40 UI against 0.35 at the slow
corners) and 6.25 ps of edge phase. In the whole CI run of 56395be it gave
a spread of 26.3 ps at ss_cold (seeds 26.3, 15.5, 8.7 and 19.3 ps) and an
edge-phase peak to peak of 13.2 ps (12.2, 13.2, 8.5 and 12.8 ps), and no
figure at ss_hot, where the bench stops in its table deck; both rows are
open (pending list).

Duty calibration
----------------

The duty detector compares the filtered d8p and d8n through a StrongARM whose
128-fin input pair sits behind the 12 kohm filters, so its offset sigma is
about 3.1 mV (0.23% of duty at 0.665 V) and it loads neither clock. The
``duty`` bench (``make duty CORNER=C``) draws ``delvtrand`` mismatch (25 mV
over sqrt(nfin)) on clk_dcc for four fixed seeds, each behind its own
clk_receiver and with the lane's gate loads on d8p and d8n, runs the engine's
duty search on the detector output inside one transient, and then reads the
d8p/d8n duty at the code the search left. The row allows 2 ps, one dcc step
of up to 1.3% at the slow corners (the search keeps the upper code of the
final pair) plus 0.3% of detector offset, which closes 0.032 UI of the margin
the model leaves above 0.35 UI at ss_cold. The table gives the bench's
figures in the whole CI run of 56395be (schematic), which runs it at the
slow corners that the row judges.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_cold
   * - largest duty error after calibration, 4 seeds
     - 0.84 ps (0.67%)
     - 0.71 ps (0.56%)
   * - codes found
     - 8
     - 8

With the earlier 2-fin pair the same bench gave 2.02 ps at ss_hot and 9.53 ps
at ss_cold, where one seed found no crossing and stayed at code 0. Eight more
seeds at ss_cold (5 to 12) gave 0.79 ps at most. The detector sees only the
difference of d8p and d8n, so a distortion common to both (up to 2.5% on
each alone at ss_hot in the same run) is not corrected, and no row covers it.

9. Margin DAC and CTLE
======================

The DAC's segment current is set by a reference resistor whose lower end
an amplifier (32-fin pair, mirror load, 20 kohm tail) holds at 0.6 of the
supply, so the range follows the supply alone and no longer the gate
voltage of a slow device. Unit sources have 2 fins, the source mirror 192,
and an off copy of the mirror sends its leakage to the other output so
that the step across the sign change stays near one LSB. The DAC draws 54
uA more than before at tt. With this reference the ``dac`` bench (8
seeds, schematic, in the whole CI run of 56395be) gave a worst range of
102.8, 99.3, 93.1 and 104.9 mV and a
largest step of 1.61, 1.47, 1.54 and 1.70 mV at tt, ss_hot, ss_cold and
ff_cold, monotonic with every seed, and the crossed corners hold 101.8 mV
or more (section 10.5). The tables below come from the earlier reference.

The DAC figures come from ``make dac`` (every code at the comparator inputs
with the CTLE loads, nominal devices), the CTLE figures from ``make ctle``,
both on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - DAC range, each sign
     - 105.0 mV
     - 92.6 mV
     - 89.7 mV
     - 117.1 mV
   * - DAC largest step
     - 1.12 mV
     - 1.44 mV
     - 0.92 mV
     - 1.20 mV
   * - DAC monotonic
     - yes
     - yes
     - yes
     - yes
   * - CTLE DC / 8 GHz gain
     - 0.678 / 1.645
     - 0.620 / 1.402
     - 0.729 / 1.782
     - 0.703 / 1.701
   * - CTLE output common mode
     - 0.465 V
     - 0.456 V
     - 0.475 V
     - 0.469 V
   * - calibration at mid against mission, worst of nominal and 3-sigma devices
     - 0.17 mV
     - 0.30 mV
     - 0.40 mV
     - 0.20 mV

The ``dac`` bench draws ``delvtrand`` mismatch (25 mV over sqrt(nfin)) on
every device of the CTLE and the DAC for 8 fixed seeds at each corner, and
reads every code at the comparator inputs (``signoff sim
signoff/gemtwin.toml dac --corner C``, schematic). Each sign climbs from
code 0 in its own copy, 350 ps a code. The table gives the worst of the 8
seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - DAC range, smaller sign
     - 94.8 mV
     - 80.3 mV
     - 80.6 mV
     - 108.8 mV
   * - DAC largest step
     - 1.31 mV
     - 1.39 mV
     - 1.17 mV
     - 1.48 mV
   * - monotonic, every seed
     - yes
     - yes
     - yes
     - yes
   * - bench CPU time
     - 143 s
     - 229 s
     - 221 s
     - 156 s

The nominal figures in the first table come from the DAC before its idle
segments were tied near vdd and its sources made four-high; that DAC gave a
2.17 mV step at tt with one seed.

Comparator offset
-----------------

The ``offset`` bench draws ``delvtrand`` mismatch (25 mV over sqrt(nfin)) on
every device of the CTLE and the four comparators for 16 fixed seeds at tt.
Each comparator's trim is found by the logic's own search with both ends
idle at mid and cal off, and the offset is then read against the mean that
the CTLE output holds with this end's PRBS7 running through the driver,
replica and line (far end at mid, replica at its reset codes), at the phase
of least peak-to-peak residue. The table gives the figures of the offset
bench in the whole CI run of 59860f3 (schematic, 16 seeds at tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 16 seeds
   * - comparators measured
     - 64
   * - largest offset after trim
     - 11.33 mV (rms 9.93 mV), against 10 mV
   * - largest offset at trim 32
     - 41.5 mV (rms 15.4 mV)
   * - trim codes found
     - 14 to 44
   * - mission mean against the idle level, nominal
     - -9.26 mV
   * - largest mission shift over the seeds
     - 9.75 mV

The row is missed because the replica's mean at the CTLE output with PRBS
running sits about 9 mV from the idle level at which the trims are found,
which calibration at mid cannot see. An offset pass in the echo state was
reviewed before design (design review, section 10) and waits for the
model's echo residue to agree with the lane's in its median, because the
lane deck takes its trims from training on the model.

.. include:: crossed_corners.rst

.. include:: wires.rst
