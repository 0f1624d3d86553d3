Corners beyond the sign-off
===========================

The converter is signed off at five corners, each of which moves process, passives and supply together. Slow
devices meet high-value resistors and capacitors at 1.71 V, and fast devices meet low-value passives at 1.89 V.
The specification's ranges also allow the other pairings, so each block's shortest bench was run once more at
those crossings. These runs are not part of CI. Every block works at every crossing and meets every row that its
bench carries, so no mend was needed and no crossing is kept as a sign-off corner.

You can repeat the runs from the project's root with:

.. code-block:: sh

   make crossings

which runs ``signoff run crossings/crossings.toml -j 3 --out build/crossings``. The figures below are from that
run on 2026-12-25, which ended in SIGNOFF PASS (8 of 8 rows met, on the schematics).

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ff_hot_1v71
     - ff
     - 1.71
     - 125
     - low
   * - ss_hot_1v89
     - ss
     - 1.89
     - 125
     - high
   * - ss_cold_rc_low
     - ss
     - 1.71
     - -40
     - low
   * - ss_hot_rc_low
     - ss
     - 1.71
     - 125
     - low
   * - ff_cold_rc_high
     - ff
     - 1.89
     - -40
     - high
   * - ff_hot_rc_high
     - ff
     - 1.89
     - 125
     - high

ss_cold is the sign-off corner of that name, run again for comparison. vref is 0.9 V at every crossing.

Rows at the crossings
---------------------

Each row keeps the limit that the sign-off gives it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - bias_startup
     - at most 20 us
     - 10.08 us
     - ff_cold_rc_high
   * - bias_startup_off
     - at most 0.1 uA
     - 8.5e-5 uA
     - ff_hot_rc_high
   * - pnp_cold_margin
     - at least 0 mV
     - 28.02 mV
     - ss_hot_1v89
   * - pnp_hot_margin
     - at least 0 mV
     - 29.83 mV
     - ff_hot_1v71
   * - buffer_phase_margin
     - at least 55 deg
     - 72.0 deg
     - ff_hot_1v71
   * - dac_settling
     - at most 400 ns
     - 217.9 ns
     - ss_hot_1v89
   * - comparator_tail_headroom
     - at least 0 mV
     - 196.9 mV
     - ss_cold_rc_low
   * - comparator_noise
     - at most 0.45 mV rms
     - 0.081 mV rms
     - ff_hot_rc_high, vcm 0.40 V

The tail headroom is the one figure that a crossing lowers noticeably. Low-value resistors at ss and -40 C give
197 mV, against 222 mV at ss_cold.

Figures per bench
-----------------

Bias start-up
~~~~~~~~~~~~~

settle_us is the bias_startup row and startup_ua the bias_startup_off row. startup_peak_ua is the injector's
peak during the ramp, bias_ua the current of a probe unit on the reference bias, and sense_ua the standing
current of the start-up sense pull-up, all at 20 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us
     - startup_ua
     - startup_peak_ua
     - bias_ua
     - sense_ua
   * - ss_cold
     - 10.062
     - 2.9e-8
     - 16.71
     - 0.750
     - 0.018
   * - ff_hot_1v71
     - 10.023
     - 5.5e-5
     - 6.96
     - 1.463
     - 0.125
   * - ss_hot_1v89
     - 10.054
     - 2.9e-5
     - 11.10
     - 1.117
     - 0.155
   * - ss_cold_rc_low
     - 10.037
     - 5.6e-8
     - 18.86
     - 1.020
     - 0.016
   * - ss_hot_rc_low
     - 10.019
     - 2.2e-5
     - 11.22
     - 1.509
     - 0.071
   * - ff_cold_rc_high
     - 10.078
     - -8.0e-7
     - 18.52
     - 0.704
     - 0.100
   * - ff_hot_rc_high
     - 10.061
     - 8.5e-5
     - 7.36
     - 1.089
     - 0.249

The negative startup_ua at ff_cold_rc_high is the read-out's resolution, and the branch is off there.

Sensor
~~~~~~

The pnp bench sets -40 C and 125 C itself, so only the process, the passives and the supply of a crossing reach
it. Crossings that differ in temperature alone give the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - vbe_cold_mv
     - vbe_hot_mv
     - cold_margin_mv
     - hot_margin_mv
     - slope_mv_per_k
   * - ss_cold
     - 787.52
     - 469.63
     - 28.10
     - 31.93
     - -1.9266
   * - ff_hot_1v71
     - 785.17
     - 467.53
     - 30.46
     - 29.83
     - -1.9251
   * - ss_hot_1v89
     - 787.61
     - 469.69
     - 28.02
     - 31.99
     - -1.9268
   * - ss_cold_rc_low
     - 787.41
     - 469.20
     - 28.22
     - 31.50
     - -1.9286
   * - ss_hot_rc_low
     - 787.41
     - 469.20
     - 28.22
     - 31.50
     - -1.9286
   * - ff_cold_rc_high
     - 785.38
     - 468.23
     - 30.24
     - 30.53
     - -1.9222
   * - ff_hot_rc_high
     - 785.38
     - 468.23
     - 30.24
     - 30.53
     - -1.9222

Reference buffer
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - follow_error_mv
     - tail_vds_mv
     - loop_gain_db
     - ugf_mhz
     - phase_margin_deg
   * - ss_cold
     - 0.203
     - 345.8
     - 62.54
     - 2.56
     - 78.97
   * - ff_hot_1v71
     - 0.174
     - 448.1
     - 59.99
     - 4.03
     - 72.01
   * - ss_hot_1v89
     - 0.104
     - 426.3
     - 63.12
     - 2.64
     - 76.77
   * - ss_cold_rc_low
     - 0.204
     - 335.6
     - 62.77
     - 4.13
     - 75.27
   * - ss_hot_rc_low
     - 0.102
     - 410.9
     - 62.99
     - 4.18
     - 72.74
   * - ff_cold_rc_high
     - 0.198
     - 384.8
     - 62.32
     - 2.41
     - 77.54
   * - ff_hot_rc_high
     - 0.193
     - 463.2
     - 60.21
     - 2.56
     - 76.03

String and tree
~~~~~~~~~~~~~~~

Settling times are in ns to a quarter LSB, for the steps 128 to 64, 255 to 128 and 128 to 192. settle_ns, the
worst of the three, is the dac_settling row.

.. list-table::
   :header-rows: 1

   * - Corner
     - 128 to 64
     - 255 to 128
     - 128 to 192
     - tap_miss_mv
     - follow_error_mv
     - settle_ns
   * - ss_cold
     - 96.7
     - 202.8
     - 160.2
     - 0.0004
     - 0.203
     - 202.8
   * - ff_hot_1v71
     - 61.2
     - 155.6
     - 127.7
     - 0.0041
     - 0.174
     - 155.6
   * - ss_hot_1v89
     - 81.5
     - 217.9
     - 174.0
     - 0.0054
     - 0.104
     - 217.9
   * - ss_cold_rc_low
     - 85.0
     - 144.8
     - 117.6
     - 0.0004
     - 0.205
     - 144.8
   * - ss_hot_rc_low
     - 86.9
     - 163.7
     - 134.6
     - 0.0094
     - 0.102
     - 163.7
   * - ff_cold_rc_high
     - 68.6
     - 195.2
     - 153.5
     - 0.0002
     - 0.199
     - 195.2
   * - ff_hot_rc_high
     - 72.4
     - 216.3
     - 170.9
     - 0.0030
     - 0.193
     - 216.3

Comparator
~~~~~~~~~~

The headroom figures are in mV, at inputs of 0.85 V and 0.88 V. The tail margin, the comparator_tail_headroom
row, is the lesser of the two differences. The noise is the .noise estimate from 1 Hz to 10 MHz, in mV rms.

.. list-table::
   :header-rows: 1

   * - Corner
     - vsd at 0.85 V
     - vdsat at 0.85 V
     - vsd at 0.88 V
     - vdsat at 0.88 V
     - tail_margin_mv
     - noise at 0.40 V
     - noise at 0.85 V
   * - ss_cold
     - 349.7
     - 102.9
     - 325.3
     - 102.9
     - 222.4
     - 0.0580
     - 0.0573
   * - ff_hot_1v71
     - 772.1
     - 217.2
     - 748.0
     - 217.2
     - 530.8
     - 0.0735
     - 0.0707
   * - ss_hot_1v89
     - 764.9
     - 178.4
     - 740.5
     - 178.4
     - 562.1
     - 0.0776
     - 0.0770
   * - ss_cold_rc_low
     - 338.1
     - 116.8
     - 313.7
     - 116.8
     - 196.9
     - 0.0511
     - 0.0507
   * - ss_hot_rc_low
     - 594.4
     - 201.8
     - 570.3
     - 201.8
     - 368.5
     - 0.0693
     - 0.0689
   * - ff_cold_rc_high
     - 687.7
     - 113.3
     - 662.7
     - 113.3
     - 549.4
     - 0.0603
     - 0.0589
   * - ff_hot_rc_high
     - 945.0
     - 192.4
     - 920.7
     - 192.4
     - 728.3
     - 0.0810
     - 0.0786

Comparator offset over 300 samples
----------------------------------

The comparator's offset sigma is signed off on 40 mismatch samples at every combination. The combination with
the largest sigma in the last whole sign-off (tt, -40 C, 1.71 V, common mode 0.85 V) was run once more with 300
samples, from the project's root:

.. code-block:: sh

   signoff sim signoff/ullage.toml comparator_offset --corner tt --samples 300 \
       --at temp=-40 --at vdd=1.71 --at vcm=0.85 -j 3 --out build/h3/offset300

Each ``--at`` sets one name, because commas in a value would make a sweep. Sample N runs with seed N.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 300 (seeds 1 to 300)
   * - Sigma (n - 1)
     - 2.125 mV
   * - Mean
     - 0.008 mV
   * - Worst sample
     - +6.188 mV (seed 259)
   * - Most negative sample
     - -5.415 mV
   * - Limit on sigma
     - 3 mV

The 300-sample sigma meets the 3 mV limit, and lies close to the 1.94 mV that 40 samples gave.

Buffer offset and VBE spread
----------------------------

Two more mismatch rows are part of the sign-off, each with 40 samples at tt. The buffer_offset bench runs the
reference buffer as a follower on the real bias, driving the string with a held code and the comparator, and
prints vtop less vref from an operating point. The pnp bench gives VBE at -40 C and 125 C. Each bound is 1.35
times a sigma estimated from the kit's mismatch coefficients and every device's sensitivity at the tt operating
point, the reasoning of which is given in the row. The sensor's spread comes almost wholly from the bias
mirrors, through UT ln(I). The kit's pnp_05v5 model has mismatch on IS (which also scales XTI) and on BF, but it
moves VBE by less than 0.13 mV here.

The figures below are from these runs on 2026-12-25:

.. code-block:: sh

   signoff sim signoff/ullage.toml buffer_offset --corner tt --samples 40 -j 3 --out build/h3/bo
   signoff sim signoff/ullage.toml pnp --corner tt --samples 40 -j 3 --out build/h3/pnp

.. list-table::
   :header-rows: 1

   * - Row
     - Estimate
     - Bound
     - Sigma
     - Mean
     - Range
   * - buffer_offset_sigma
     - 2.11 mV
     - 2.9 mV
     - 1.888 mV
     - -0.366 mV
     - -5.771 to 3.780 mV
   * - vbe_cold_sigma
     - 2.20 mV
     - 3.0 mV
     - 2.182 mV
     - 786.16 mV
     - 780.55 to 791.08 mV
   * - vbe_hot_sigma
     - 2.41 mV
     - 3.3 mV
     - 2.386 mV
     - 468.02 mV
     - 462.16 to 473.46 mV

A buffer offset scales every tap by the same factor, so it is a gain error of the window that the two-point trim
removes, like the VBE spread.
