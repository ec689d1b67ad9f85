10. Crossed corners
===================

Besides tt, the locked corners pair slow transistors with the low supply
and the high passives, and fast transistors with the high supply and the
low passives. The specification's ranges (0.7 V within 5%, -40 to 125 C,
resistors and capacitors within 15%) also allow the crossings below, where
a block can lose a margin that the locked corners hide. Every block
testbench was run once at each crossing, outside CI. The crossings are no
part of the sign-off and change nothing that ``signoff run`` or a block
target at a locked corner does.

10.1 Crossings
--------------

The table defines the crossings. Resistors and capacitors move together
(``res_scale`` and ``cap_scale``), and ``wire_scale`` is 1.0 at every
crossing. The table is ``CROSSED`` in ``gemtwin/spice.py``, which block runs
name like a locked corner (``--corner ss_hot_hv``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
     - Crosses
   * - ss_cold_hv
     - ss
     - 0.735 V
     - -40 C
     - 1.00
     - slow devices at the high supply
   * - ss_hot_hv
     - ss
     - 0.735 V
     - 125 C
     - 1.00
     - slow devices at the high supply
   * - ff_hot_lv
     - ff
     - 0.665 V
     - 125 C
     - 1.00
     - fast devices hot at the low supply
   * - tt_rc_low
     - tt
     - 0.70 V
     - 25 C
     - 0.85
     - typical devices with low passives
   * - tt_rc_high
     - tt
     - 0.70 V
     - 25 C
     - 1.15
     - typical devices with high passives
   * - ss_hot_rc_low
     - ss
     - 0.665 V
     - 125 C
     - 0.85
     - slow devices with low passives
   * - ss_cold_rc_low
     - ss
     - 0.665 V
     - -40 C
     - 0.85
     - slow devices with low passives
   * - ff_cold_rc_high
     - ff
     - 0.735 V
     - -40 C
     - 1.15
     - fast devices with high passives

10.2 Testbenches
----------------

Each block runs its shortest testbench, the one behind its make target,
on the schematic with estimated wire loads and nominal devices (no
mismatch). The rotator runs the quadrature bench's own mode, eight codes
in all four quadrants, instead of its 128-code sweep. The table lists what
each testbench simulates and what a run must show for the block to work.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Simulates
     - Works when
   * - ``clock_front``
     - clock receiver, duty trim and TX divider from an 8 GHz pair of
       0.16 V at the pin, dcc codes 8, 0 and 15
     - ck4 at 250 ps and ck2 at 500 ps, ck4 swing at least 80% of the
       supply, the duty detector's decision agrees with the duty at codes 0
       and 15, and the trim range spans 50% duty
   * - ``clk_divider``
     - divider started from forced internal states
     - every start divides to 250 ps and 500 ps with full swing
   * - ``quadrature``
     - receiver, duty trim, rotator and RX divider, 8 rot codes
     - 8 codes measured, d8p at full swing
   * - ``tx_driver``
     - 8 SST slices into a matched line with the far end at mid, impedance
       at the two held states, PRBS7
     - pad levels in order with a swing of at least a quarter of the supply
   * - ``tx_replica``
     - driver and replica with the far end at mid, step codes 0, 16 and 31
     - ref follows the local bit and the step trim moves both ways
   * - ``hybrid_tail``
     - ref after one local step for tail codes 0 to 12
     - deviation monotonic in the tail code
   * - ``tx_clock_buffer``
     - launch trim codes 0 to 7 while running, five delay lines
     - delay monotonic in code, no runt and no lost or extra pulse
   * - ``tx_serializer``
     - 8:4 capture, retiming and 4:1 mux on PRBS7 words
     - no bit error in 64 bits, positive setup and hold at the mux
   * - ``tx_serializer_late``
     - the same at the latest launch code found at tt (lag 182 ps)
     - the same
   * - ``rx_ctle``
     - AC gain at every peak code, offsets at mid against mission
     - peaking rises with the code
   * - ``ctle_local``
     - far-bit swing at local bit 0 and 1
     - a far swing is found
   * - ``ctle_longrun``
     - far level over 1024 far zeros after PRBS7
     - a far level is found
   * - ``rx_margin_dac``
     - every one of the 256 codes at the comparator inputs with the CTLE
       loads
     - all measures found
   * - ``rx_comparator``
     - delay, resolution, kickback and power of one comparator
     - resolves 2 mV in both signs
   * - ``rx_cmp_trim``
     - threshold at trim codes 0, 16, 31, 32, 33 and 63 by bisection
     - threshold monotonic in code and inside the 80 mV search
   * - ``rx_retimer``
     - 4:8 retiming of known words at 2 GHz
     - no bit error, no late rxd change, rck2 at 500 ps

The rows held against the specification's limits at block level are the
DAC range (at least 75 mV each sign), the DAC step (at most 2 mV) and its
monotonicity, the CTLE's local-bit gain change and long-run droop (at most
1% each) and the rck quadrature error (at most 3 ps).

10.3 Results
------------

The figures come from ``make crossed`` (``gemtwin/crossed.py``), which runs
the sixteen testbenches at the eight crossings, three runs at once, and
writes the whole table, with more figures a run and the reason for every
failure, to ``build/crossed/summary.md``. All figures are from the schematic
with nominal devices. The first table gives the supply and temperature
crossings, with one or two figures for each testbench. A run marked "fails"
would miss its own working condition, "misses row" a specification limit,
and "no operating point" stopped before its analysis.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - ss_cold_hv
     - ss_hot_hv
     - ff_hot_lv
   * - ``clock_front``
     - ck4 quadrature error
     - 0.21 ps
     - 0.33 ps
     - 0.27 ps
   * - ``clk_divider``
     - ck4 quadrature error, every start
     - 0.22 ps
     - 0.33 ps
     - 0.27 ps
   * - ``quadrature``
     - rck quadrature error, 8 codes
     - 0.26 ps
     - 0.42 ps
     - 0.33 ps
   * - ``tx_driver``
     - output impedance up/down
     - 51.7/53.0 ohm
     - 59.9/58.5 ohm
     - 49.3/49.3 ohm
   * - ``tx_replica``
     - echo residue at code 16, pad less ref
     - -6.6 to 7.0 mV
     - -9.0 to 9.9 mV
     - -6.5 to 6.2 mV
   * - ``hybrid_tail``
     - ref deviation, tail codes 0/4/8/12
     - -13.8/-7.2/-0.2/6.7 mV
     - -15.9/-8.9/-1.6/5.8 mV
     - -12.5/-6.7/-0.5/5.6 mV
   * - ``tx_clock_buffer``
     - delay over codes 0 to 7
     - 85.5 to 188.2 ps
     - 100.7 to 223.8 ps
     - 77.5 to 172.0 ps
   * - ``tx_serializer``
     - bit errors, PRBS7
     - 0 of 64
     - 0 of 64
     - 0 of 64
   * - ``tx_serializer``
     - worst setup/hold at the mux
     - 105.5/82.3 ps
     - 101.5/85.8 ps
     - 105.3/81.4 ps
   * - ``tx_serializer_late``
     - bit errors, latest launch code
     - 0 of 64
     - 0 of 64
     - 0 of 64
   * - ``rx_ctle``
     - gain at peak 2, DC/8 GHz
     - 0.705/1.733
     - 0.615/1.373
     - 0.632/1.483
   * - ``ctle_local``
     - far swing change with the local bit
     - +0.07 %
     - +0.01 %
     - +0.02 %
   * - ``ctle_longrun``
     - droop over 1024 far zeros
     - -0.082 %
     - -0.078 %
     - -0.073 %
   * - ``rx_margin_dac``
     - DAC range, smaller sign
     - 105.4 mV
     - 105.5 mV
     - 106.5 mV
   * - ``rx_margin_dac``
     - DAC largest step
     - 1.08 mV
     - 1.49 mV
     - 1.94 mV
   * - ``rx_comparator``
     - delay at 50/5 mV
     - 46.4/50.6 ps
     - 53.0/57.9 ps
     - 43.2/47.2 ps
   * - ``rx_cmp_trim``
     - threshold at trim codes 0/32/63
     - -53.9/-0.1/+51.9 mV
     - -58.5/-0.3/+56.3 mV
     - -72.5/-0.4/+69.7 mV
   * - ``rx_retimer``
     - bit errors
     - 0 of 56
     - 0 of 56
     - 0 of 56

The second table gives the passive crossings in the same way.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - tt_rc_low
     - tt_rc_high
     - ss_hot_rc_low
     - ss_cold_rc_low
     - ff_cold_rc_high
   * - ``clock_front``
     - ck4 quadrature error
     - 0.22 ps
     - 0.26 ps
     - 0.32 ps
     - 0.20 ps
     - 0.18 ps
   * - ``clk_divider``
     - ck4 quadrature error, every start
     - 0.25 ps
     - 0.24 ps
     - 0.34 ps
     - 0.21 ps
     - 0.20 ps
   * - ``quadrature``
     - rck quadrature error, 8 codes
     - 0.28 ps
     - 0.32 ps
     - 0.47 ps
     - 0.26 ps
     - 0.23 ps
   * - ``tx_driver``
     - output impedance up/down
     - 45.5/45.7 ohm
     - 55.2/55.3 ohm
     - 59.8/57.4 ohm
     - 49.9/50.7 ohm
     - 49.5/50.4 ohm
   * - ``tx_replica``
     - echo residue at code 16, pad less ref
     - -16.0 to 16.2 mV
     - -20.6 to 21.3 mV
     - -13.3 to 13.6 mV
     - -14.4 to 14.7 mV
     - -18.7 to 19.8 mV
   * - ``hybrid_tail``
     - ref deviation, tail codes 0/4/8/12
     - -12.2/-6.5/-0.2/5.9 mV
     - -13.8/-7.3/-0.5/6.3 mV
     - -15.3/-9.1/-2.6/4.1 mV
     - -12.4/-6.6/-0.3/6.0 mV
     - -13.4/-7.0/-0.4/6.2 mV
   * - ``tx_clock_buffer``
     - delay over codes 0 to 7
     - 75.4 to 164.7 ps
     - 87.2 to 192.3 ps
     - 103.9 to 228.0 ps
     - 89.9 to 194.7 ps
     - 64.8 to 141.4 ps
   * - ``tx_serializer``
     - bit errors, PRBS7
     - 0 of 64
     - 0 of 64
     - 0 of 64
     - 0 of 64
     - 0 of 64
   * - ``tx_serializer``
     - worst setup/hold at the mux
     - 106.5/80.4 ps
     - 104.5/82.5 ps
     - 100.7/86.9 ps
     - 103.8/83.1 ps
     - 109.0/78.0 ps
   * - ``tx_serializer_late``
     - bit errors, latest launch code
     - 0 of 64
     - 0 of 64
     - 0 of 64
     - 0 of 64
     - 0 of 64
   * - ``rx_ctle``
     - gain at peak 2, DC/8 GHz
     - 0.666/1.405
     - 0.686/1.845
     - 0.580/1.085
     - 0.694/1.340
     - 0.714/2.272
   * - ``ctle_local``
     - far swing change with the local bit
     - -0.10 %
     - +0.33 %
     - -0.07 %
     - -0.04 %
     - +0.40 %
   * - ``ctle_longrun``
     - droop over 1024 far zeros
     - -0.021 %
     - -0.195 %
     - -0.019 %
     - -0.019 %
     - -0.200 %
   * - ``rx_margin_dac``
     - DAC range, smaller sign
     - 98.6 mV
     - 110.3 mV
     - 79.5 mV
     - no operating point
     - no operating point
   * - ``rx_margin_dac``
     - DAC largest step
     - 1.10 mV
     - 1.14 mV
     - 1.14 mV
     - no operating point
     - no operating point
   * - ``rx_comparator``
     - delay at 50/5 mV
     - 43.6/47.5 ps
     - 45.4/49.4 ps
     - 56.5/61.7 ps
     - 50.2/54.4 ps
     - 36.2/39.5 ps
   * - ``rx_cmp_trim``
     - threshold at trim codes 0/32/63
     - -61.8/-0.2/+59.6 mV
     - -60.9/-0.2/+58.6 mV
     - -53.9/-0.1/+51.9 mV
     - -49.0/-0.1/+47.3 mV
     - -70.4/-0.3/+67.8 mV
   * - ``rx_retimer``
     - bit errors
     - 0 of 56
     - 0 of 56
     - 0 of 56
     - 0 of 56
     - 0 of 56

10.4 Findings
-------------

Every block works at the supply and temperature crossings and at the
passive crossings wherever its testbench reaches an operating point. No run
misses a specification row. The clocks toggle and divide with quadrature
errors of 0.18 to 0.47 ps (the rck error of the quadrature bench, against
its 3 ps limit), the serializer and the retimer pass every bit, and no TX
clock edge is lost. The points below are those a designer should know.

At -40 C the first runs of three testbenches stopped in ngspice's
operating point, before any transient or sweep ("Transient op failed,
timestep too small" after gmin and source stepping), because BSIM-CMG
leakage leaves some nodes nearly floating there. The divider's testbench
failed at the locked ss_cold corner as well. The divider and trim
testbenches now hold a 1 Gohm resistor from every node to ground
(``.options rshunt=1e9``), as the model's block runs do, and their figures
above at ss_cold_hv, ss_cold_rc_low and ff_cold_rc_high come from that
rerun (the other crossings gave the same figures with and without the
shunts). The margin DAC's sweep, whose testbench already holds 1 Gohm
shunts, still has no operating point at one code at ss_cold_rc_low (-59)
and at ff_cold_rc_high (-64). A copy with 100 Mohm shunts completes at
ss_cold_rc_low with a range of 79.7 mV, a largest step of 0.90 mV and a
monotonic sweep, but the same copy moves the largest step at ss_hot_rc_low
from 1.14 to 1.41 mV, so the idle segments' floating source nodes set part
of the measured figure. The dac bench must settle those nodes in the
circuit.

The CTLE's peaking follows the product of its degeneration resistor and
capacitor, which the passive crossings move away from the transistor
corner that the locked corners pair them with. At peak 2 the gain at
8 GHz falls to 1.085 at ss_hot_rc_low and rises to 2.272 at
ff_cold_rc_high, against 1.402 to 1.782 at the locked corners (1.645 at
tt). No row holds the CTLE gain, but the eye at these crossings depends on
the training choosing another peak code, and the model and the lane were
not run there.

The margin DAC was rebuilt after these runs: its idle segments are held
near vdd by a 1-fin dump device and its unit sources are four-high. Its
block testbench ran again at the crossings and the locked corners (``make
crossed BLOCK=dac``, schematic, nominal devices, 100 Mohm shunts). The
table gives the figures of that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - range, smaller sign
     - largest step
     - monotonic
   * - ss_hot_hv
     - 96.0 mV
     - 1.61 mV
     - yes
   * - ss_cold_hv
     - 101.5 mV
     - 1.20 mV
     - yes
   * - ff_hot_lv
     - 101.6 mV
     - 1.87 mV
     - yes
   * - tt_rc_low
     - 92.4 mV
     - 1.10 mV
     - yes
   * - tt_rc_high
     - 109.1 mV
     - 1.38 mV
     - yes
   * - ss_hot_rc_low
     - 69.6 mV (missed)
     - 1.20 mV
     - yes
   * - ss_cold_rc_low
     - 72.5 mV (missed, 1 Gohm run)
     - 0.81 mV
     - yes
   * - ff_cold_rc_high
     - 134.2 mV
     - 1.63 mV
     - yes
   * - tt, ss_hot, ff_cold
     - 101.3, 85.3, 116.9 mV
     - 1.24, 1.58, 1.33 mV
     - yes

The DC sweep found no operating point at ss_cold_rc_low and at the locked
ss_cold with 100 Mohm shunts, and none at ff_cold and ss_cold_hv with
1 Gohm; the ss_cold_rc_low row comes from the 1 Gohm run. The dac bench
in CI steps its codes in a transient and runs at every locked corner. The
two slow crossings with the passives 15% low miss the 75 mV range, and
they stand on the pending list (crossed_dac_cold).

Before the rebuild, with slow devices and the passives 15% low, the margin
DAC's range fell to 79.5 mV at ss_hot_rc_low, and to 79.7 mV at
ss_cold_rc_low in the copy with rshunt. That is under 5 mV above the specification's 75 mV and below
the 89.7 mV of the lowest locked corner (ss_cold, with the passives 15%
high). Its largest step stays at
or below 1.94 mV (ff_hot_lv) against the 2 mV limit, and every completed
sweep is monotonic.

The comparator's trim range narrows to -53.9 to +51.9 mV at
ss_hot_rc_low, against -72.5 to +69.7 mV at ff_hot_lv, and it is -48.2 to
+46.4 mV at the locked ss_cold. The driver's output impedance runs from
45.5 ohm (tt_rc_low) to 59.9 ohm (ss_hot_hv). The replica's residue of
pad less ref at the fixed step code 16 reaches 21.3 mV at tt_rc_high.
This is the hybrid before the CTLE and before echo calibration, so the
20 mV residual echo row, which is at the CTLE output after training, is
not judged here.

10.5 Margin DAC after its reference rework
------------------------------------------

The DAC's range used to follow the supply less a gate voltage and fell to
69.6 and 72.5 mV at ss_hot_rc_low and ss_cold_rc_low. Its reference is now
held at 0.6 of the supply by an amplifier, and its block testbench steps
the codes in a transient from code 0, both signs, as the dac bench does,
so only code 0 needs an operating point. ``make crossed BLOCK=dac`` was
rerun on commit 866e9da's netlist (schematic, nominal devices). The table
gives the range, the largest step and the monotonicity at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range
     - Largest step
     - Monotonic
   * - ss_cold_hv
     - 121.1 mV
     - 1.08 mV
     - yes
   * - ss_hot_hv
     - 122.0 mV
     - 1.31 mV
     - yes
   * - ff_hot_lv
     - 113.6 mV
     - 1.17 mV
     - yes
   * - tt_rc_low
     - 114.8 mV
     - 1.12 mV
     - yes
   * - tt_rc_high
     - 118.0 mV
     - 1.23 mV
     - yes
   * - ss_hot_rc_low
     - 101.8 mV
     - 1.57 mV
     - yes
   * - ss_cold_rc_low
     - 104.1 mV
     - 1.18 mV
     - yes
   * - ff_cold_rc_high
     - 124.2 mV
     - 1.28 mV
     - yes

Every crossing now holds the 75 mV of the dac_range row with at least 26
mV to spare, and the output common mode moves 1.0 to 5.4 mV over the codes.
The other blocks were not rerun at the crossings after this round's
changes to the TX blocks (balanced driver and mux, trimmed TX clock buffer,
new width detector), so the tables above for those blocks describe the
earlier netlists.
