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
       and ss_cold are not built yet.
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
     - Not built yet. The lane bench finds its codes from a short run of the
       lane deck itself (section 2). The model_phase row is pending.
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
       The echo bench and the logic bench's echo calibration are not built
       yet.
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
     - Not built yet (logic bench cases).
   * - 8
     - Monotonic rows judged without mismatch could not fail.
     - major
     - Segmented DAC (5 unary MSBs, 3 binary LSBs), thermometer interpolator
       weights, and fixed-seed mismatch loops.
     - The segmented DAC and thermometer rotator are built. The dac and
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
     - Not built yet (flow bench cell count).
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
     - Not built yet. The rule is part of the logic's description and the
       case stands on the pending list (training_handshake).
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
from pad minus ref to outp minus outn at peak code 2. The tt row was made by
the committed netlist. The other corners were run on a netlist whose gate bias
was 7 mV lower and have not been run again since.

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
     - 7.7 dB
     - 0.465 V
   * - ss_hot
     - 0.620
     - 1.40
     - 7.1 dB
     - 0.456 V
   * - ss_cold
     - 0.729
     - 1.78
     - 7.8 dB
     - 0.475 V
   * - ff_cold
     - 0.703
     - 1.70
     - 7.7 dB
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
