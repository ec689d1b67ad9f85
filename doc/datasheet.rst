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
     - TX launch delay code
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
serializer and TX clock buffer netlists are regular arrays written by the
generators in ``tools/``, whose files say so. The table gives each block's
supply current at tt from its own testbench.

.. list-table::
   :header-rows: 1
   :widths: 18 42 14 14 12

   * - Block
     - Circuit
     - Devices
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
     - 87
     - 0.07 mW
     - ``make clock``
   * - clk_divider
     - master-slave divide-by-2 for 4 GHz I/Q, second divider for ck2
     - 90
     - 0.10 mW
     - ``make clock``, ``make divider``
   * - clk_rotator
     - filtered taps on the 8 GHz pair, two-stage RC polyphase, restoring
       buffers, quadrant muxes into RC ramps, two graded 16-slice
       interpolators, 18 code latches
     - 450
     - 1.00 mW
     - ``make rotator``, ``make quadrature``
   * - clk_divider (RX copy)
     - the same divider on the rotated pair, making rck_0 to rck_270
     - 90
     - 0.06 mW
     - ``make rotator``
   * - tx_clock_buffer
     - five matched delay lines with 7 thermometer strength legs, code
       register on tck2
     - 372
     - 0.16 mW
     - ``make txclock``
   * - tx_serializer
     - 8:4 capture on a resampled tck2, per-stream retiming latches, 4:1
       mux, two predriver chains
     - 368
     - 0.08 mW
     - ``make serializer``
   * - tx_driver
     - 8 SST slices of 275 ohm with series devices, mid-level gating
     - 58
     - 1.49 mW
     - ``make driver``
   * - tx_replica
     - one slice at 1/8 scale into a 400 ohm ladder, step trim legs, RC
       tail injectors
     - 82
     - 0.50 mW
     - ``make replica``
   * - rx_ctle
     - compensated three-branch input divider with local common-mode
       cancellation held at its mean while mid is asserted, NMOS pair with RC
       degeneration, 540 ohm loads
     - 31
     - 0.66 mW
     - ``make ctle``, ``make ctle-cases``
   * - rx_margin_dac
     - 16 eight-unit NMOS sink segments, the next one split eight ways,
       a mirrored PMOS source, sign steering, no decoder
     - 280
     - 0.04 mW at code 0
     - ``make dac``
   * - rx_comparator
     - StrongARM with varactor offset trim, NAND SR latch
     - 65
     - 0.02 mW each
     - ``make comparator``
   * - rx_retimer
     - 25 own master-slave flip-flops, divide-by-2 for rck2
     - 424
     - 0.07 mW
     - ``make retimer``

The driver figure is with local PRBS7 into a matched line whose far end idles
at mid level. The rotator figure is from its 128-code sweep at tt
(``make rotator``), the DAC figure is the DAC bench's supply less the CTLE's.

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

The lane results come from a whole ``.ci/run`` on a clean clone, which ends
in ``signoff run signoff/gemtwin.toml`` (bench ``lane``), a transistor-level run of the whole lane through the channel model
with PRBS7 both ways at once. Counting covers 160 UI after 2 ns of settling.
The run uses the codes that the lane bench finds for itself (see the README),
with every trim at its mid code. The table lists the figures by corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors received
     - Errors sent
     - Bits each way
     - Power
     - Energy
   * - tt
     - 0
     - 0
     - 152
     - 3.57 mW
     - 0.112 pJ/bit
   * - ss_cold
     - 0
     - 0
     - 152
     - 2.84 mW
     - 0.089 pJ/bit
   * - ss_hot
     - words out of order
     - 0
     - 152
     - 2.87 mW
     - 0.090 pJ/bit
   * - ff_cold
     - 0
     - 0
     - 152
     - 4.52 mW
     - 0.141 pJ/bit

At ss_hot the rotator's rck_180 and rck_270 sit about 27 ps off their quarter
positions, so comparators 2 and 3 take the next bit and the received words
lose their order. That row is open.

The eye at the comparator inputs at tt is shown below (schematic, 160 UI of
the counting window, from an earlier tt run with a 2 ps step). It was drawn by ``gemtwin.plots.eye``, the
function behind ``make lane``'s eye plot, from the waveforms of that tt run,
with the sampling instant at rck_0's crossing plus the comparator's 8.1 ps
aperture.

.. image:: lane_eye_tt.png
