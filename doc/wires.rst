11. Doubled wire loads
======================

Nothing analog is drawn on ASAP7, so doubled wire loads stand in for layout.
The table below comes from the echo bench and the flat replica of commit
99b573a. The echo bench has since been retired, and ``make wires`` now runs
the lane bench, reading the residue from the lane deck's echo segment; it
has not been rerun with the shaped replica. At 99b573a ``make wires``
(``gemtwin/wires.py``) ran the echo bench at every corner
three times: with the wires as built, with every wire load inside the
replica, its ladder and the CTLE doubled (their ``wire_scale`` terms times
two), and with every wire load of the lane doubled (the corner's
``wire_scale`` parameter at 2). Each run makes its own block runs, trains, and
reads the echo residue on the transistor deck over 160 local bits
(schematic). The eye height is the model's statistical eye at 1e-12 from
that run's block runs at the model bench's best codes (model, stated noise
and jitter of section 7), and the rotator step is the largest step of the
model's one-turn rotator table from its block run (schematic, 16 measured
codes with the thermometer steps between them interpolated). The runs were
made at commit 99b573a with the interpolating TX clock buffer, run
eight at a time over 45 minutes on 8 cores. The table below is the one that the script
writes to ``build/wires/table.rst``, copied here. A figure past the
specification's limit is marked as a miss (eye height 30 mV, echo residue
20 mV, rotator step 3 ps); the eye and rotator limits hold at the slow
corners only.

.. list-table::
   :header-rows: 1

   * - corner
     - wires doubled
     - eye_height_mv (mV)
     - residue_mv (mV)
     - rotator_step_max_ps (ps)
   * - tt
     - nothing
     - 67.7
     - 42.2 (miss)
     - 2.7
   * - tt
     - wire loads of the replica, its ladder and the CTLE
     - 73.3
     - 40.9 (miss)
     - 2.7
   * - tt
     - every wire load of the lane
     - 82.6
     - 46.2 (miss)
     - 2.47
   * - ss_hot
     - nothing
     - 86.2
     - 34.8 (miss)
     - 2.16
   * - ss_hot
     - wire loads of the replica, its ladder and the CTLE
     - 88.3
     - 33.8 (miss)
     - 2.16
   * - ss_hot
     - every wire load of the lane
     - 88.4
     - 52.2 (miss)
     - 2.41
   * - ss_cold
     - nothing
     - 95.8
     - 31 (miss)
     - 2.13
   * - ss_cold
     - wire loads of the replica, its ladder and the CTLE
     - 95.4
     - 39.4 (miss)
     - 2.13
   * - ss_cold
     - every wire load of the lane
     - 101
     - 44.9 (miss)
     - 2.26
   * - ff_cold
     - nothing
     - 53.8
     - 43.2 (miss)
     - 2.96
   * - ff_cold
     - wire loads of the replica, its ladder and the CTLE
     - 57
     - 43.2 (miss)
     - 2.96
   * - ff_cold
     - every wire load of the lane
     - 54.9
     - 42.5 (miss)
     - 2.69

Doubling the hybrid's wires moves the residue by -1.3 to +8.4 mV and
doubling every wire of the lane by -0.7 to +17.4 mV, the largest at ss_hot.
The echo row is missed in every case, as it is with the wires as built. The
model's eye height stays at 53.8 mV or more, and the rotator table's largest
step at 2.96 ps or less.
