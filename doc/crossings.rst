Crossings
=========

Each block's shortest bench runs once at corners beyond the three that the specification locks,
from ``make crossings`` (``crossings/run.py``, configuration ``crossings/crossings.toml``). The
figures come from the schematic, as in the whole-circuit runs, and for the rows marked
drawn from the drawn ota extracted (``crossings/ota.toml``). These runs are outside CI; a bench with no row of its own prints its
figures.

Corners:

- ``ss_cold``: ss, 1.08 V, -20 C
- ``ff_low_hot``: ff, 1.08 V, 85 C
- ``ss_low_hot``: ss, 1.08 V, 85 C
- ``ss_cold_fast_passives``: ss, 1.08 V, -20 C, resistors and capacitors bcs
- ``ff_hot_slow_passives``: ff, 1.32 V, 85 C, resistors and capacitors wcs

Benches:

- ``ota1`` for ota (first integrator)
- ``ota2`` for ota (second integrator)
- ``startup`` for bias
- ``comparator`` for comparator, driven by the clock generator
- ``switch`` for tgate
- ``ota1_drawn`` for ota (first integrator), drawn and extracted
- ``ota2_drawn`` for ota (second integrator), drawn and extracted

0 of 65 rows missed or did not run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Row
     - Result
   * - ota1
     - ss_cold
     - ota1_gain
     - met on the schematic: 63.3272 dB (at least 50) at ss_cold
   * - ota1
     - ss_cold
     - ota1_phase_margin
     - met on the schematic: 75.2528 deg (at least 55) at ss_cold
   * - ota1
     - ss_cold
     - ota1_cm_phase_margin
     - met on the schematic: 70.8605 deg (at least 55) at ss_cold
   * - ota1
     - ff_low_hot
     - ota1_gain
     - met on the schematic: 58.3784 dB (at least 50) at ff_low_hot
   * - ota1
     - ff_low_hot
     - ota1_phase_margin
     - met on the schematic: 68.0348 deg (at least 55) at ff_low_hot
   * - ota1
     - ff_low_hot
     - ota1_cm_phase_margin
     - met on the schematic: 62.4123 deg (at least 55) at ff_low_hot
   * - ota1
     - ss_low_hot
     - ota1_gain
     - met on the schematic: 57.6697 dB (at least 50) at ss_low_hot
   * - ota1
     - ss_low_hot
     - ota1_phase_margin
     - met on the schematic: 73.1865 deg (at least 55) at ss_low_hot
   * - ota1
     - ss_low_hot
     - ota1_cm_phase_margin
     - met on the schematic: 68.093 deg (at least 55) at ss_low_hot
   * - ota1
     - ss_cold_fast_passives
     - ota1_gain
     - met on the schematic: 59.4712 dB (at least 50) at ss_cold_fast_passives
   * - ota1
     - ss_cold_fast_passives
     - ota1_phase_margin
     - met on the schematic: 70.6598 deg (at least 55) at ss_cold_fast_passives
   * - ota1
     - ss_cold_fast_passives
     - ota1_cm_phase_margin
     - met on the schematic: 62.8102 deg (at least 55) at ss_cold_fast_passives
   * - ota1
     - ff_hot_slow_passives
     - ota1_gain
     - met on the schematic: 62.0901 dB (at least 50) at ff_hot_slow_passives
   * - ota1
     - ff_hot_slow_passives
     - ota1_phase_margin
     - met on the schematic: 73.8106 deg (at least 55) at ff_hot_slow_passives
   * - ota1
     - ff_hot_slow_passives
     - ota1_cm_phase_margin
     - met on the schematic: 72.752 deg (at least 55) at ff_hot_slow_passives
   * - ota2
     - ss_cold
     - ota2_phase_margin
     - met on the schematic: 90.5027 deg (at least 55) at ss_cold
   * - ota2
     - ss_cold
     - ota2_cm_phase_margin
     - met on the schematic: 86.6505 deg (at least 55) at ss_cold
   * - ota2
     - ff_low_hot
     - ota2_phase_margin
     - met on the schematic: 89.4594 deg (at least 55) at ff_low_hot
   * - ota2
     - ff_low_hot
     - ota2_cm_phase_margin
     - met on the schematic: 78.3646 deg (at least 55) at ff_low_hot
   * - ota2
     - ss_low_hot
     - ota2_phase_margin
     - met on the schematic: 90.3887 deg (at least 55) at ss_low_hot
   * - ota2
     - ss_low_hot
     - ota2_cm_phase_margin
     - met on the schematic: 83.7786 deg (at least 55) at ss_low_hot
   * - ota2
     - ss_cold_fast_passives
     - ota2_phase_margin
     - met on the schematic: 89.0222 deg (at least 55) at ss_cold_fast_passives
   * - ota2
     - ss_cold_fast_passives
     - ota2_cm_phase_margin
     - met on the schematic: 77.7205 deg (at least 55) at ss_cold_fast_passives
   * - ota2
     - ff_hot_slow_passives
     - ota2_phase_margin
     - met on the schematic: 92.1383 deg (at least 55) at ff_hot_slow_passives
   * - ota2
     - ff_hot_slow_passives
     - ota2_cm_phase_margin
     - met on the schematic: 90.3575 deg (at least 55) at ff_hot_slow_passives
   * - startup
     - ss_cold
     - bias_startup
     - met on the schematic: 3.24442e-05 % (at most 2) at ss_cold
   * - startup
     - ff_low_hot
     - bias_startup
     - met on the schematic: 0 % (at most 2) at ff_low_hot
   * - startup
     - ss_low_hot
     - bias_startup
     - met on the schematic: 0 % (at most 2) at ss_low_hot
   * - startup
     - ss_cold_fast_passives
     - bias_startup
     - met on the schematic: 2.55e-05 % (at most 2) at ss_cold_fast_passives
   * - startup
     - ff_hot_slow_passives
     - bias_startup
     - met on the schematic: 1.77349e-05 % (at most 2) at ff_hot_slow_passives
   * - comparator
     - ss_cold
     - (no row)
     - printed: qdecided=3.0589e-08..1.08, qbdecided=2.372e-08..1.08, vsupply=1.08, tclock=8.8387e-06..2.0558e-05, tout=8.8472e-06..2.0566e-05, icomp=-6.4527e-08, kickpmax=0.010223, kickpmin=-0.0060146, kickdmax=0.0022348, kickdmin=-0.0022343, offset_mv=-0.0036621, tres_ns=8.429, idd_ua=0.064528, kickback_mv=10.223, kickback_diff_mv=2.2348
   * - comparator
     - ff_low_hot
     - (no row)
     - printed: qdecided=4.3345e-06..1.08, qbdecided=4.0637e-06..1.08, vsupply=1.08, tclock=8.8295e-06..2.0548e-05, tout=8.8346e-06..2.0554e-05, icomp=-8.7046e-08, kickpmax=0.015887, kickpmin=-0.010227, kickdmax=0.0030385, kickdmin=-0.0030377, offset_mv=-0.0036621, tres_ns=5.11, idd_ua=0.087046, kickback_mv=15.887, kickback_diff_mv=3.0385
   * - comparator
     - ss_low_hot
     - (no row)
     - printed: qdecided=2.3252e-07..1.08, qbdecided=2.22e-07..1.08, vsupply=1.08, tclock=8.8427e-06..2.0562e-05, tout=8.8511e-06..2.057e-05, icomp=-7.4104e-08, kickpmax=0.011693, kickpmin=-0.0067384, kickdmax=0.0026284, kickdmin=-0.0026285, offset_mv=-0.0036621, tres_ns=8.43, idd_ua=0.074104, kickback_mv=11.693, kickback_diff_mv=2.6285
   * - comparator
     - ss_cold_fast_passives
     - (no row)
     - printed: qdecided=3.061e-08..1.08, qbdecided=2.3724e-08..1.08, vsupply=1.08, tclock=8.8363e-06..2.0555e-05, tout=8.8438e-06..2.0563e-05, icomp=-5.5809e-08, kickpmax=0.010276, kickpmin=-0.006443, kickdmax=0.0019877, kickdmin=-0.0019874, offset_mv=-0.0036621, tres_ns=7.51, idd_ua=0.055809, kickback_mv=10.276, kickback_diff_mv=1.9877
   * - comparator
     - ff_hot_slow_passives
     - (no row)
     - printed: qdecided=4.0826e-06..1.32, qbdecided=3.9324e-06..1.32, vsupply=1.32, tclock=8.8261e-06..2.0545e-05, tout=8.8317e-06..2.0551e-05, icomp=-1.3086e-07, kickpmax=0.016548, kickpmin=-0.0092321, kickdmax=0.0032968, kickdmin=-0.0032968, offset_mv=-0.0036621, tres_ns=5.57, idd_ua=0.13086, kickback_mv=16.548, kickback_diff_mv=3.2968
   * - switch
     - ss_cold
     - input_switch
     - met on the schematic: 7.8 uV (at most 50) at ss_cold
   * - switch
     - ff_low_hot
     - input_switch
     - met on the schematic: 17.4 uV (at most 50) at ff_low_hot
   * - switch
     - ss_low_hot
     - input_switch
     - met on the schematic: 7 uV (at most 50) at ss_low_hot
   * - switch
     - ss_cold_fast_passives
     - input_switch
     - met on the schematic: 9.2 uV (at most 50) at ss_cold_fast_passives
   * - switch
     - ff_hot_slow_passives
     - input_switch
     - met on the schematic: 5.4 uV (at most 50) at ff_hot_slow_passives
   * - ota1 (drawn)
     - ss_cold
     - ota1_phase_margin
     - met: 72.9442 deg (at least 55) at ss_cold
   * - ota1 (drawn)
     - ss_cold
     - ota1_gain
     - met: 63.416 dB (at least 50) at ss_cold
   * - ota1 (drawn)
     - ss_cold
     - ota1_cm_phase_margin
     - met: 65.0955 deg (at least 55) at ss_cold
   * - ota1 (drawn)
     - ff_low_hot
     - ota1_phase_margin
     - met: 65.7127 deg (at least 55) at ff_low_hot
   * - ota1 (drawn)
     - ff_low_hot
     - ota1_gain
     - met: 58.4265 dB (at least 50) at ff_low_hot
   * - ota1 (drawn)
     - ff_low_hot
     - ota1_cm_phase_margin
     - met: 58.0206 deg (at least 55) at ff_low_hot
   * - ota1 (drawn)
     - ss_low_hot
     - ota1_phase_margin
     - met: 70.9316 deg (at least 55) at ss_low_hot
   * - ota1 (drawn)
     - ss_low_hot
     - ota1_gain
     - met: 58.1274 dB (at least 50) at ss_low_hot
   * - ota1 (drawn)
     - ss_low_hot
     - ota1_cm_phase_margin
     - met: 62.7161 deg (at least 55) at ss_low_hot
   * - ota1 (drawn)
     - ss_cold_fast_passives
     - ota1_phase_margin
     - met: 135.255 deg (at least 55) at ss_cold_fast_passives
   * - ota1 (drawn)
     - ss_cold_fast_passives
     - ota1_gain
     - met: 59.6408 dB (at least 50) at ss_cold_fast_passives
   * - ota1 (drawn)
     - ss_cold_fast_passives
     - ota1_cm_phase_margin
     - met: 65.1103 deg (at least 55) at ss_cold_fast_passives
   * - ota1 (drawn)
     - ff_hot_slow_passives
     - ota1_phase_margin
     - met: 71.2818 deg (at least 55) at ff_hot_slow_passives
   * - ota1 (drawn)
     - ff_hot_slow_passives
     - ota1_gain
     - met: 62.2426 dB (at least 50) at ff_hot_slow_passives
   * - ota1 (drawn)
     - ff_hot_slow_passives
     - ota1_cm_phase_margin
     - met: 66.4384 deg (at least 55) at ff_hot_slow_passives
   * - ota2 (drawn)
     - ss_cold
     - ota2_phase_margin
     - met: 89.8239 deg (at least 55) at ss_cold
   * - ota2 (drawn)
     - ss_cold
     - ota2_cm_phase_margin
     - met: 80.3129 deg (at least 55) at ss_cold
   * - ota2 (drawn)
     - ff_low_hot
     - ota2_phase_margin
     - met: 88.6861 deg (at least 55) at ff_low_hot
   * - ota2 (drawn)
     - ff_low_hot
     - ota2_cm_phase_margin
     - met: 73.99 deg (at least 55) at ff_low_hot
   * - ota2 (drawn)
     - ss_low_hot
     - ota2_phase_margin
     - met: 89.6606 deg (at least 55) at ss_low_hot
   * - ota2 (drawn)
     - ss_low_hot
     - ota2_cm_phase_margin
     - met: 77.9489 deg (at least 55) at ss_low_hot
   * - ota2 (drawn)
     - ss_cold_fast_passives
     - ota2_phase_margin
     - met: 88.4056 deg (at least 55) at ss_cold_fast_passives
   * - ota2 (drawn)
     - ss_cold_fast_passives
     - ota2_cm_phase_margin
     - met: 73.5653 deg (at least 55) at ss_cold_fast_passives
   * - ota2 (drawn)
     - ff_hot_slow_passives
     - ota2_phase_margin
     - met: 91.2394 deg (at least 55) at ff_hot_slow_passives
   * - ota2 (drawn)
     - ff_hot_slow_passives
     - ota2_cm_phase_margin
     - met: 82.9309 deg (at least 55) at ff_hot_slow_passives
