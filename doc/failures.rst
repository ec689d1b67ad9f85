=====================================
Gemtwin design failures and their fixes
=====================================

Each entry gives a failure met while the lane was designed, its cause and its
fix. Entries are grouped by block, in the order of the signal path.

1. Channel
==========

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model gave 7.5 dB at 8 GHz, not 7.0 dB.
     - The plan's 2.9 ohm/mm does not give 7.0 dB with any skin term. The
       causal term, (1 + j) sqrt(f), gives 7.50 dB and a purely resistive
       term of the same resistance 8.00 dB, so the causal term loses less
       than a resistive one, not more.
     - The skin resistance is 2.63 ohm/mm at 8 GHz, which gives the
       specification's 7.0 dB with the causal term.
   * - S11 of the ladder reached -8 dB at 10 GHz.
     - Four lumped loss groups were large series discontinuities.
     - The loss is spread over 16 groups, which moves their in-phase
       reflection above 40 GHz.
   * - The ladder lagged the line by 26 degrees at 17.5 GHz.
     - Dispersion of 24 lumped LC sections.
     - 48 sections, 9 degrees at 20 GHz.
   * - The model's step and NEXT were distorted.
     - The step was longer than the 4 ns FFT window and wrapped around.
     - An 8 ns window with a 3 ns step pulse.
   * - The model took 20 s a call.
     - A matrix exponential at every frequency.
     - An exact modal solution, valid because the dielectric is homogeneous.

2. Forwarded clock path
=======================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - d8p came out in the wrong phase.
     - The d8p driver was gated from the d8n side's trim node.
     - Each driver is gated from its own side.
   * - Duty code 8 was half a step off centre.
     - Seven pull-up legs against eight pull-down legs.
     - A fixed, always-on leg on each side.
   * - Singular matrix at the operating point.
     - Dummy MOS capacitors had every terminal on one rail.
     - 4-fin dummy inverters.
   * - The receiver's duty drifted for nanoseconds after start.
     - 60 fF coupling with 40 kohm feedback was too slow.
     - 25 fF and 30 kohm, which settle in about 1 ns at a gain near 3.5.
   * - The duty detector misread code 8.
     - Its dominant pole of 1.3 ns had not settled in the testbench window.
     - 12 kohm filter resistors.
   * - Rotator input ramps never reached the rails.
     - 64 slice gates and the spine on 2-fin muxes.
     - 3-fin muxes.
   * - The rotator delay jumped 25 ps between weights 8 and 12.
     - Without a load on the mix node the slices fought as a ratioed
       inverter.
     - 25 fF integrating capacitance on each mix node. The remaining step
       spread (0.7 to 3.2 ps at tt) comes from the same effect and is open.

3. Transmit path
================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The driver showed 55 ohm at vdd/2.
     - The NMOS was sized at small drain voltage.
     - 275 ohm slice resistors with 52 and 70 fin devices, 50.3 and 50.6 ohm
       at tt.
   * - A neutral tail code still pulled ref 8 mV low for 120 ps.
     - With both injectors static the tail capacitor loaded ref.
     - At the neutral code one injector follows the local bit.
   * - The replica's rising edge was 3.7 ps late.
     - Its input inverter's PMOS was relatively weaker than the driver's.
     - 3 fins, which gives -1.2 ps.
   * - In the lane, ref lagged the pad on every local edge.
     - The replica carried 12 fF on ref for a CTLE load assumed at 5 fF,
       while the CTLE's input network presents 15 fF.
     - 3 fF on ref, so ref sees about 21 fF on 200 ohm like the pad's
       165 fF on 25 ohm.

4. Receive path
===============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first CTLE peaked only 2 to 5 dB.
     - Switched degeneration capacitors kept the degeneration high at 8 GHz
       through their switch resistance.
     - A fixed 200 fF capacitor, with the peak code switching shunts across
       the degeneration resistor.
   * - Local edges put 300 to 400 mV of common-mode glitch on the CTLE gates.
     - A single 4-fin inverter drove the cancellation branch with a 30 ps
       tail.
     - A 4, 16, 64 fin buffer.
   * - The line tap drooped at high frequency.
     - The pair's gate and Miller capacitance made the branch to the rail too
       large.
     - Branches of 32 and 16 fF with 5 fF to the rail.
   * - The DAC read a false non-monotonic step at segment carries.
     - The steered sources' drains take about 150 ps to settle.
     - The testbench holds carry codes for 400 ps.
   * - The comparator had about 3 mV of hysteresis.
     - The NAND latch loaded outp and outn differently by its held state.
     - Two inverters on each side between the StrongARM and the latch.
   * - The trim was non-monotonic at the 31 to 32 step.
     - 1-fin drivers of the 32-fin varactors bounced during evaluation.
     - 8, 4 and 2 fin drivers for trim bits 5, 4 and 3.

5. Lane testbench
=================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The lane's operating point did not converge in five minutes.
     - Dividers and latches give the DC solver no unique answer.
     - The lane powers up from rest with ``uic`` and a 100 ps supply ramp,
       and idles at mid level until data starts.
   * - A lane run cost 18 CPU s a UI.
     - Each kit flip-flop carries about 400 extracted R and C nodes, and the
       retimer used 25 of them (26,700 equations in all).
     - The retimer uses its own flip-flops, and the bench samples rxd
       directly with the 8:32 stage's load capacitance.
   * - The lane stopped with "timestep too small" on the clock pads at tt
       and ff_cold.
     - The trapezoidal rule rang on the stiff clock-pad nodes, and the
       clock source's first edge sat at time zero, where rounding to 0.1 ps
       gave it two equal time points.
     - Gear integration in every lane deck, the clock's first edge moved one
       period later, and source break points written to 0.1 fs.
   * - Comparators 2 and 3 made sparse errors while 0 and 1 made none.
     - rck_180 and rck_270 come from the complements of the rotator's two
       interpolators and sit 9 to 14 ps later than rck_0 and rck_90 at tt
       (29 ps at ss_hot), and the comparator samples 8 ps after its clock
       crossing.
     - The lane bench places the rotator code on the widest worst-case
       opening of all four sampling instants, including the aperture. The
       rotator's complement skew is open.
