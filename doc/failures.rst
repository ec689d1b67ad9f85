=======================================
Gemtwin design failures and their fixes
=======================================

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
       spread (0.7 to 3.2 ps at tt) came from the same effect, and the
       rotator was rebuilt on 8 GHz phases.
   * - The rebuilt rotator's outputs clk8 and clk8b never toggled.
     - The generator named them clk and clkb.
     - Renamed.
   * - One-pole RC ramps gave lopsided steps, 1.3 to 2.7 ps a code at tt.
     - RC edges are not symmetric in time, and mixing at 8 GHz is sine-like.
     - Two-pole ramps and slices graded from 7 fins at the ends of the array
       to 4 in the middle.
   * - Steps fell to 0.25 ps at the end of each quadrant at ss_hot.
     - Capacitance (6 to 16 fF) on the mixed node.
     - Removed.
   * - The four 8 GHz phases sat about 1.3 ps off quadrature.
     - Harmonics of the square drive into the polyphase.
     - A filtered drive, poles moved to 1.07 and 1.43 times 8 GHz, and an
       RC filter on each output. About 2 ps of the error is left at tt and
       ss_hot.
   * - With mismatch at ss_hot, steps reached 3.65 ps, quadrature errors 8
       to 15 ps, and one seed lost clk8b edges for 885 ps.
     - The ramps into the slices and the mixed node do not reach the rails,
       so their crossings depend on the duty of the restored squares and on
       device balance.
     - Open. Runs at ss_hot with one seed and mismatch on one group of
       devices at a time put the whole error in the duty of clk8 and clk8b
       as the RX divider sees it (rck_180 stays within 0.2 ps): mismatch
       on the restoring buffers alone gave 7.1 ps, on the muxes, ramp
       drivers, slices and output inverters 4.6 ps. The restored squares'
       duty spread from 0.432 to 0.516, and the DC-coupled 0.27 V ramps
       carried it into the mixed node (duty 0.42 to 0.75).
   * - AC coupling of each ramp into its slice gates, with the gates
       biased from their own mixed node (15 fF, 15 kohm), and an AC-coupled
       self-biased squaring stage cut the mismatch error to 2.3 to 4.7 ps
       and kept every edge, but the nominal quadrature rose to 3.83 ps at
       ss_hot and 3.49 ps at ss_cold. Not taken.
     - The slice-gate bias loop settles within a code hold only at tt, so
       the rck phase still moves 5 to 6 ps a period 500 ps after a code
       change at the slow corners.
     - Open. A slow integrator on the clk8 and clk8b duty difference, or
       restoring buffers with a duty-neutral output, are the next step.
       A shared replica bias was worse (8.5 ps), and a 30 fF, 40 kohm loop
       too slow (4.2 ps).
   * - Two rck cycles a code in the quadrature bench gave 21.8 ps at ss_hot
       (1.03 ps with three).
     - The rck phase is still settling two cycles after a large code jump.
     - Three cycles a code stay; only the settling before the first code
       was cut, from 3 to 2 ns.
   * - The divider's testbench found no operating point at ss_cold, and the
       trim testbench none at three cold crossings.
     - -40 C leakage leaves nodes nearly floating.
     - A 1 Gohm shunt on every node in both testbenches.
   * - The quadrature bench's delays jumped by 125 ps.
     - Delays were taken from the start of each code's window.
     - They are taken from the forwarded clock.
   * - The rotator bench's five 128-code sweeps cost 47 to 50 CPU minutes a
       slow corner, against 10. Open.
     - 130 windows of 1.5 rck periods each, at 12 to 14 CPU s a ns.
     - Trapezoidal at 2 ps took a third off gear at 1 ps; the bench runs
       outside CI.
   * - Gear at 2 ps moved rotator code steps by 0.28 ps, and at 5 ps by
       1.6 ps.
     - Integration error that depends on where the time grid falls
       against the rotated edge.
     - Trapezoidal at 2 ps (0.09 ps against gear at 0.5 ps).
   * - One rck period a code put edges 1.8 to 3.1 ps off.
     - Edges 31 to 94 ps after a code change have not settled.
     - 1.5 periods a code.
   * - The first step of a sweep read 2.30 ps at ss_hot, against 1.90 ps a
       turn later.
     - Still settling 2 ns after the start.
     - One lead-in window of code 0, not measured.
   * - With mismatch an ss_hot seed lost edges near the selb changes (96
       codes), and quarters reached 8 to 61 ps.
     - Mismatch in the 4-fin restoring chain and mux legs sets the duty of
       the squares and ramps.
     - Restoring stages and square inverters of 16 fins, 12 fF coupling, 16
       kohm bias, 4-fin taps, 8-fin predrivers and mux legs, 16-fin ramp
       drivers: 2.56 to 2.79 ps over one turn with the same seeds.
   * - The duty detector left 2.02 ps of duty error at ss_hot and 9.5 ps at
       ss_cold over 4 seeds (one seed pinned at dcc code 0).
     - Its 2-fin input pair has about 25 mV of offset sigma, where 1% of
       duty is 13.3 mV.
     - A 128-fin input pair (3.1 mV sigma) behind the 12 kohm filters, which
       loads neither d8p nor d8n: 0.51 ps at ss_hot, 0.44 ps at ss_cold.
   * - With a 64-fin pair clocked from d8p the duty error was 0.54 to 0.82%
       (1.03 ps) at tt.
     - The comparator sampled the filtered ripple near its low point, so it
       tripped 1 to 8 mV above 50%, and the search keeps the upper code.
     - Clocked from d8n through a 1-fin tap and a four-stage chain, so the
       trip sits 0.2 to 0.3% below 50%: 0.23% at tt.
   * - A 64-fin pair sent one ss_cold seed to code 9 (1.27 ps).
     - -10 mV of input pair mismatch plus latch and reset mismatch.
     - 128 fins: 0.44 ps.
   * - The duty bench's answers at code 15 were partial with 1.5 ns holds.
     - The detector filters settle with about 0.8 ns at tt.
     - Holds matched to each code step, checked by doubling them at ss_cold
       (same code, duty within 0.01%).
   * - The duty bench's 2 ps transient stopped at ff_cold.
     - A seed whose detector sits at its trip point.
     - One rerun at 1 ps, as the model's block runs do.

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
   * - The glitch bench counted 13, 27, 16 and 4 clock faults at tt, ss_hot,
       ss_cold and ff_cold, all TX clock pulses of 0.28 to 0.40 of their
       period after a launch code change.
     - The TX clock buffer's register takes the binary launch code on
       tck2, so a change whose pins straddle that edge holds an
       intermediate code for one cycle, and a delay drop above 10% of the
       period shortens one pulse. At ss_hot a single step (21.5 ps) is
       already enough.
     - The launch pins carry the Gray code from a register of their own,
       the decode takes Gray bits, and the engine walks every launch change
       one code at a time: 0, 7, 0 and 0 faults. The 7 left at ss_hot
       follow downward one-code steps (0.391 to 0.400 of the period) and
       wait for the TX clock rework of the plan. Open at ss_hot.
   * - Icarus refused the launch walk bench's goal list.
     - Icarus 13 does not support unpacked array parameters.
     - The goals are a packed vector.
   * - The first glitch bench cost 265 CPU s at tt.
     - Seven tck2 probe codes, 1.5 rck periods a rot event and 64 separate
       serializer gate devices as the TX clock load.
     - Two probe codes with interpolation and a check that every straddle
       met its tck2 edge, one period a rot event and lumped gates (192 s).
   * - The glitch bench failed its own period check at tt.
     - The tck2 edge in the supply ramp (a 421.6 ps interval) entered the
       period.
     - A fourth lead cycle and the mean spacing of three settled edges.
   * - rck_180 still moved a few ps a period after 1.5 ns at ss_cold (a
       236.5 ps period).
     - Too short a settling time.
     - 2 ns, as in the quadrature bench.
   * - The glitch bench saw a false missing tck_180 edge at ff_cold.
     - The bench's ck4 sources stopped one pulse before the end of the run.
     - The sources run one tck2 cycle past the stop.
   * - The launch steps of the interpolating TX clock buffer ran 3 to 23 ps
       at tt with a 61 ps span.
     - 700 ohm and 6 fF ramps were far faster than the 62.5 ps spacing of
       the phases they mix, so the mix was not linear.
     - Ramps of 6 kohm and 8 fF and tapered slices (4-4-3-2-2-3-4-5 fins):
       steps of 5.6 to 11.0 ps and a span of 56.1 to 57.8 ps at every
       corner.
   * - tck2 was lost at ss_hot.
     - ck2 was sampled on tck_180, up to about 270 ps after its edge, which
       is past its next edge.
     - ck2 is sampled on tck_90.
   * - An extra tck_90 edge (a 53 ps period) at ff_cold when the launch
       code jumped several codes.
     - Many slices changed sides within one edge.
     - Unchanged circuit. The engine walks the code one step at a time and
       one-code steps never faulted; a reset jump from 7 to 0 is still to be
       run in the glitch bench (design review, T5).
   * - The model's launch window was shorter than a tck period.
     - It ran from 280 ps after the take to 20 ps after the next take.
     - It ends 40 ps after the next take.
   * - tck2 started a cycle late at ss_cold, and the glitch probe and the
       period measurement failed.
     - tck2 started high.
     - The probe measures on later edges, five lead cycles, and the model's
       code steps start one cycle later.
   * - Alternate UIs at the pad were off by up to 12 ps at ss_hot (code 4,
       no mismatch).
     - tck was high for only 119 to 125 ps of 250, and the serializer's
       pull-up and pull-down windows open on opposite edges.
     - 4-fin cross-coupled pairs hold each phase with its complement, so
       the high time is 124.2 to 124.7 ps at every corner and code.
   * - The UI width spread at the pad was still 15.9 ps at ss_hot with no
       mismatch.
     - Pulse-width distortion: the pad's rising edges come 78.2 ps after the
       clock edge that opens their window and the falling edges 69.7 ps
       (mux node 19.0 against 12.7 ps, driver 37.3 against 32.8 ps), and
       the 10101010 pattern puts every rise on one clock pair and every fall
       on the other, which counts the distortion twice.
     - Open (tx_ui_width_spread): a balanced mux and driver or a distortion
       trim, and the width bench's mean high and low widths apart.
   * - With one mismatch seed in the divider alone the pad's width spread
       was 28.1 ps at ss_hot.
     - The ck4 edges were 56.9 to 66.6 ps apart, and the interpolator passes
       that quadrature error into the launch phases.
     - Open: the divider sized for quadrature mismatch, or a quadrature
       trim on the TX phases.
   * - The fifth-scale replica's ref led the pad by 3.1 ps on rising edges
       at tt.
     - A 5-fin pull-up in its input buffer drove about two thirds of the
       driver's fanout a fin.
     - Four fins: -0.74 and -0.53 ps.
   * - The replica testbench stopped on its time step with the matched step
       code at ss_hot and ff_cold.
     - The default maximum step.
     - 2 ps fixed ss_hot; ff_cold stays unresolved for that replica.
   * - The echo bench read 40.9, 34.7, 36.5 and 116.0 mV at tt, ss_hot,
       ss_cold and ff_cold against 20 mV (first attempt).
     - Cursors 0 to 4 of the echo are all positive, 25 to 33 mV together
       half a UI after the local edge, a low-frequency under-cancellation
       that the trained step and tail codes leave (the model gives 33 mV at
       tt with them), cursor 5 is the far-pad reflection at -7 to -8 mV,
       and at ff_cold training put the instants 0.09 UI from the local
       edges.
     - Open (echo_residue).
   * - The replica and ladder at one fifth scale for a 130 ohm Thevenin on
       ref (finding L4) read 39.4, 35.4, 42.2 and 60.6 mV (second attempt).
     - It brought the skew within 0.9 ps at every corner, but the skew was
       not what set the residue.
     - Not taken: it raised the replica's power from 0.51 to 0.78 mW at tt
       and left the row missed at every corner.
   * - With the shaped replica the lane deck's echo segment read 20.26 mV at
       tt (bench lane, signoff sim) and 34.53 and 36.09 mV at ss_hot and
       ss_cold (benches/lane.py at that corner), against 20 mV (third
       attempt, 130 local bits, schematic).
     - The lane trains its replica codes on the model, whose residue misses
       the transistors' by 5.9 and 8.7 mV at tt and ss_cold, so the trained
       codes sit away from the replica testbench's best fit (ss_hot step 8
       and fastgain 5 against 3 and 13). At its best codes one exponential
       term still leaves 0.032 to 0.053 of the source against the line's
       skin-effect tail from 2 to 20 UI, and the residue carries a mean of
       -4 to -6 mV.
     - Open (echo_residue). Next: the model's field changes measured in
       pairs where the fields interact, so that training lands on the
       transistor optimum, and a second slow term for the skin tail.
   * - The offset bench's trimmed offset rose from 1.94 to 9.99 mV against
       10 mV (clean-clone CI of 1cf60ef, 16 seeds of 4 comparators), with a
       mission shift of up to 8.4 mV and a nominal mean of -8.0 mV.
     - The bench trims with both ends at mid and reads with the local PRBS7
       running on the shaped replica at its reset codes, whose mean at the
       CTLE output differs from the idle level; the lane's residue carries
       a mean of -3.9 to -6.1 mV from the same cause.
     - Open. The bench should read at trained replica codes, and the
       replica's mission mean should match its idle level.
   * - The shaped replica's fast term rose slowly and reached a third of its
       size.
     - Term slices sized from the per-fin triode resistance saturated on
       the edge.
     - Every slice at the main replica's current density.
   * - One skew trim of strength legs on a single data inverter gave 1.7 ps
       of range in uneven steps.
     - Strength legs change the drive only while the edge is slow.
     - Separate inverters for ref's rise and fall, each with binary
       switched capacitors to ground.
   * - Smaller fast-term capacitors, to bring its time constant down, made
       the fit worse (tt 0.039 to 0.041, ss_hot 0.038 to 0.048 of the
       source).
     - They weakened the fast term as well.
     - Reverted.
   * - The tap's halves landed +7.0 and -7.5 ps off the replica at ss_hot.
     - The late bits pass fewer stages than the replica's data.
     - A delay pair ahead of each tap bit and resized series pull-ups.
   * - The replica testbench showed none of the line's impedance shape.
     - It drove a lossless 50 ohm line.
     - It drives the channel model.
   * - The generated serializer held duplicate device names.
     - Two late stages took the same stage name.
     - Unique stage names in the generator.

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
   * - The rebuilt margin DAC reached only 76.9 mV at ss_cold in one seed
       of three.
     - Every segment mirrors one small reference (a 4-fin stack, 10.5 kohm).
     - An 8-fin reference, a 96-fin source mirror and 5% more current
       (81.8 to 96.2 mV over 8 seeds of an earlier netlist).
   * - One seed gave a 1.91 mV carry step at ss_cold.
     - A mismatched eighth of the splitter repeats at every carry.
     - Splitter branches of six stacked devices instead of four.
   * - The CTLE's split local buffer slowed the local edge from 23 to 27 ps
       and doubled the gate common-mode glitch at tt.
     - The NOR and NAND stage that holds the halves at mid.
     - A 5/4-fin first stage and smaller gates in the second.
   * - The offset bench read seed 1 6.3 mV away from its calibration input.
     - The local-PRBS mean was sampled at the phase of least rms residue,
       which fell on the leading edge of the local-edge glitch, where the
       mean moves 8 mV in 4 ps.
     - The phase of least peak-to-peak residue, as echo calibration judges.
   * - The offset bench's mission mean kept moving between 16 and 256 UI
       (trimmed maximum 3.47 mV).
     - This end started with its local bit at a rail, and the line's
       dielectric branches took that long to settle.
     - The end idles at mid until the data starts, as in the lane bench
       (0.075 mV of movement, trimmed maximum 1.94 mV).
   * - One ngspice run a bisection step would have cost about 8 CPU minutes
       for the comparators alone.
     - Every run paid a 13 s operating point for the trim varactors.
     - One transient a group of comparators, with bench sources that read
       each decision and set the next input level and trim code.
   * - Comparator steps of 5 ps stopped the offset bench, and 3 ps moved
       flip levels by up to 0.5 mV and changed 3 of 64 trim codes.
     - A comparator input sits near its flip level on purpose.
     - 2 ps for the comparator decks and 3 ps for the front end, which moves
       the pattern means by under 0.04 mV.
   * - The idle DAC segments' source nodes floated in DC, so the measured
       range and step moved with the shunt resistance, and the block sweep
       found no operating point at one code at two crossed corners.
     - With no current, those nodes rested on leakage and shunts.
     - Each idle segment dumps into vdd through a 1-fin PMOS gated by the
       segment below's full bit, which also keeps the supply current
       constant with code.
   * - Codes stepped from -128 up to 127 read up to 1.6 mV off at 90 ps
       holds, and about 380 ps were needed for 0.05 mV.
     - A falling current magnitude settles far slower than a rising one.
     - The dac bench climbs from code 0 in each sign, in two copies of the
       CTLE and DAC in one deck, 350 ps a code. The model's DAC run climbs
       both signs in turn from a 600 ps hold at 0, 250 ps a code near 0 and
       90 ps beyond (within 0.31 mV of 200 ps holds at ss_hot).
   * - 50 and 100 ps code pin edges stopped 3 of 8 dac bench seeds at tt
       with a time step too small, whatever the method, solver or
       tolerances.
     - The pin edges, through 1 kohm into the switch gates.
     - 10 ps edges (none of 48 seed decks stopped), and a rerun at 5 and
       20 ps edges if one does.
   * - The model's DAC run stopped at tt at its first code step (615 ps,
       time step too small at the pad) once the DAC was rebuilt.
     - The 25 ps code pin edges of the model's stepped sources.
     - 10 ps edges, and a rerun at 5 and then 20 ps if a run stops.
   * - The dac bench's ss_cold operating point failed without shunts.
     - Nearly floating nodes at -40 C.
     - 1 Gohm shunts, as in the model.
   * - The rebuilt DAC's block testbench (``make dac``, a DC sweep) found no
       operating point at ff_cold and ss_cold_hv with 1 Gohm shunts, and at
       ss_cold and ss_cold_rc_low with 100 Mohm. Open.
     - The sweep's first operating point, at code -128.
     - Not fixed: the testbench keeps 100 Mohm, which gives the 1 Gohm
       figures at tt, and the dac bench, a transient climbing from code 0,
       runs at every corner.
   * - dac_step was missed at tt, 2.17 mV at seed 8's 7 to 8 carry, with
       two-high segment sources.
     - Mismatch of the sources on top of a systematic carry excess of about
       1.3 LSB: a partial segment's source sits at the split node, about
       0.26 V, against 0.35 V when full.
     - Three attempts: four-high sources at 5 kohm reference (0.88 mV, but
       83.4 mV range at tt, too low for the slow corners); 3.9 kohm (94.5 mV,
       carry 1.10 mV, 0.95 mV with a 300 kohm cascode bias); 3.4 kohm with
       300 kohm, taken: 80.3 to 108.8 mV and 1.17 to 1.48 mV over 8 seeds
       at the four corners.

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
     - The rotator was rebuilt so that every sampling clock comes from the
       same kind of edge through identical circuits (section 2).
   * - The deck stopped with "timestep too small" at 8.2 ns at tt, in the
       clock receiver, with both solvers.
     - The Newton iteration limit of a transient step was too low for the
       receiver's self-biased stage at a 2 ps step.
     - ``itl4=30`` in every lane deck.
   * - ff_cold stopped at 0.76 ns with a 2 ps maximum step.
     - Power-up of the clock receiver at the fast corner; a later clock start
       only moved the failure to the rotator.
     - One retry of the deck at 1 ps after "timestep too small", with the
       failed log kept. It costs about 31 CPU minutes at ff_cold.
   * - ss_cold stopped at 0.315 ns with a 2 ps maximum step, on c8p.
     - The corner of the straight 300 ps supply ramp.
     - Both supplies rise along a soft S-shaped ramp to 500 ps, and the
       forwarded clock starts one 8 GHz period later (625 ps).
   * - The trapezoidal rule at 2 ps passed power-up but stopped mid-deck.
     - It stopped in the clock path at both cold corners, and it put the
       sampling instants 1.5 ps early against Gear (model_phase 3.99 ps at
       tt).
     - Gear stays.
   * - ff_cold still stops at 2 ps with the soft ramp, at 3.17 ns in the
       clock receiver's squaring stage. Open.
     - Newton fails at the fast corner's clock start; trtol 1 and 3,
       rshunt, gmin, itl4=100, the Sparse solver and slower first edges
       did not help.
     - The 1 ps retry stays at ff_cold.
   * - With data start at 1.25 ns the clock began one period late.
     - 1.25e-9 % 125e-12 is just under 125 ps in floating point.
     - A tolerance on the clock grid, with a test.
   * - The first model comparison gave -80%.
     - This end's pad edge was passed at the start of its ramp instead of
       its middle, 12.5 ps early.
     - Half the edge time is added.
   * - A negative model error passed a row with a maximum.
     - The signed error was printed.
     - The bench prints the magnitude, and the signed value under its own
       name.
   * - With the codes trained on the corrected model, the 2 ps lane deck
       stopped at tt at 10.9 ns (clock receiver, outp1), after stopping at
       ff_cold at 3.1 ns before, and each stop cost the run up to it before
       the 1.5 ps retry (tt 24.9 CPU minutes for the deck).
     - The clock receiver's gain stages step-collapse at 2 ps on some
       code sets; 1 Gohm shunts did not help at ff_cold.
     - Open. Every corner at 1.5 ps was tried and cost 1,078 and 1,165 CPU
       s for the deck at ss_hot and ss_cold against 693 and 731 s at 2 ps,
       more than the retries cost, so the deck stays at 2 ps with the 1.5
       and 1 ps retries.

Echo bench
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Launch flip-flops replaced by sources did not cut the echo deck's
       CPU (712 s).
     - The deck's cost follows its time points, which moved by about 20%
       with where the bench rck source corners fell against the forwarded
       clock.
     - The kit flip-flops were kept; the budget is still missed
       (echo_cpu_budget).
   * - The first time-axis check rejected the deck's waveform table.
     - wrdata repeats time points.
     - The check fails only when time runs backwards.

Echo segment of the lane deck
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The 2 ps lane deck stopped on "Timestep too small" at node ckp four
       times (6.93, 14.93, 15.93 and 17.93 ns), always 10.8 ps after ck2
       rises, and the tt bench reran at 1.5 ps for 47.9 CPU minutes.
     - Singular-matrix warnings at the bench launch flip-flops' internal
       nodes, which carried no capacitance; rshunt of 1e12 did not help.
     - 0.15 fF with the corner's cap_scale on each inner net of the eight
       bench flip-flops; the tt deck then ran through at 2 ps (27.4 CPU
       minutes for the bench).
   * - The first trial failed with "serial position -158 lies outside the
       words sent".
     - The local stream was traced back to the mid release through the
       word map, but no words exist before ck2 runs.
     - The stream starts at the first position that every bit lane holds,
       and earlier slots are read off the pad.
   * - At ss_hot two pad bits 1.1 ns after the mid release differed from
       the words sent, and the bench stopped before the model residue.
     - The serializer's first words after the clocks start.
     - The words must match from one word after the segment's start, and
       the segment's bits are read from the pad.

6. Model
========

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every margin DAC code needed dynamic gmin stepping, 1 to 1.5 CPU s a
       code.
     - A DC operating point per code.
     - The codes are stepped in one transient. Holds of 30 and 60 ps left
       up to 1.1 mV of settling error, so each code is held 120 ps.
   * - 5 and 10 ps maximum steps stopped the front-end runs.
     - "timestep too small" at a neighbour node of the channel ladder.
     - The front end stays at 2 ps.
   * - Singular matrix in the DC deck.
     - The comparators' trim varactor nodes have no DC path.
     - The comparators are replaced there by their input capacitance.
   * - No operating point at ss_cold, with gmin and source stepping.
     - Floating high-impedance nodes at -40 °C.
     - ``.options rshunt=1e9``.
   * - The rotator sweep showed a false 124 ps jump.
     - Fixed 250 ps windows lost an edge because the phase drifts with the
       code.
     - Each edge belongs to the code in force 80 ps before it, whole
       periods are taken out before any gap is filled, and every hold is
       300 ps, longer than a 4 GHz period.
   * - The rotator sweep cost 630 to 670 CPU s a corner.
     - All 64 codes of one turn, 250 ps each, on about 950 devices.
     - Every fourth code is measured and the steps between are
       interpolated. The rotator sweep of the rotator itself covers every
       code.
   * - The launch sweep caught no TX clock edge at ss_hot.
     - A fixed 250 ps window.
     - The last edge of each phase in the final 350 ps of each hold.
   * - The aperture bisection lost to the comparator's offset.
     - It ran beside the trim bisection with a step of only 10 mV.
     - It runs afterwards, 20 mV each side of the mid-trim flip level.
   * - The launch sweep mixed adjacent launch codes.
     - The TX clock buffer takes a new code on a tck2 rise, and the codes
       were stepped every 750 ps without regard to tck2, so some holds read
       the previous code (launch 1 read launch 0 at ss_hot, 16.5 ps off).
     - Each code changes 430 ps after a ck2 source edge, the run fails if a
       change falls within 60 ps of a tck2 edge, and each code is read
       between its own take and the next.
   * - The first form of that fix read unsettled edges.
     - It used the tck_0 edge 266 ps after the take, and the leg enables
       still move 130 to 200 ps after it (1.3 ps short at ss_hot).
     - Each phase is read from 280 ps after the take through the tck_0 edge
       of the next take.
   * - The rotator run cost 221 CPU s at tt and fell back to 1 ps at
       ff_cold.
     - The four whole comparators and the whole retimer (about 700 devices)
       loaded the rck nets, and the 100 ps supply ramp stalled the clock
       chain.
     - The retimer is replaced by its first two clock inverters on each rck
       phase with the flop-pin capacitors, and the comparators by their
       StrongARM core at trim 32 (both checked against the netlist's gate
       loads, and the run fails if they differ), with a soft supply ramp.
       86 CPU s at tt, no retry, instants within 0.02 ps.
   * - After the 100 ps supply ramp the clock chain stalled for 0.8 ns at
       ss_hot.
     - The receiver's self-biased stages start late from a hard ramp, so
       the code-0 edges were still moving at START (up to 3 ps at codes 0
       to 12).
     - The same soft supply ramp as the lane deck.
   * - Clock-chain edges come 1.9 ps (tt) and 2.1 ps (ff_cold) later at a
       2 ps maximum step than at 1 ps. Open.
     - Time-step error of Gear integration on the clock edges.
     - The model and the lane deck both run at 2 ps, so the model's phase
       agreement compares like with like. Absolute sampling instants carry
       this error.
   * - Rotator edges 110 to 135 ps after a code change differ by up to
       8 ps from the edge one period later.
     - The rotator settles slowly after a code change, and an edge 80 ps
       after the change already counts for the new code.
     - Fixed by the 500 ps holds below.
   * - The lane at ff_cold gave a model error of 306% in a whole CI run
       (transistor eye 24.8 mV, model 100.8 mV, still 0 errors).
     - Training took step code 29, and the model held the echo only at
       step codes 8, 16 and 24 and extrapolated linearly beyond them.
     - Step codes 0 and 31 are measured too, in windows placed after the
       held-out window. Placing them earlier moved every later window's
       background and history, and the held-out miss at ss_hot rose from 8.3
       to 18.5 mV.
   * - With step codes 0 and 31 measured, the next whole CI run gave 456%
       at ff_cold (model 137.9 mV, transistors 24.8 mV, same codes).
     - The model's front-end runs drove txd and txdb from a stand-in
       predriver with aligned ideal inputs, slower than the serializer's
       own (90 and 112 against 127 and 187 mV/ps). The rx_ctle
       cancellation branch takes txd directly, so the echo's edge glitch
       came about 6 ps later against the pad edge than in the lane, where
       training put every sampling instant 7 ps ahead of a local edge. A
       fit of the echo on local PRBS in a block deck with the real
       tx_serializer gave 32.5 and -20.4 mV on the next and present local
       bit at that phase, the lane 28.8 and -17.5 mV, and the stand-in
       predriver 3.2 and 7.0 mV.
     - The front-end runs take the serializer's own predriver (mux node to
       txd and txdb) from the netlist, with one mux leg as its driver. Its
       echo fit matches the real serializer's within 2 to 6 mV at every
       phase (190 UI at ff_cold), at the old deck's cost.
   * - With the predriver fixed, the lanes at tt and ff_cold gave phase
       errors of 5.4 and 5.8 ps (rot 22 and 15), and ff_cold a model error
       of -20.1%.
     - The rotator run took each code's edge from 80 ps after its change,
       and some rck phases were still moving there: the table's quarter
       spacing was off by up to 6.8 ps at some codes at ff_cold, and rck_180
       at rot 15 by 5.7 ps against the lane.
     - Every code is held 500 ps and its edges come from the second 4 GHz
       period of the hold only. The table then agrees with 750 ps holds
       within 0.04 ps, its quarter spacing within 0.3 ps, and the four
       phases at rot 15 sit 1.2 to 1.3 ps from the lane's (the lane's step
       is 1.5 ps, the model's 2 ps).
   * - The next lane at ff_cold trained step 30 and gave -26.1%, and with
       step code 28 measured it trained step 29 and tail 0 and gave 127.9%
       (model 68.2 mV, transistors 29.9 mV, 0 errors). Open.
     - The echo glitch changes sign between step codes 24 and 31, so the
       interpolated rows there are poor, and tail 0 (amplitude 0) lies two
       amplitude steps below the neutral code, which the tail table
       extrapolates from amplitudes 2 and 3.
     - Step code 28 is measured. A measured tail amplitude below the
       neutral one is the next attempt; model_agreement stands on the
       pending list after these three.
   * - The clock chain could not start from an operating point.
     - The operating point failed at the first time point.
     - START stays at 1.5 ns.
   * - Every eighth rot code, interpolated, missed the measured codes by
       about 7 ps.
     - The rotator's steps vary too much from code to code.
     - Every fourth code is measured.
   * - Thirteen 20 UI pulse windows cost 570 CPU s.
     - Each echo variant had its own full front-end run.
     - 12 UI windows, and the step and tail variants on a cheaper deck with
       5 fF in place of the DAC and comparators (2.8 mV apart at the
       reference codes).
   * - The model's launch run ended before txlate5 and txlate6 toggled.
     - The late outputs carry a word behind txd.
     - Their timing is read from 2.0 ns on.
   * - The 6 UI late output was compared with the wrong txd edge.
     - The 1010 pattern repeats every 2 UI.
     - The comparison takes the delay modulo 2 UI into account.
   * - A 0.79 mV drift at ref remained at 16 UI after a step-leg change.
     - The ladder and the CTLE's input network settle slowly.
     - Code decks of 16, 24 or 66 UI, and a deck still drifting at its end
       moves to the next longer one; a table shorter than 64 UI fails.
   * - Forcing small steps with a dense bench source made runs slower.
     - ngspice restarts at 0.1 to 1 ps after every corner of such a source.
     - Dropped.
   * - Two decks differed by about 20 mV at ref's edges.
     - Gear at 2 ps places edges 2 to 3 ps off a 0.25 ps run.
     - Deck comparisons are made away from edges.
   * - A term scaled by gain over reference gain missed the measured scale
       (0.54 at fastgain 0 and 1.03 at 15, tt).
     - The terms keep a fixed part at gain 0.
     - The scale is measured at both ends of each gain field and
       interpolated.
   * - Rise-fall symmetric field changes were off by up to 5.2 mV at ref.
     - The replica's rise and fall differ.
     - Every field but the skew trims steps both ways.
   * - The trapezoidal rule at 4 ps stopped at ff_cold and on one code set
       at tt.
     - Stiff switch nodes in the late path.
     - A gear retry at 2 ps, then 1 ps, with the failed attempt's CPU
       counted.
   * - A far pulse from a quiet deck was 2.6 mV off the loaded flip pair.
     - The loads of the full front end.
     - The flip pair was kept.
   * - At ff_cold the eye scan's width at 1e-3 was 0.282 UI against the
       statistical eye's 0.428 UI (0.146 UI apart), while the heights
       agreed within 1.5% (model at the trained codes, 32,768 bits a
       point).
     - The statistical eye took each local edge cursor as a constant half
       and an independent +-half term, though the transition it belongs to
       is a function of the two symbols beside it. Where the echo's edge
       glitch lies inside the eye the error ratio sits near 1e-3 over a
       quarter UI, and the independent terms put it about half as high as
       the bit-by-bit rates (1.2e-3 to 1.7e-3 against 4e-4 to 6e-4).
     - The local bits' data and edge cursors are summed as a two-state
       chain (each step keyed by the symbol before), which lists every
       sequence exactly (test against enumeration). The statistical width at
       ff_cold became 0.272 UI, and the statistical eye now costs about 4 s
       at one code set against 3.3 s.
   * - In the clean-clone CI of 59860f3 the planted CTLE fault was not
       caught: eye_height gave no value at ss_hot and ss_cold instead of
       failing.
     - With the fault the statistical eye is closed at the scan's 1e-3, and
       the scan comparison raised an error that ended the whole model
       bench before it printed anything.
     - The bench prints its eye figures and leaves out only the scan
       figures when the scan can't be compared, so the scan rows fail on a
       missing value and eye_height fails on its own.

7. Logic
========

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The PRBS7 checker saw about 50% errors at every rot code.
     - The generator was built from the fourth power of the polynomial,
       which gives a degree-28 sequence from a seed that is not a PRBS7
       segment.
     - The direct recurrence in six-bit stages.
   * - Some generated words repeated.
     - Wrong taps in one stage.
     - Corrected, and a test holds the words against ``gemtwin/prbs.py``.
   * - Flip-flops stayed unknown after reset in Icarus.
     - A reset declared low at time zero gives no falling edge.
     - The testbenches assert reset after time zero.
   * - An Icarus run crawled.
     - An ``always_comb`` loop read and wrote its own vector, about 120 us
       an evaluation.
     - Continuous assignments on constant slices.
   * - The launch code was judged at the wrong sampling instants.
     - Echo calibration ran before rotator training.
     - Rotator training runs first.
   * - Launch codes 1 to 5 gave equal spreads and the first was taken.
     - A flat minimum within the noise.
     - The middle of the run within two codes of the best.
   * - Trims left 2.05 mV against a 2 mV check.
     - The search kept the first code past 50% ones.
     - It keeps the nearer of the two bracketing codes.
   * - A saturated trim search picked trim 63 and broke echo calibration.
     - Both ends of the search saturated and the tie took the top.
     - The middle code is kept, and the comparator is flagged.
   * - The harness found no code for the rotator pins.
     - It read the decoder outputs between delta cycles.
     - Pin sets that match no code are passed over until the last pin has
       moved.
   * - With the replica's optimum off the search grid both ends trained rot
       15 against the model's 20, and the far end then took launch 0 and
       replica codes 1 to 2 off.
     - Rot was measured with local PRBS7 while the reset replica left about
       50 to 60 mV of echo, so every later field was trained at shifted
       instants.
     - The rot step runs with this end's transmitter idle at mid.
   * - One pass of one code either side left the far fasttime at 5 or 6
       against 7 (a Python emulation of the search, not the RTL).
     - Coordinate search over coupled fields moves each field by at most
       one code a pass.
     - The pass repeats while any field moves, at most three times.
   * - Lanes 4 and 12 sent the same PRBS31 stream 32 bits apart.
     - The PRBS31 seeds were built from PRBS7 windows.
     - The lower seed bits come from a hash of the lane number, and the
       seeds case checks every pair of lanes.
   * - Every lane would send the same PRBS31 stream after the marker.
     - The transmitter restarted its generator only on a zero word.
     - Every entry into a PRBS mode reloads the lane's seed.
   * - The logic bench took about 290 CPU seconds against 180.
     - The stand-in receiver drew random bits on every receive clock edge,
       about 60% of the Icarus time.
     - Draws only while a receive operation runs, no assertion rewriting,
       pins read as text, and the replica cases merged into the supplies
       run (123 CPU seconds).


8. Simulation cost
==================

The lane bench is held to 20 CPU minutes a corner and the whole CI to 200
CPU minutes. The table records the three attempts on the lane's budget,
each with the run that measured it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - What changed
     - Lane bench, CPU minutes at tt, ss_hot, ss_cold and ff_cold
   * - 1. Clean-clone CI of commit e2decf6
     - Rotator rebuilt (450 devices, 1,590 before), DAC rebuilt (280, 641
       before), thermometer decoding in the logic, KLU, a 2 ps maximum step
       with ``itl4=30``, codes from training instead of a search run, bench
       flip-flops without extracted parasitics, one 1 ps retry.
     - 24.4, 22.9, 34.3, 39.4 (about 60 in the first lane). 2 ps stopped at
       ss_cold and ff_cold.
   * - 2. Clean-clone CI of commit b23a2c6
     - Soft supply ramp (2 ps converges at ss_cold), a 144 UI window (136
       bits each way), a 1.5 ps retry before 1 ps, the model's rotator run
       with stand-in loads, a shorter DAC sweep, six pulse windows.
     - 25.9, 24.6, 25.7, 33.3. 2 ps converged at tt, ss_hot and ss_cold;
       ff_cold stopped at 2 ps and ran at 1.5 ps. The whole CI took 187 CPU
       minutes and 42.6 minutes of wall time.
   * - 3. Solver study on decks of attempt 2 (run folders only)
     - Trapezoidal rule, trtol 1 and 3, reltol 2e-3 and 4e-3, ``bypass``,
       the Sparse solver, gmin, rshunt, itl4=100, later clock starts and
       slower first edges, on 1.5 to 4 ns segments at tt and ff_cold.
     - reltol saved 8 to 10% of a tt segment and was not taken; nothing
       else saved time or made 2 ps converge at ff_cold.

The deck costs devices times time points: 2,580 devices, about 42 time
points a UI at a 2 ps maximum step and 3.5 Newton iterations a point at
10 to 17 us a device give 4 to 5 CPU s a UI, so the 197 UI deck alone
takes 15 CPU minutes, and the model's block runs about 9 more. The lane
bench can only reach 20 minutes with fewer devices. The plan's TX clock
change (launch trim on 8 GHz phases ahead of a TX divider copy) removes
about 200, and the rotator's and the TX clock buffer's code registers hold
222 devices that never switch in a lane run.

The lane and model benches at one corner share their block runs
(``gemtwin/model/cache.py``), keyed on a digest of the header, the netlist,
the model's code, the channel and the corner table. In the first ``signoff
sim`` run of the lane bench after the model bench, the lane made the block
runs again, because the sign-off's netlist names its bench in a comment
line, so the two digests differed. Comment lines of the netlist are now left
out of the digest, as they already were for the header, and a test changes
both. In the clean-clone CI of 6a12d5f the model bench read the lane's
block runs at every corner.

9. Corners work: widths, DAC, rotator and solver
================================================

9.1 Stalls at ff_cold from floating stack nets
----------------------------------------------

The ff_cold lane deck stopped at a 2 ps maximum step at 1.36 ns with
"trouble with node xlane.xreceiver.outn2", and at 1.5 ps later on, and cost
57.3 CPU minutes at 1 ps in the clean-clone CI of 1cf60ef. The receiver
was quiet at that instant. ngspice names the first unconverged net in
netlist order, and at the last accepted point 154 nets sat outside the
rails (-0.15 to +0.89 V at 0.735 V), every one a series net inside a
transistor stack with no wire load. The kit's BSIM-CMG card has no junction
capacitance, so such a net holds only overlap charge and floats on clock
feedthrough. On CI's own ff_cold deck, loads on the retimer alone, on the
clock blocks with the retimer, or on the TX blocks alone still stopped
(2.28, 1.53 and 1.61 ns), while 0.15 fF on all 435 stack nets ran through
at 2 ps in 1,010 CPU s (1,724 s at 1 ps). The fix is the project's own
wire-load rule applied to the stack nets it had skipped: clk_divider,
clk_dcc, clk_rotator (its generator), rx_retimer and every latch and flop
of the TX generators. A 50 aF capacitor on every node also ran through but
put the sampling clocks 5.8 ps late, and was not taken. With the loads the
TX path started later at ff_cold (txd at 1.80 ns), so the model's TX path
windows now open at 2.5 ns.

9.2 Rotator bench CPU
---------------------

The one-turn sweep on the whole clock deck cost about 17 CPU minutes a
slow corner. The pulse sources' breakpoints and the TX divider's devices
took most of it, so the bench drives the forwarded clock from a sine pair
and puts 0.35 fF on d8p and d8n in place of the TX divider (no step moved
by more than 0.023 ps). The trapezoidal rule at 5 ps with trtol=1 stopped
at 5.06 ns at ss_hot and was not used. Against a gear reference at 0.5 ps
(ss_hot, nominal, 256 steps, 606 CPU s) the settings measured as below,
and trapezoidal at 2 ps was taken, since gear at 1 ps cannot fit five
sweeps in 15 minutes.

.. list-table::
   :header-rows: 1

   * - Setting
     - Largest step difference
     - RMS difference
     - CPU s
   * - trapezoidal 2 ps (taken)
     - 0.089 ps
     - 0.030 ps
     - 208
   * - trapezoidal 2.5 ps
     - 0.145 ps
     - 0.055 ps
     - 189
   * - trapezoidal 3 ps
     - 0.301 ps
     - 0.109 ps
     - 135
   * - gear 2 ps
     - 0.279 ps
     - 0.095 ps
     - 208
   * - gear 1 ps
     - 0.049 ps
     - 0.016 ps
     - 338

The model's rotator table was tried with a 375 ps hold. Against a 750 ps
hold it left edges up to 0.35 ps off (0.21 ps without the first code after
start-up), where 500 ps stays within 0.137 ps, so the hold stays at 500 ps.

9.3 Quadrature and glitch benches on the trapezoidal rule
---------------------------------------------------------

The quadrature bench's largest error against a gear reference at 0.5 ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gear 0.5 ps
     - Gear 1 ps (before)
     - Trapezoidal 2 ps (taken)
   * - ss_cold
     - 0.2416 ps, 194 s
     - 0.2456 ps, 114 s
     - 0.2558 ps, 80 s
   * - ss_hot
     - 0.3897 ps, 199 s
     - 0.5506 ps, 111 s
     - 0.3782 ps, 79 s

The glitch bench at ss_hot on the trapezoidal rule at 2 ps came within 0.05
ps of its 0.5 ps gear reference in every figure, at 112 CPU s against 150 s
before and 344 s for the reference. Both benches stopped at ff_cold before
the stack-net loads; a stopped deck now runs once more with gear at 1 ps.

9.4 TX width trims
------------------

Trimming the TX clock drivers by their strength gives steps that go as
1/G, so no sizing met a 1 ps step with a 10 ps range; the trims became
switched capacitors on two-inverter delay lines ahead of a two-high driver
stack whose pull-up and pull-down take separately delayed edges. An NMOS
capacitor switch on a node whose timed edge falls conducts while off, so
each switch type follows its node's timed edge. Capacitor values corrected
for the switch plate's wire and junction load still left the small bits
too heavy (0.53, 0.8, 1.4 and 2.9 ps at ss_hot), and the last correction
was not simulated. A distortion trim in the serializer's predriver would
have broken the model's predriver tracer, so it sits on the tck fall lines
of the clock buffer instead, still ahead of the driver and replica split.

The detector's first reference ladder (80 kohm legs, 1-fin inverters) had
a -0.5 mV step; 320 kohm legs with wider inverters on the top bits made it
monotonic (8-bit version at tt, 1.09 mV a code, 1.8 mV offset nominal).
The 9-bit version was not simulated.

In the logic, a 4-bit bisection midpoint overflowed and looped forever
(sums widened to 10-bit codes and 11-bit sums); comparing detector counts
at one reference saturated when patterns sat more than about 2 mV apart
(replaced by sums of flip codes); and single-one words sit about 97 mV
below mid, outside the detector's range, so only half-high words are used.

The txwidth bench in its new form stops in its table deck at ss_hot seed 1
(a pad UI about 29 ps long at an end code of the trims falls outside the
bench's 0.5 UI edge window), so the second attempt at tx_ui_width_spread
has no figure (pending list).

A sweep of every trim code in the TX clock buffer's block testbench (tt
and ss_hot, schematic, launch code 0) found the trims as built uneven. The
distortion trim's bit 3 moves the tck falls 3.26 ps at ss_hot against
3.65 ps for bits 0 to 2 together, so codes 7 to 8 and 23 to 24 move the
falls the wrong way (by 0.33 and 0.50 ps at ss_hot), and its range above
reset is 6.6 ps at ss_hot and 6.9 ps at ss_cold, against the 7 ps of
finding W5. The boundary trims average 0.51 ps a code over 15.8 ps at
ss_hot, but bit 0 moves only 0.35 ps, so steps run from 0.29 to 1.16 ps,
the largest at the reset code. These are open with tx_ui_width_spread,
and the capacitor values were not changed.

9.5 Margin DAC range at the crossings
-------------------------------------

The range followed the supply less a gate voltage, so it fell 31% at
ss_hot_rc_low (69.6 mV). A five-transistor amplifier now holds the
reference resistor at 0.6 of vdd, so the range moves only with vdd (101.8
to 124.2 mV nominal at every crossing). At code 0 the mirror's off leakage
(0.68 uA at ff_hot_lv) doubled the sign step (1.905 mV); an off copy sends
the same leakage to the other output (1.24 mV). The block testbench's DC
sweep found no operating point at cold crossings and needed gmin stepping
everywhere, so it now steps the codes in a transient from code 0 as the
dac bench does. At ff_cold the divider branches on the sink bus keep only
55 mV of stack headroom at full scale, which leaves a smallest step of 0.13
mV on one seed (still monotonic); a lower splitter gate gave 110 mV but
raised the carry step to 1.6 mV at tt and was not taken.

10. Logic flow
==============

The 16-lane logic goes through the stock OpenROAD flow as one hardened lane
placed 16 times beside the engine (``flow/run.sh``).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - One lane could not be hardened for all 16 indices.
     - The PRBS seed was a constant of the INDEX parameter, so synthesis
       made 16 different lanes.
     - The seed is an input of ``lane`` and ``lane_tx`` whose default is
       ``prbs_seeds::lane_seed(INDEX)``. Simulation takes the default, and
       slang ties each placed lane's seed at the top.
   * - Synthesis of the lane stopped on 32 unmapped ``$_ALDFF_PN_`` cells.
     - A reset that loads a port's value into a register needs an
       asynchronous load, which the kit has no cell for.
     - The word register resets to zero and a ``fresh`` flag shows the seed
       until the first word edge, so the word seen by the rest of the lane
       is unchanged.
   * - The top's synthesis stopped because ``lane`` had no parameter INDEX.
     - The abstract's Liberty cell replaced slang's black box, and Liberty
       carries no parameters.
     - The top's synthesis takes the lane as slang's black box
       (``SYNTH_BLACKBOXES``) with the parameter removed, and only the
       placement and timing steps read the abstract.
   * - The word clocks got no tree (the receive word clock's gate drove 93
       registers at 330 ps).
     - The output buffer that the flow put on the word clock port made the
       tree builder skip the whole net (CTS-0105).
     - Only the lane's inputs are buffered.
   * - The transmit word to the 32:8 stage failed setup by 452 ps.
     - Launched on the word clock, the word came a divider, a gate and a
       tree late into a path of one 2 GHz cycle.
     - The transmit word registers run on tck2, enabled on the edge where
       the word clock rises, which is the same cycle.
   * - The receive word crossing failed hold by 676 ps.
     - A hold multiplier of 1 checks a launch on the capture edge itself,
       though raw is loaded only where the word clock falls.
     - A setup multiplier of 2 and a hold multiplier of 3, both counted in
       rck2 cycles.
   * - The top's macro placement stopped (MPL-0005) on a lane pin off the
       M5 track grid.
     - The lane's side (29.156 um) and its pins on both M3 and M5 left no
       position where all pins met the top's tracks.
     - The lane is 32.40 um square, 15 units of 2.16 um, with pins on M4
       and M5 only, and is placed by script on the 2.16 um grid.
   * - The lane's router kept one spacing error for 60 iterations.
     - Two pins side by side on M2, whose tracks are uneven.
     - No pins on M2.
   * - The rotator code outputs (therm) missed their budget by 20 ps after
       every repair.
     - The budgets counted from the ideal clock edge, while the lane's
       registers see about 94 ps of tree, so each 2 GHz output lost that
       much of its 500 ps.
     - After the tree, the port budgets count from the registers' mean
       clock arrival (``at_mean_arrival``) and the repair after CTS runs in
       ``flow/post_cts.tcl`` against them.
   * - The flow's repair kept working on the receive word crossing at
       -130 ps, which met by 66 ps when the slow corner was timed alone.
     - With slow and fast Liberty in one session, the word clock's capture
       latency up to its divider took the fast corner's delays.
     - None inside the stock flow. The bench's figures come from one
       session a corner.
   * - At the top, all 742 received word outputs (rx_data) failed setup by
       up to 708 ps.
     - The lane's abstract times rx_data from rck2, so the top checked it
       against one rck2 cycle, though it leaves on a word clock edge and is
       taken on the next one.
     - A setup multiplier of 4 and a hold multiplier of 3 from each lane's
       rck2 to its word clock, counted in rck2 cycles. With it the top's
       worst setup after CTS rose to -117 ps.
   * - At the top the lanes' 2 GHz outputs missed their budget by up to
       117 ps after CTS (therm[210], the flow's own view).
     - The top counts these budgets from the clock at its port, while the
       abstract's arcs carry the lane's own tree, and the wires run from
       each lane to the die's edge.
     - Open. The budget belongs to the lane, whose own session meets it by
       39 ps, so at the top it wants the lane's tree taken off.
   * - The top's detailed routing reached 20.6 GB in its first iteration,
       after 17 minutes on four threads, and was stopped.
     - The top held 26,400 cells of its own beside the 16 lanes (2,594
       cells each, 67,900 in all against the plan's 18,000). Most of them
       were the code and status registers of every lane, each with its own
       write and read multiplexers inside the engine.
     - The registers of each lane moved into the lane (``rtl/lane_codes.sv``),
       written over one shared control bus and read back through a view
       that every other lane holds at zero. The top's synthesis now gives
       8,580 instances (1,056 um2) and the lane 3,997 cells (505 um2, so the
       lane grew to 38.88 um square). The logic bench's traces, results and
       scans and the reset test's output are unchanged. Open for memory: in
       the ring placement the top's global routing then passed, but the
       detailed router reached the 12 GB cap at 20% of its first iteration.
   * - With the received word multicycle in place, the top's global
       routing stopped with overflow (GRT-0116): 11 on M6 and 1 on M3, at
       18.6% use overall.
     - The side lanes sat 2.16 um from the core edge, and wires from die
       ports along the left and right edges ran in that strip beside the
       top's stripes, where the lanes' M4 pins faced them too.
     - The lanes form one row on the bottom edge. Die ports sit on each
       lane's bottom side and engine ports on its top side
       (``flow/lane/pins.tcl``), and the top's ports on the matching die
       edges (``flow/pins.tcl``).
   * - The lane's pins were spread over all four sides, so the top routed
       round and over the lanes (139 mm of port wiring).
     - The pin placer put each pin near its cells.
     - Pins are held to the bottom and top sides by group. Port wiring fell
       to 89 mm and the lane's timing did not change.
   * - The lane's router took six passes and 16.5 CPU minutes, mostly on M2
       end-of-line errors.
     - Global routing left M2 at 31% use and M4 and M5 under 6%.
     - Less M2 and more M4 and M5 capacity (``flow/lane/fastroute.tcl``):
       four passes. In a whole run on four threads the router still took
       14.3 CPU minutes.
   * - With the old engine in one row, the top's global routing stopped with
       81 horizontal overflows (M4 49, M2 20, M6 12).
     - The engine's wiring was crowded in a 30 um band over the lanes.
     - The die is now 47 units of 2.16 um tall, with the smaller engine.
       Not yet run to the end.
   * - The flow costs more than its 30 CPU minutes before the top routes.
     - The lane's detailed router alone takes 12 to 24 CPU minutes (24 with
       the code registers inside), and the top's global routing 10 to 63.
     - Open.
