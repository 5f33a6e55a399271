===================
cricyc at crossings
===================

Each block's shortest bench was run once on the schematic at the
crossings of the specification's ranges, outside CI, by `make crossings`
(make crossings on commit 493ca52, 2026-12-21). The corners are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ff_hot_low
     - ff, 1.14 V, 85 C, typical passives
   * - ss_cold_bcs
     - ss, 1.14 V, -20 C, bcs passives
   * - ff_hot_wcs
     - ff, 1.32 V, 85 C, wcs passives

The figures with a limit are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corner
     - Value
     - Result
   * - ota_gain
     - ota_ac.gain_db
     - min 66
     - ff_hot_low
     - 82.28
     - met
   * - hold_settling
     - settle.t_settle_ns
     - max 350
     - ff_hot_low
     - 249.7
     - met
   * - residue_gain
     - residue.gain_error_pct
     - -0.1 to 0.1
     - ff_hot_low
     - -0.1141
     - missed
   * - hold_phase_margin
     - hold_loop.pm_deg
     - min 60
     - ff_hot_low
     - 79.91
     - met
   * - unity_phase_margin
     - unity_loop.pm_deg
     - min 45
     - ff_hot_low
     - 104.5
     - met
   * - cmfb_phase_margin
     - cmfb_loop.pm_deg
     - min 45
     - ff_hot_low
     - 74.31
     - met
   * - comparator_threshold
     - cmp_threshold.error_mv
     - -60 to 60
     - ff_hot_low
     - -1.094
     - met
   * - ota_gain
     - ota_ac.gain_db
     - min 66
     - ss_cold_bcs
     - 96.16
     - met
   * - hold_settling
     - settle.t_settle_ns
     - max 350
     - ss_cold_bcs
     - 239.9
     - met
   * - residue_gain
     - residue.gain_error_pct
     - -0.1 to 0.1
     - ss_cold_bcs
     - -0.05617
     - met
   * - hold_phase_margin
     - hold_loop.pm_deg
     - min 60
     - ss_cold_bcs
     - 69.42
     - met
   * - unity_phase_margin
     - unity_loop.pm_deg
     - min 45
     - ss_cold_bcs
     - 89.73
     - met
   * - cmfb_phase_margin
     - cmfb_loop.pm_deg
     - min 45
     - ss_cold_bcs
     - 65.87
     - met
   * - comparator_threshold
     - cmp_threshold.error_mv
     - -60 to 60
     - ss_cold_bcs
     - 1.094
     - met
   * - ota_gain
     - ota_ac.gain_db
     - min 66
     - ff_hot_wcs
     - 87.78
     - met
   * - hold_settling
     - settle.t_settle_ns
     - max 350
     - ff_hot_wcs
     - 300
     - met
   * - residue_gain
     - residue.gain_error_pct
     - -0.1 to 0.1
     - ff_hot_wcs
     - -0.1037
     - missed
   * - hold_phase_margin
     - hold_loop.pm_deg
     - min 60
     - ff_hot_wcs
     - none
     - no figure
   * - unity_phase_margin
     - unity_loop.pm_deg
     - min 45
     - ff_hot_wcs
     - 116.6
     - met
   * - cmfb_phase_margin
     - cmfb_loop.pm_deg
     - min 45
     - ff_hot_wcs
     - 79.69
     - met
   * - comparator_threshold
     - cmp_threshold.error_mv
     - -60 to 60
     - ff_hot_wcs
     - -1.094
     - met

18 figures met their limits and 3 were missed or not printed. Every such case stands in signoff/pending with its reason.
