Crossings
=========

Each block's shortest bench runs once at corners beyond the three that the specification locks,
from ``make crossings`` (``crossings/run.py``, configuration ``crossings/crossings.toml``). The
figures come from the schematic, with the drawn ota extracted. These runs are outside CI.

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

6 of 38 rows missed or did not run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Row
     - Result
   * - ota1
     - ss_cold
     - ota1_gain
     - met on the schematic: 63.5836 dB (at least 50) at ss_cold
   * - ota1
     - ss_cold
     - ota1_phase_margin
     - met on the schematic: 73.1669 deg (at least 55) at ss_cold
   * - ota1
     - ss_cold
     - ota1_cm_phase_margin
     - met on the schematic: 62.7653 deg (at least 55) at ss_cold
   * - ota1
     - ff_low_hot
     - ota1_gain
     - met on the schematic: 58.2727 dB (at least 50) at ff_low_hot
   * - ota1
     - ff_low_hot
     - ota1_phase_margin
     - met on the schematic: 66.0377 deg (at least 55) at ff_low_hot
   * - ota1
     - ff_low_hot
     - ota1_cm_phase_margin
     - met on the schematic: 58.9837 deg (at least 55) at ff_low_hot
   * - ota1
     - ss_low_hot
     - ota1_gain
     - met on the schematic: 58.0488 dB (at least 50) at ss_low_hot
   * - ota1
     - ss_low_hot
     - ota1_phase_margin
     - met on the schematic: 71.1975 deg (at least 55) at ss_low_hot
   * - ota1
     - ss_low_hot
     - ota1_cm_phase_margin
     - met on the schematic: 62.5446 deg (at least 55) at ss_low_hot
   * - ota1
     - ss_cold_fast_passives
     - (bench)
     - did not run: exit 1: Not a sign-off. Schematic of sg13g2_buf_1, bias, tgate; runs in build/crossings/ota1_ss_cold_fast_passives/spec
   * - ota1
     - ff_hot_slow_passives
     - ota1_gain
     - met on the schematic: 62.0725 dB (at least 50) at ff_hot_slow_passives
   * - ota1
     - ff_hot_slow_passives
     - ota1_phase_margin
     - met on the schematic: 71.6104 deg (at least 55) at ff_hot_slow_passives
   * - ota1
     - ff_hot_slow_passives
     - ota1_cm_phase_margin
     - met on the schematic: 67.1104 deg (at least 55) at ff_hot_slow_passives
   * - ota2
     - ss_cold
     - ota2_phase_margin
     - met on the schematic: 89.9515 deg (at least 55) at ss_cold
   * - ota2
     - ss_cold
     - ota2_cm_phase_margin
     - met on the schematic: 77.0618 deg (at least 55) at ss_cold
   * - ota2
     - ff_low_hot
     - ota2_phase_margin
     - met on the schematic: 88.8374 deg (at least 55) at ff_low_hot
   * - ota2
     - ff_low_hot
     - ota2_cm_phase_margin
     - met on the schematic: 75.6548 deg (at least 55) at ff_low_hot
   * - ota2
     - ss_low_hot
     - ota2_phase_margin
     - met on the schematic: 89.8017 deg (at least 55) at ss_low_hot
   * - ota2
     - ss_low_hot
     - ota2_cm_phase_margin
     - met on the schematic: 77.7051 deg (at least 55) at ss_low_hot
   * - ota2
     - ss_cold_fast_passives
     - ota2_phase_margin
     - met on the schematic: 88.5281 deg (at least 55) at ss_cold_fast_passives
   * - ota2
     - ss_cold_fast_passives
     - ota2_cm_phase_margin
     - met on the schematic: 67.7781 deg (at least 55) at ss_cold_fast_passives
   * - ota2
     - ff_hot_slow_passives
     - ota2_phase_margin
     - met on the schematic: 91.387 deg (at least 55) at ff_hot_slow_passives
   * - ota2
     - ff_hot_slow_passives
     - ota2_cm_phase_margin
     - met on the schematic: 84.2357 deg (at least 55) at ff_hot_slow_passives
   * - startup
     - ss_cold
     - bias_startup
     - met on the schematic: 0 % (at most 2) at ss_cold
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
     - met on the schematic: 0 % (at most 2) at ss_cold_fast_passives
   * - startup
     - ff_hot_slow_passives
     - bias_startup
     - met on the schematic: 0 % (at most 2) at ff_hot_slow_passives
   * - comparator
     - ss_cold
     - (bench)
     - did not run: exit 0: Not a sign-off. Schematic of sg13g2_inv_1, clockgen, comparator, sg13g2_buf_1; runs in build/crossings/comparator_ss_cold/spec
   * - comparator
     - ff_low_hot
     - (bench)
     - did not run: exit 0: Not a sign-off. Schematic of sg13g2_inv_1, clockgen, comparator, sg13g2_buf_1; runs in build/crossings/comparator_ff_low_hot/spec
   * - comparator
     - ss_low_hot
     - (bench)
     - did not run: exit 0: Not a sign-off. Schematic of sg13g2_inv_1, clockgen, comparator, sg13g2_buf_1; runs in build/crossings/comparator_ss_low_hot/spec
   * - comparator
     - ss_cold_fast_passives
     - (bench)
     - did not run: exit 0: Not a sign-off. Schematic of sg13g2_inv_1, clockgen, comparator, sg13g2_buf_1; runs in build/crossings/comparator_ss_cold_fast_passives/spec
   * - comparator
     - ff_hot_slow_passives
     - (bench)
     - did not run: exit 0: Not a sign-off. Schematic of sg13g2_inv_1, clockgen, comparator, sg13g2_buf_1; runs in build/crossings/comparator_ff_hot_slow_passives/spec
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
