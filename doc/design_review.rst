=======================================
Gemtwin lane design review record
=======================================

1. Findings on the first plan
=============================

The plan was reviewed for faults in ordinary operation, at limits, errors and
mode changes, and against its budgets, before design started. The table below
gives each fault with its failing case, its severity, the fix taken into the
design, and the test or run that covers it. A run that is not built yet is
stated as such and stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A DC-coupled CTLE with a level shift, 0.5 V output common mode and the
       margin DAC in the same loads had 117 mV of headroom at ss_hot, so the
       gain for 7 dB of peaking could not be biased.
     - critical
     - Inputs reach the pair through a compensated divider (AC and DC paths
       with equal time constants) with the far swing intact, gm·R_L near 1.6,
       and a margin DAC that steers its current between the outputs.
     - ``make ctle`` (CTLE run printing DC and 8 GHz gain and output common
       mode). Results are in section 3. The model bench's eye rows at ss_hot
       and ss_cold (``signoff run``, bench ``model``).
   * - 2
     - All four 8:4 outputs changed together on each tck2 edge, inside one
       stream's mux window, so one bit in four was wrong.
     - critical
     - A retiming latch per stream on the tck phase two windows ahead of its
       mux window.
     - ``make serializer`` (setup and hold margin of each stream at the 4:1
       mux). Results are in section 3. The outbound PRBS rows at every corner
       run in the lane bench.
   * - 3
     - The model had no absolute timing reference, so trained codes could
       sample at an arbitrary point of the UI.
     - critical
     - Block runs referenced to the far clock launch give each sampling
       instant and T_tx per launch code.
     - The model's clock-chain, aperture and launch runs (``gemtwin/model``)
       and the model_phase row of the lane bench, which runs on trained
       codes.
   * - 4
     - A replica calibrated at DC cannot follow the lossy line's slow input
       impedance, leaving 15 to 23 mV of echo residue.
     - critical
     - A code-set RC tail in the replica's ladder, and the channel fixed so the
       budget can be computed.
     - The tail is built in ``tx_replica`` (``benches/blocks/hybrid_tail.cir``).
       The echo bench at every corner is not built yet, so the echo_residue
       row is pending.
   * - 5
     - A far end idling at a rail put calibration flips outside the DAC
       range.
     - major
     - Every driver, the bench driver too, idles at mid level, and the lane
       starts at mid level.
     - The lane bench starts every driver at mid level (``benches/lane.py``).
       The logic bench's echo calibration runs on the model with the far
       end at mid level. The echo bench is not built yet.
   * - 6
     - Binary rotator and launch code steps made runt clocks.
     - major
     - Codes are retimed on the block's own clock, interpolator weights are
       thermometer coded, and the quadrant switches only at zero weight.
     - Built in ``clk_rotator`` and ``tx_clock_buffer``. The glitch bench
       (clock_glitches row) is not built yet.
   * - 7
     - Losing the forwarded clock froze the sequencer and the registers.
     - major
     - Register block and engine on a local configuration clock, with a
       frequency-window detector on each forwarded-clock domain.
     - Logic bench cases with the forwarded clock absent at reset and lost
       during training (``benches/logic.py``).
   * - 8
     - Monotonic rows judged without mismatch could not fail.
     - major
     - Segmented DAC (now 16 segments whose next one is split eight ways, so
       that every carry reroutes one current), thermometer interpolator
       weights, and fixed-seed mismatch loops.
     - The split-segment DAC and thermometer rotator are built. The dac and
       rotator benches with seeds are not built yet.
   * - 9
     - The CI time was two to three times the aim.
     - major
     - Far-idle segment in the echo bench only, one stepped rotator run,
       doubled wires as a make target.
     - The CPU table in the README, from a whole CI run.
   * - 10
     - The 16-lane logic was larger than its flow budget.
     - major
     - PRBS7 and PRBS31 only, bit slip at 500 MHz, 16-bit counters.
     - The flow bench is not built yet. Yosys maps the 16-lane logic to
       about 45,500 cells, 2.5 times the budget, so the fix is not yet
       reached.
   * - 11
     - A both-ways window of exactly 127 UI checked only 120 bits.
     - minor
     - A both-ways window of at least 160 UI.
     - The lane bench counts 160 UI both ways at once and prints the bits it
       checked (prbs rows).

2. Cases from a second reading of the plan
==========================================

The second reading found the cases below. Each was run where a short
simulation could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Case
     - Fix
     - Run and result
   * - S1
     - With plain AC coupling (20 ns), a long run of far zeros decays at the
       CTLE input, and random data wanders by about 7 mV rms.
     - The CTLE input network carries DC through resistors matched to its
       coupling capacitors (equal RC in every branch), so its transfer is flat
       from DC and nothing wanders.
     - ``make ctle-cases`` (``benches/blocks/ctle_longrun.cir``): 1024 far
       zeros after PRBS7 droop by 0.10 mV of 131 mV at tt and 0.2 mV at
       ss_hot.
   * - S2
     - AC coupling passes the 333 mV local common-mode swing to the CTLE gates,
       so the pair leaves saturation and its gain moves with the local bit.
     - A third branch from an inverted copy of the local bit, weighted half of
       the line branch, cancels the local swing at each gate.
     - ``make ctle-cases`` (``benches/blocks/ctle_local.cir``): far-bit output
       changes by 0.07% between local 0 and local 1 at tt.
   * - S3
     - Training needs the far end to send PRBS, then idle, but nothing
       commands it, so echo calibration can pick arbitrary codes.
     - The logic gets a training handshake with acknowledged send and idle
       states, each with a time-out, and the far receiver trains only after
       this end's launch code is fixed.
     - Built in ``rtl/engine.sv`` as a sideband request and acknowledge
       pair with IDLE, SEND, ALIGN, TRAIN and DONE commands. The logic
       bench's case with a far end that never acknowledges ends every step
       that needs it with a time-out status.
   * - S4
     - The far pad's 150 fF reflects a local edge back to the near pad at
       about 5.5 UI, more than the 5 mV in the echo budget.
     - A second replica tap driven by the local bits delayed by five and six
       UI, with its own trim.
     - ``make reflection`` (channel model): the reflection peaks at -9.5 mV
       at the near pad, 344 ps (5.5 UI) after the edge, so the case holds.
       The second tap is not built yet (pending, echo_second_tap).

3. Recorded block results
=========================

These results come from the block testbenches in ``benches/blocks`` on the
schematic, at the corner named.

The CTLE run (``make ctle``, ``benches/blocks/rx_ctle.cir``) gives the gain
from pad minus ref to outp minus outn at peak code 2. Every row was run on
the netlist with the ``mid`` pin (``make ctle CORNER=...``).

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain
     - 8 GHz gain
     - Peaking
     - Output common mode
   * - tt
     - 0.678
     - 1.645
     - 7.70 dB
     - 0.465 V
   * - ss_hot
     - 0.620
     - 1.402
     - 7.09 dB
     - 0.456 V
   * - ss_cold
     - 0.729
     - 1.782
     - 7.77 dB
     - 0.475 V
   * - ff_cold
     - 0.703
     - 1.701
     - 7.67 dB
     - 0.469 V

The serializer run (``make serializer``, ``benches/blocks/tx_serializer.cir``
and ``tx_serializer_late.cir``) checks 64 bits of PRBS7 through the 8:1 path
and gives the setup and hold margin of each of the four streams at the 4:1
mux. The lag is the delay of tck2 behind ck2, which spans the launch codes.
The ss_hot and ff_cold rows came from copies of the testbench with the lag
changed and are not make targets.

.. list-table::
   :header-rows: 1

   * - Corner, lag
     - Errors
     - Setup (4 streams)
     - Hold (4 streams)
   * - tt, 85 ps
     - 0
     - 106.0 to 106.3 ps
     - 81.9 to 82.1 ps
   * - tt, 182 ps
     - 0
     - 105.5 to 106.3 ps
     - 81.9 to 82.4 ps
   * - ss_hot, 276 ps
     - 0
     - 94.7 to 98.6 ps
     - 90.3 to 90.6 ps
   * - ff_cold, 59 ps
     - 0
     - 110.2 to 110.9 ps
     - 76.8 to 77.2 ps

The hold margin at ff_cold is below the 90 ps that the fix aimed at, while
setup keeps about 30 ps in hand there. Delaying the retimed outputs by a few
picoseconds would balance the two, and has not been done.

4. Findings on the first lane
=============================

The first lane was reviewed by reading its netlists and generators and by
timed segments and short runs of its decks. The table gives each finding
with the fix now built, or the reason it is still open, and the run that
covers it. L5 and C3 are closed by the dac and offset benches, L7 by the duty
bench, and C1 by the interpolating TX clock buffer of section 6. L4 is
measured by the echo bench and stays open with the echo row, and L8 stays open
with the TX width row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - rck_180 and rck_270 were complements of the interpolators' falling
       edges and sat 27 to 29 ps late at ss_hot.
     - critical
     - The rotator interpolates 8 GHz phases in two identical interpolators
       (clk8, clk8b) and a second clk_divider makes rck_0 to rck_270, so every
       phase comes from the same kind of edge through identical circuits.
     - Own row rotator_quadrature (bench ``quadrature``) at every corner,
       and the inbound PRBS rows at every corner.
   * - L2
     - Input ramps as long as the phase spacing gave uneven steps (3.23 ps
       largest, 12.2 ps INL at tt).
     - major
     - Ramps set by two RC sections after strong drivers, graded slices.
     - Nominal 128-code sweeps at every corner (section 5), and the rotator
       bench (nominal and 4 seeds, 128 codes) at ss_hot and ss_cold: largest
       step 2.81 and 2.71 ps, monotonic. It runs outside CI for its CPU
       time (pending).
   * - L3
     - The lane cost 55 to 61 CPU minutes a corner.
     - critical
     - KLU, a 2 ps maximum step with a 1 ps retry, bench flip-flops without
       extracted parasitics, decoding of rotator and DAC codes moved to the
       logic (4,013 to 2,580 lane devices), no search run.
     - The README's CPU table. The lane still takes about 40 CPU minutes a
       corner against 20 (pending, lane_cpu_budget).
   * - L4
     - ref lags the pad once the real CTLE loads it.
     - critical
     - The replica testbench now holds the real rx_ctle: ref lags the pad by
       +1.25/+2.29 ps (rise/fall) at tt, +1.91/+3.45 ps at ss_hot, +1.93/+3.37
       ps at ss_cold and +0.85/+1.60 ps at ff_cold. The replica and ladder at
       one fifth scale (130 ohm on ref) brought the skew within 0.9 ps at
       every corner, but the echo bench read 39.4, 35.4, 42.2 and 60.6 mV
       with it against 40.9, 34.7, 36.5 and 116.0 mV without, so it was not
       taken. A fit of the echo bench's samples against the local bits shows
       a low-frequency under-cancellation (cursors 0 to 4, 25 to 33 mV
       together) that the trained step and tail codes leave, and -7 to -8 mV
       of far-pad reflection at cursor 5. The second replica tap would
       remove only the latter, so it is not built, and the delay trim waits
       for the under-cancellation fix. Open.
     - echo_residue (pending), bench ``echo`` outside CI
       (``make echo-bench``).
   * - L5
     - The DAC's unit sources ran in weak inversion and carries could go
       backwards over seeds.
     - critical
     - Rebuilt with a shared eight-way splitter on the segment that switches
       on next, sources of gm/Id 10 at ss_cold, decoding in the logic.
     - The dac bench, 8 seeds at every corner: range 80.3 to 108.8 mV,
       largest step 1.17 to 1.48 mV, monotonic (datasheet section 9). Two
       further changes came with it: idle segments held near vdd by a 1-fin
       dump device, and four-high unit sources, after the two-high sources
       gave a 2.17 mV carry step at tt with one seed. The planted fault
       ``dac_full_switch_drain`` is caught at tt.
   * - L6
     - A supply difference between the dies puts a DC offset at the
       comparators that gate-short calibration cannot see.
     - major
     - Offset calibration with cal off and both ends idling at mid.
     - Logic bench case with the two ends on supplies 5% apart.
   * - L7
     - The duty detector has no offset cancellation.
     - major
     - Sized rather than chopped: the detector's input pair has 128 fins
       (3.1 mV sigma) behind the 12 kohm filters, so it loads neither clock,
       and it is clocked from d8n so that it samples the filtered ripple near
       its peak. Chopping would have left one dcc step of quantisation and
       needed a register field, RTL and model changes.
     - Own row duty_residue (bench ``duty``, 4 seeds at ss_hot and ss_cold,
       2 ps): 0.51 and 0.44 ps, against 2.02 and 9.53 ps with the 2-fin
       pair (datasheet section 8).
   * - L8
     - Five 1-fin delay lines set the TX phases.
     - major
     - The delay lines are replaced by an interpolation of the divider's
       4 GHz quadrature (section 6). Before that, the glitch bench found that the
       binary launch register took intermediate codes when skewed pins
       straddled tck2 (13, 27, 16 and 4 clock faults); the launch pins now
       carry the Gray code from a register of their own and the engine walks
       every change one code at a time.
     - The glitch bench: 0, 7, 0 and 0 faults at tt, ss_hot, ss_cold and
       ff_cold with the delay lines, and 0 at every corner with the
       interpolating buffer of section 6. The TX mismatch run (bench
       ``txwidth``, 4 seeds) gives a UI width spread of 26.7 and 16.7 ps at
       ss_hot and ss_cold against 6.25 ps, set mostly by pulse-width
       distortion and the divider's quadrature (T1, T2). Open.
   * - L9
     - Records disagreed with the design.
     - minor
     - The window is 160 UI in section 1, the skin-term cause is corrected
       in ``doc/failures.rst``, the CTLE corner figures of section 3 were run
       again, and the rotator benches measure all four outputs.
     - This record.
   * - L10
     - The lane bench killed its own decks at a 3600 s time-out on a busy
       machine.
     - critical
     - No time-out in seconds inside any bench. Limits are counts.
     - The whole CI on a clean clone.
   * - C1
     - A launch delay line at 8 GHz stops the clock at the slow corners.
     - critical
     - The launch trim interpolates two phases of the 4 GHz quadrature that
       are exactly 1 UI apart, so its span is 56.1 to 57.8 ps at every
       corner (section 6).
     - clock_glitches: 0 faults at every corner in the glitch bench.
   * - C2
     - A single-stage RC polyphase breaks the rotator step at the slow
       corners.
     - critical
     - Two-stage polyphase with a filtered drive (section 5).
     - rotator_quadrature at every corner, rotator rows (pending).
   * - C3
     - Calibrating at mid shifted the CTLE common mode by VDD/8.
     - major
     - rx_ctle takes ``mid``, and its local branch is split in halves held
       high and low while mid is asserted. The worst calibration error
       against the mission threshold fell from 9.45 mV to 0.40 mV over the
       four corners with 3-sigma devices.
     - ``make ctle`` at every corner, and the offset bench at tt: 16 seeds,
       trimmed offset at most 1.94 mV with the local PRBS running, and the
       mission mean 2.07 to 2.19 mV from the calibration input for every
       seed.
   * - C4
     - A 128-code rotator table cannot fit the lane's CPU budget.
     - major
     - The model's rotator table sweeps one 8 GHz turn in one stepped
       transient, every fourth code measured and the thermometer steps
       between them interpolated. Only the rotator sweep covers all 128.
     - The model bench's block-run CPU figures.

5. Review of the rebuilt rotator
================================

Before the rotator was rebuilt, its proposal (two-stage RC polyphase on
d8p and d8n, two 16-slice interpolators clk8 and clk8b, a second
clk_divider, code latches) was read by a reviewer who had no part in it,
with short runs of the existing blocks. The table gives each fault shown
and what the design did about it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The polyphase's 310 ohm load at 8 GHz pulled d8p to 0.18 to 0.39 V at
       tt, which the TX divider and the duty detector share.
     - critical
     - 2-fin taps on d8p and d8n into the rotator's own drivers. d8p still
       swings nearly rail to rail, and the TX ck4 quadrature stays within
       0.30 ps at every corner.
     - ``quadrature`` bench (prints d8p levels and the TX quadrature).
   * - F2
     - A square drive gave 20% second and third harmonics at the polyphase
       outputs, and quadrants of 26.7 and 35.8 ps at ss_hot.
     - critical
     - A filtered drive, poles moved to 1.07 and 1.43 times 8 GHz, and an RC
       filter on each output. Quarters at the slice inputs are 29.3 to 33.2
       ps at tt and 30.9 to 31.6 ps at ss_cold, so the fix is partial.
     - Nominal sweeps (section 5 of the datasheet), rotator_quadrature.
   * - F3
     - No inverter sizing gives 62.5 ps ramps at every corner (3 times spread).
     - major
     - Ramps set by RC sections after strong drivers, and ff_cold in every
       sweep (largest nominal step 3.10 ps there).
     - Nominal sweeps at every corner.
   * - F4
     - 1-fin slices leave no step margin under mismatch.
     - major
     - Slices of 4 to 7 fins. A 4-seed check at ss_hot still gave 3.37 and
       3.65 ps steps and one seed that lost clk8b edges, because the ramp
       and mix-node levels depend on duty and device balance. Open.
     - rotator bench with seeds (pending).
   * - F5
     - Eight code steps change a select and a thermometer bit together.
     - minor
     - The logic loads the thermometer first and the selects in a second
       load two cycles later (``rtl/lane.sv``).
     - The glitch bench (pending).
   * - F6
     - The power estimate left out the polyphase drive.
     - minor
     - Measured inside the rotator: 1.00 mW at tt for the rotator, 1.06 mW
       with the second divider.
     - The lane's energy row.
   * - F7
     - Codes c and c + 64 share their pins, and the RX divider's start state
       adds 0 or 125 ps.
     - minor
     - The model's phase comparison tries both divider states, and the bit
       comparison searches the word order.
     - model_phase and model_agreement at every corner.

6. Review of the TX clock buffer's departure from the plan
==========================================================

The plan places the launch trim ahead of a TX copy of the dividers, selecting
or interpolating 8 GHz phases. The built block keeps its pins and interpolates
the shared divider's 4 GHz quadrature instead: ck4_k and ck4_(k+90) are exactly
1 UI apart at every corner, so the span is set by the clock. A TX copy of the
divider would start in any of four states against the shared ck2, which is
the logic's word clock, and tck2 is now ck2 resampled on tck_90 and
complemented on tck_0, so the word hand-off keeps a fixed relation. Each phase
has one RC ramp (6-fin driver, 6 kohm, 8 fF), a mixer of eight tristate slices
(4-4-3-2-2-3-4-5 fins, code k moving slices 1 to k to the later phase), a
squaring stage and an 8-fin driver, with 4-fin cross-coupled pairs holding
each phase with its complement (430 devices, against 372 for the delay lines).

This departure was drawn and simulated before its review, not after, so the
review below came late. One reviewer who had no part in it read the plan,
the generator, the netlists and the benches, and made six short runs of the
width deck at ss_hot, ss_cold and tt (nominal, a 11001100 pattern, and one
seed in the buffer or the divider alone). The verdict was to accept it with
the fixes below. It keeps what the plan's row and findings L8 and C1 require
(a span set by the clock, no delay line at 8 GHz, no runt on a one-code step,
and a pooled UI width sigma of 3.9 ps at ss_hot over four seeds against 5.9
to 9.6 ps for the delay lines), and the plan's version would carry the two
main causes of the failing width row as well.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ss_hot with nominal devices the pad's rising edges come 78.2 ps
       after the clock edge that opens their mux window and the falling
       edges 69.7 ps after it (mux node 19.0 against 12.7 ps, driver 37.3
       against 32.8 ps), so with 10101010 the high bits are 54.7 ps and the
       low bits 70.3 ps while the tck phases are within 0.6 ps of
       quadrature. The width spread without mismatch is 15.9 ps at ss_hot,
       8.0 ps at ss_cold and 7.8 ps at tt.
     - major
     - Balance the mux's PMOS three-stack against its NMOS stack and the
       driver's rise against its fall, or add a distortion trim in the
       predriver; report the mean high and low widths apart from the
       spread. Open.
     - txwidth with the 10101010 and 11001100 patterns at ss_hot and
       ss_cold.
   * - T2
     - With one mismatch seed in the divider alone at ss_hot the ck4 rising
       edges are 66.6, 60.8, 65.7 and 56.9 ps apart. The TX phases copy
       this spacing, and the pad's width spread is 28.1 ps from the divider
       alone.
     - major
     - Size the divider's clocked devices and first buffers for quadrature
       mismatch, or place a quadrature trim on the TX phases. Open.
     - A seeded divider quadrature figure, and txwidth with 4 seeds.
   * - T3
     - With one seed in the TX clock buffer alone at ss_hot the tck spacings
       are 59.6 to 66.4 ps against 61.9 to 63.1 ps nominal, and the pad
       widths move by 3.0 ps rms. At ss_cold the ramps swing only 0.17 to
       0.49 V with 2.7 mV/ps at mid, so each mV of mixer offset costs about
       0.37 ps.
     - major
     - Larger mixer slices, squarer and ramp driver, or a steeper ramp at
       the mixer, sized to a stated budget for each phase. Open.
     - txwidth with mismatch in the TX clock buffer alone.
   * - T4
     - Launch steps are 5.6 to 11.0 ps against 7.8 ps ideal, and the gap
       across the wrap (4.7 to 6.4 ps) is not measured.
     - minor
     - Resize the end slices, and print the largest gap around the whole
       UI. Open.
     - The tx_clock_buffer block testbench at every corner.
   * - T5
     - Reset moves the launch code to 0 from any code in one step. By
       calculation a 7 to 0 jump shortens one tck half period by up to
       about 56 ps, and the block testbench no longer has multi-code jumps.
     - minor
     - A 7 to 0 jump case in the glitch bench, which must show no runt.
       Open.
     - The glitch bench at ss_hot and ss_cold.
   * - T6
     - None found. At ss_hot tck_90 samples ck2 111 to 167 ps after its
       rise with ck2 high for 252 ps, and the word clock rises 222 to 279 ps
       after ck2.
     - minor
     - Print the ck2 sample margin at every corner and code.
     - The tx_clock_buffer block testbench and the lane bench.


7. Review of the shaped replica before its design
=================================================

The flat replica leaves the line's own response in the echo (finding R1), so
ref is shaped to it: a constant-conductance step trim, an opposing fast term
and an in-phase slow term on ref through capacitors, each with a gain and a
time-constant field, a transition tap on the local bit 5 and 6 UI late from
the serializer's word domain, and separate rise and fall delay trims. The
proposal was read by one reviewer who had no part in it, with hand
calculations and short runs of the project's line model (no transistor
run). The first reading rejected it (E1 to E9). A revision was read again
by a second reviewer, also with no part in it, who accepted it with the
fixes N1 to N6, and those were taken into the proposal before any netlist
was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A capacitor-coupled term still loads ref on its own time scale, so a
       branch of conductance G_b with its slices at level s adds
       (G_b/G)(s - S), not a term proportional to the code. The proposed
       slow term reached -0.065 to +0.048 of the source against R1's +0.04
       to +0.08.
     - critical
     - Sizing from (G_b/G)(s - S) at the step code, a fixed group of slow
       slices that always follows the data and 15 trimmed units.
     - Replica testbench at every corner, echo_residue.
   * - E2
     - A model that scales a term by its gain code misses the affine part
       (15 to 20 mV in a proxy at the reset code) and the 1.37 times change
       of every term over the step range.
     - critical
     - The model takes each term as (G_b/G)(s - S) h(t), with G and S from
       the step rows and h once a time code, the tail carried past 64 UI
       analytically, and one unfitted transistor check at 1.5 mV (N5).
     - model_echo_agreement, the model's tests.
   * - E3
     - Corners scale the terms' R and C by 0.72 to 1.32 while the line does
       not, so at ff_cold no fast time code reached the line's 120 ps.
     - major
     - 3-bit time fields, about 70 to 210 ps and 0.45 to 1.9 ns nominal.
     - Replica testbench at ff_cold and ss_hot.
   * - E4
     - Half a code of each field cost 6.6 mV in all at the CTLE output.
     - major
     - 4-bit gain fields, step legs of at most 0.006 of the source.
     - echo_residue.
   * - E5
     - The far pad's reflection is a transition response (-0.0136 and
       +0.0092 of the source at cursors 5 and 6), and a tap that skips the
       driver's stages leads the pad by about 24 ps.
     - major
     - A transition tap through a copy of the replica's input path, its
       delay within 0.1 UI of the replica's (N3).
     - Replica testbench, tap delay at ss_hot and ff_cold.
   * - E6
     - One delay trim left 1.0 to 1.1 ps between rising and falling edges.
     - minor
     - Separate rise and fall trims, searched in every pass.
     - Replica testbench skew at every corner.
   * - E7
     - A late bit from one extra latch is 1 UI late, and the only flop edge
       that gives 5 UI shuts its own mux window.
     - minor
     - The late bits built in the word domain, a word register and copies
       of the 8:4 selection, latches and 4:1 mux.
     - Glitch bench.
   * - E8
     - Every code's change at ref measured for 64 UI costs 9 to 40 CPU
       minutes a corner, repeated by ten runs of the CI.
     - critical
     - About 32 single-edge windows composed in the model.
     - The model's printed CPU against the budget table.
   * - E9
     - The coarse and fine scan never visits the top code of a 2 or 3-bit
       field, and a code-by-code scan grows training about threefold.
     - major
     - Fields of 3 bits or fewer code by code, the second pass within one
       code.
     - Logic cases, logic bench CPU.
   * - N1
     - With a fixed fast group, -0.05 at step 0.66 and -0.14 at step 0.50
       can't both be reached.
     - minor
     - No fixed fast group, G_f about 0.61 mS for R1's -0.076 to -0.107.
     - Replica testbench.
   * - N2
     - 31 steps of at most 0.006 can't span 0.22.
     - minor
     - Constant-conductance step legs over 0.49 to 0.67.
     - Replica testbench.
   * - N4
     - The serializer's late path and the larger replica grow the lane by
       20 to 25%, about 33 CPU minutes a corner at ff_cold.
     - major
     - Device counts and CPU entered in the budget table, a missed share
       listed as pending.
     - The lane's printed CPU.
   * - N6
     - About 34 slices hung on the replica's data nodes double their load
       and move ref's delay by several ps.
     - minor
     - Slices driven from their own buffers, slow switches near 75 ohm.
     - Replica testbench skew.

8. Findings on the corners work and their coverage
==================================================

The findings R1 to R13 on the corners work were taken as follows. The run or
test named in the last column is the one that covers each, and a row still
missed stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Finding
     - Fix taken
     - Covered by
   * - R1
     - The flat replica can't follow the line's input impedance (62.5 ohm
       at DC, 71 to 77 ohm from 0.1 to 1 GHz, 56 to 58 ohm above 2 GHz).
     - The shaped replica of section 7, with a step range of 0.498 to 0.676
       of the source, fast and slow terms, a transition tap and rise and
       fall skew trims.
     - The replica testbench at every corner (datasheet section 5.1) and
       echo_residue in the lane deck at every corner, still missed after
       its third attempt (pending list).
   * - R2
     - The model's echo at the sampling instants was 10 mV smaller than
       the transistors'.
     - Echo rows of 66 UI at the reference codes through the serializer's
       own mux and predrivers, rise and fall apart, every field's change at
       ref measured at its ends, middle and reference code in small decks
       and mapped through a measured ref step, and a table shorter than 64
       UI refused.
     - The own row model_echo_agreement (3 mV) at every corner, missed at
       5.9 mV at tt and 8.7 mV at ss_cold (pending list), and the model's
       tests of the cut-short table and the held-out code.
   * - R3
     - The model bench quoted the eye at codes that the lane never uses.
     - The model bench trains with the logic on its model as the lane bench
       does and quotes eye_height and eye_width at the trained codes, the
       best-code eye beside them.
     - eye_height, eye_width and eye_width_stretch; eye_width is missed at
       ss_cold at the trained codes (pending list).
   * - R4
     - Every lane reset to the same PRBS word.
     - Lane n starts 8n bits along PRBS7, its PRBS31 seed comes from a hash
       of n, and every entry into a PRBS mode reloads the seed.
     - The logic bench's seeds case (no two lanes' first 64 bits match,
       aligned or up to 2 UI apart), and a model test with neighbours
       sending the victim's bits at -1, 0 and +1 UI.
   * - R5
     - The tail search skipped codes and never returned to the step.
     - Each replica field searched on its own, fields of 3 bits or fewer
       code by code, every field again within one code while any moves (at
       most three passes), launch again at the trimmed codes; rot is now
       trained with this end's transmitter at mid.
     - The logic bench's off_grid and no_tap cases.
   * - R6
     - Pulse-width distortion at the pad from the driver's NOR stage and
       the mux pull-up.
     - NOR NMOS 12 fins, mux PMOS 7 fins, the replica's input stage 6 fins.
       High and low bits of 62.7 and 62.1 ps at ss_hot, nominal, launch 4
       (own deck, schematic).
     - The txwidth bench, which stops in its table deck this round
       (tx_ui_width_spread on the pending list).
   * - R7
     - Mismatch in each TX clock block alone breaks the width row.
     - Per-boundary delay trims and a distortion trim in tx_clock_buffer,
       the detector of section 9 and the logic's width step with a status
       bit, run before echo calibration and again at its launch code. No
       TX divider of its own.
     - The logic bench's tx_width and failing-width cases (the synthetic
       model's codes within one code of the known answer); the txwidth
       bench on 4 seeds, not yet giving a figure.
   * - R8
     - The TX clock buffer's ramps were slower than their RC.
     - 3 kohm ramp resistors for the 100 fins of slice gate on each ramp.
     - The glitch bench (0 faults at tt, ss_hot and ff_cold) and the
       txwidth bench.
   * - R9
     - 10101010 hides data-dependent timing.
     - The txwidth bench adds 128 UI of PRBS7 and the own row
       tx_edge_phase_spread. The mux node was not made lighter.
     - tx_edge_phase_spread, not yet measured (pending list).
   * - R10
     - Size reasons that the devices don't match.
     - The comments of tx_driver's NOR devices, clk_dcc and clk_divider
       state their loads. The NAND half's gate edges, the output devices'
       resistance, and every trim capacitor and stage of tx_clock_buffer
       were then measured at tt and ss_hot and their comments set to the
       measured figures, with no device changed (the NAND half's gate
       rises in 25.7 ps at ss_hot, not 8 ps).
     - Block testbenches of tx_driver and tx_clock_buffer at tt and ss_hot
       (schematic, one run a code of every trim field).
   * - R11
     - The CPU records were stale.
     - The README's CPU table is taken from the last whole CI run.
     - The README's CPU section and the budget rows of the pending list.
   * - R12
     - The rotator bench swept the same 64 pin settings twice.
     - One turn and the wrap on each output, each output's 128 positions
       from its own turn, seams from its own wrap windows, a sine-driven
       forwarded clock, trapezoidal at 2 ps; the quadrature and glitch
       benches on the trapezoidal rule at 2 ps where it measured closer to
       a 0.5 ps gear reference (doc/failures.rst, section 9).
     - The four rotator rows inside CI, and a test of the one-turn
       derivation against a two-turn sweep on mismatch seed 4 at ss_hot
       (steps within 0.071 ps, positions within 0.153 ps).
   * - R13
     - Results tables quoted netlists no longer shipped.
     - Retaken from the clean-clone CI of 56395be, which matched every design
       figure recorded from 866e9da; figures without such a run withdrawn.
     - That CI run.

9. Review of the TX width trims before their design
===================================================

The plan's TX width trim (section 12 of the plan) was first written as a
proposal: per-boundary delay trims of the four TX clock phases in
``tx_clock_buffer`` (each moving the UI boundary in front of one mux window
for both data polarities), a distortion trim in the serializer's
predriver, and a new detector, ``tx_width_detector``, that compares the
pad's mean through a two-pole RC filter with a reference set by the logic.
The logic reads the mean of six calibration words (0x55, 0xAA, 0x33, 0xCC,
0x66, 0x99) as the reference code where the detector flips. The differences
of those codes fix every UI width up to a common shift and the distortion,
and cancel the detector's offset and the far die's mid level.

One reviewer with no part in the proposal read it, the interface and the
committed netlists before any trim was drawn, and nothing was simulated for
the review. The verdict was accept with named fixes. The pattern algebra,
the sign table and the proposal's figures were found right. The table gives
the findings and what was taken.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - No.
     - Finding
     - Taken as
   * - W1
     - A transistor replay of one closed-loop calibration costs about 3
       CPU hours a seed and corner against the txwidth bench's 8 minutes.
     - The bench measures each seed's pad means and trim effects in short
       transistor windows, runs the logic's search on that table, and
       simulates the found codes in transistors. The detector's closed loop
       runs on transistors once, in its block testbench.
   * - W2
     - The trims sit after the launch mixer, so codes found at one launch
       code do not hold at another.
     - The bench finds codes at each launch code and measures each with its
       own, as the engine does when it repeats the width step at echo
       calibration's launch code. No separate TX divider was built.
   * - W3
     - Reference and trim quantization with ripple used 5.2 ps of the 6.25
       ps before mismatch.
     - Finer boundary steps and reference code, with a residual budget.
   * - W4
     - Switched legs in the tck drivers would weaken them threefold and move
       a second boundary through their drain load.
     - Binary switched capacitors on a delay stage ahead of a strong driver,
       with separate rise and fall paths.
   * - W5
     - The distortion trim's range missed its one-sided need of about +6.4
       ps.
     - At least +7 ps of high-bit lengthening above reset at both slow
       corners.
   * - W6
     - The comparator's kick was not common to both inputs.
     - The reference passes through an RC identical to the pad's filter.
   * - W7
     - The mean reads area, the row reads crossings.
     - The bench prints the distortion from both at the slow corners.
   * - W8
     - The far end's pattern, the detector's clock domain and the line's
       slow settling were unstated.
     - The far end holds mid through every pattern, the detector bit passes
       a synchronizer, and the settling is measured once in the lane deck.
   * - W9
     - About 200 devices in the lane deck and 30 register bits a lane.
     - One reference bus shared by every lane, and the devices and CPU are
       counted.
   * - W10
     - The engine, the generators and the interface had drifted apart, and a
       word-periodic width error can't be seen by nibble-periodic words.
     - One interface for all three, a logic case in which the width step
       fails, and every UI index's width printed by the bench.

What was built after the review differs from its fixes in three places.
The distortion trim sits on the TX clock buffer's fall lines rather than
in the predriver, because the model traces the predriver from the
netlist. The boundary trims have 5 bits and the reference 9 bits (about
0.5 mV a code). The 5-bit capacitor values were last changed without a
rerun, and the txwidth bench stops in its table deck at an end code of
the trims, so no figure of the trimmed widths exists yet (W3, W5 and W7
are unmeasured).

10. Review of an offset trim in the echo state
==============================================

The offset bench misses its 10 mV row (11.33 mV at tt), because the
replica's mean at the CTLE output in the PRBS state sits up to about
9.75 mV from the idle level at which the trims are found. A proposal added
a second offset pass to training, after echo calibration and the second
width step: the far end idle at mid, this end sending PRBS7 through the
trained replica, each search first within 8 codes of the first pass's
trim. The first pass stayed, because rotator training and the DAC flip
searches need comparators near their trim, and the offset bench would trim
and read at the mission mean of its front-end run.

One reviewer with no part in the proposal read it, the engine, the offset
bench, the model's logic-facing figures and the pending list, and checked
the model tables of the current netlists with short scripts. Nothing was
simulated in transistors. The verdict was that the proposal can go ahead
only once E1 to E3 are fixed, and the proposal was not designed. The
offset row stays on the pending list (offset_trimmed).

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - No.
     - Finding
     - Taken as
   * - E1
     - Status bits and the next-lane and next-step branches follow the
       current step, so a second pass run as the offset step sends lanes
       1 to 15 back to the idle search and the sequence loops through rot
       and width without end. The one-lane logic bench would show it only
       as an overrun.
     - Not designed. A second pass needs states and a flag of its own and
       a case with at least two lanes.
   * - E2
     - The no-crossing flag is set by any search without a crossing and
       cleared only at start, so a miss inside the 8-code window flags a
       comparator whose full-range retry crosses. The model's echo-state
       crossing at ff_cold lies at trims 20 and 21 against 31 and 32.
     - Not designed. The flag must follow the full-range search, and the
       second pass must clear the first pass's flags.
   * - E3
     - The lane deck takes its trims from the logic trained on the model.
       The model's echo-state median at the trained codes is -12.7, -2.2,
       -3.6 and -24.9 mV at tt, ss_hot, ss_cold and ff_cold, against the
       lane's own mean of -8.1, -6.6, -8.5 and -4.0 mV, so second-pass
       trims would put the lane's threshold 4.4 to 20.9 mV from its own
       echo-state mean, five times today's 4.0 mV at ff_cold, and no row
       would see it.
     - Not designed. The model's echo residue must first agree with the
       lane's in its median as well as its peak (model_echo_agreement),
       and the lane bench would print each comparator's threshold against
       its own echo-state median.
   * - E4
     - The logic's ones count crosses half at the median of the residue,
       the bench's calibration input would be its mean (0.3 to 0.8 mV
       apart on the model).
     - For a later design: the bench trims at the median of its 127
       samples and prints the mean beside it.
   * - E5
     - The synthetic receivers have no residue at the trained instants,
       so the logic bench would not see a second pass, and its offset
       judgement expects zero static offset.
     - For a later design: synthetic cases with a residue mean near 10 mV
       and one beyond 8 codes, judged against the echo-state crossing.
   * - E6
     - On the model, second-pass trims move the ss_hot eye width from
       0.504 to 0.492 UI, below the stretch width.
     - Recorded. The binding width row holds.
