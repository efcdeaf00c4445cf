.. =============================================================================
.. electrical_table.rst  Generated electrical table, do not edit
.. =============================================================================
.. Written by doc/table.py (make datasheet-table) from the sign-off runs
.. wolra of revision ef3955c (OPEN), wolra_core of revision ef3955c (PASS). Edit the generator, not this file.

The figures below come from ``signoff run signoff/wolra.toml`` (build/signoff/wolra, revision ef3955c, ended SIGNOFF OPEN) and ``signoff run signoff/wolra_core.toml`` (build/signoff/wolra_core, revision ef3955c, ended SIGNOFF PASS). Min and max are taken over every corner, sample and swept value of a row, and typ is the value at tt, or its range where a row sweeps a parameter there. The column From gives the netlists that the bench read, as listed in Table 8. The rows of the specification and of the project are listed in Table 5.

.. list-table:: Table 5. Rows of the specification and the project
   :header-rows: 1
   :widths: 18 9 12 9 6 12 10 12 10

   * - Row
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
     - Status
     - Run
   * - read_typical
     - 0
     - 0
     - 0
     - bits
     - at most 0
     - extracted
     - met
     - wolra
   * - read_corners
     - 0
     - 0
     - 0
     - bits
     - at most 0
     - extracted
     - met
     - wolra
   * - fast_latency
     - 4.126
     - 5.548 to 5.676
     - 8.539
     - ns
     - at most 60
     - extracted
     - met
     - wolra
   * - quiet_corner
     - 5.125
     - 5.25 to 5.375
     - 5.5
     - MHz
     - at most 10
     - extracted
     - met
     - wolra
   * - quiet_corner_stretch
     - 5.125
     - 5.25 to 5.375
     - 5.5
     - MHz
     - at most 5
     - extracted
     - missed (stretch)
     - wolra
   * - quiet_energy
     - 14.22
     - 14.22 to 18.25
     - 18.25
     - pJ
     - at most 30
     - extracted
     - met
     - wolra
   * - sequencer_energy
     - 12.96
     - 12.96
     - 12.96
     - pJ
     - reported
     - flow
     - measured (stretch)
     - wolra
   * - leakage
     - 9.029
     - -
     - 9.029
     - nA
     - at most 200
     - extracted
     - met
     - wolra
   * - sequencer_leakage
     - 2936
     - 2936
     - 2936
     - nW
     - reported
     - flow
     - measured (stretch)
     - wolra
   * - bitline_differential
     - 140.1
     - -
     - 214.5
     - mV
     - at least 0
     - extracted
     - met
     - wolra
   * - latch_offset_sigma
     - 9.299
     - -
     - 9.299
     - mV
     - reported
     - extracted
     - measured (stretch)
     - wolra
   * - bias_startup
     - 0.511
     - 0.6315
     - 0.7182
     - us
     - at most 2
     - schematic
     - met
     - wolra
   * - intact_fuse
     - 142.9
     - 182.5
     - 225.1
     - ohm
     - at most 300
     - devices
     - met
     - wolra
   * - model_agreement
     - 38.64
     - 38.64
     - 38.64
     - %
     - at most 20
     - model and extracted
     - missed (open)
     - wolra
   * - sequencer_bench
     - 0
     - 0
     - 0
     - -
     - at most 0
     - RTL
     - met
     - wolra
   * - sequencer_reset
     - 0
     - 0
     - 0
     - -
     - at most 0
     - RTL
     - met
     - wolra
   * - flow_route
     - 0
     - 0
     - 0
     - -
     - at most 0
     - flow
     - met
     - wolra
   * - flow_setup_slow
     - 1.272
     - 1.272
     - 1.272
     - ns
     - at least 0
     - flow
     - met
     - wolra
   * - flow_hold_slow
     - 0.5668
     - 0.5668
     - 0.5668
     - ns
     - at least 0
     - flow
     - met
     - wolra
   * - flow_setup_fast
     - 8.493
     - 8.493
     - 8.493
     - ns
     - at least 0
     - flow
     - met
     - wolra
   * - flow_hold_fast
     - 0.1922
     - 0.1922
     - 0.1922
     - ns
     - at least 0
     - flow
     - met
     - wolra
   * - column_typical
     - 0
     - 0
     - 0
     - bits
     - at most 0
     - extracted
     - met
     - wolra
   * - uniform_words
     - 0
     - 0
     - 0
     - bits
     - at most 0
     - extracted
     - met
     - wolra
   * - strobe_order
     - 306
     - 415
     - 626
     - ps
     - at least 50
     - extracted
     - met
     - wolra
   * - bias_powerdown
     - 0.02516
     - 0.02977
     - 0.06506
     - nA
     - at most 10
     - schematic
     - met
     - wolra
   * - quiet_pins
     - 5.25
     - 5.375
     - 5.625
     - MHz
     - at most 10
     - extracted
     - met
     - wolra
   * - quiet_bounce
     - 1.498
     - 2.649 to 2.65
     - 2.65
     - mV
     - at most 10
     - extracted
     - met
     - wolra
   * - quiet_word_line
     - 98.26
     - 99.91
     - 99.99
     - %
     - at least 90
     - model and extracted
     - met
     - wolra
   * - bitline_ratio
     - 0.02823
     - 0.02823
     - 0.2773
     - %
     - at most 0.5
     - extracted
     - met
     - wolra
   * - core_read
     - 0
     - 0
     - 0
     - bits
     - at most 0
     - extracted
     - met
     - wolra_core

The goals, which combine the figures of rows, are listed in Table 6.

.. list-table:: Table 6. Goals
   :header-rows: 1
   :widths: 30 10 14 16 14 12

   * - Goal
     - Value
     - Limit
     - From
     - Status
     - Run
   * - quiet_energy_all_pins_pj
     - 31.21
     - at most 30
     - extracted and flow
     - missed (open)
     - wolra
   * - differential_over_offset_sigma
     - 15.06
     - at least 5
     - extracted
     - met
     - wolra

The benches also print figures that no row judges. They are listed in Table 7.

.. list-table:: Table 7. Printed figures
   :header-rows: 1
   :widths: 30 10 14 10 8 12 12

   * - Figure
     - Min
     - Typ
     - Max
     - Unit
     - From
     - Run
   * - read.bl_precharged_pct
     - 99.6
     - 100
     - 100
     - %
     - extracted
     - wolra
   * - read.errors_fast
     - 0
     - 0
     - 0
     - bits
     - extracted
     - wolra
   * - read.errors_quiet
     - 0
     - 0
     - 0
     - bits
     - extracted
     - wolra
   * - read.quiet_ground_mhz
     - 5.25
     - 5.375
     - 5.5
     - MHz
     - extracted
     - wolra
   * - read.quiet_hf_pct
     - 99.1
     - 99.33 to 99.34
     - 99.44
     - %
     - extracted
     - wolra
   * - read.unread_reports
     - 0
     - 0
     - 0
     - -
     - extracted
     - wolra
   * - read.wl_to_dstb_ns
     - 50
     - 50
     - 50
     - ns
     - extracted
     - wolra
   * - column_mc.common_fast
     - 0.1919
     - 0.2825
     - 0.3796
     - -
     - extracted
     - wolra
   * - column_mc.common_quiet
     - 0.4891
     - 0.5913
     - 0.7054
     - -
     - extracted
     - wolra
   * - latch_mc.energy_pj
     - 0.1627
     - -
     - 0.1639
     - pJ
     - extracted
     - wolra
   * - bias_startup.ibias_ua
     - 1.554
     - 1.99
     - 2.604
     - uA
     - schematic
     - wolra
   * - bias_startup.istart_na
     - 0.001731
     - 0.002236
     - 0.003761
     - nA
     - schematic
     - wolra
   * - bias_startup.iunit_ua
     - 0.5767
     - 0.7473
     - 0.9888
     - uA
     - schematic
     - wolra
   * - fuse.ref_ohm
     - 1282
     - 1468
     - 1650
     - ohm
     - devices
     - wolra
   * - uniform.source_line_mv
     - 15.9
     - 24.37 to 24.45
     - 27.13
     - mV
     - extracted
     - wolra
   * - ratio.bl_ff
     - 133.9
     - 137.8
     - 142.1
     - fF
     - extracted
     - wolra
   * - ratio.bl_ns
     - 15.18
     - 17.36
     - 18.72
     - ns
     - extracted
     - wolra
   * - ratio.blr_ns
     - 15.22
     - 17.35
     - 18.68
     - ns
     - extracted
     - wolra
   * - ratio.error_pct
     - -0.1832
     - -0.02823
     - 0.2773
     - %
     - extracted
     - wolra
   * - ratio.hold_margin_ns
     - 0.863
     - 4.008
     - 5.505
     - ns
     - extracted
     - wolra
   * - model.cl_ff
     - 569.6
     - 597.1
     - 620.7
     - fF
     - model and extracted
     - wolra
   * - model.corner_mhz
     - 5.75
     - 7.625
     - 8
     - MHz
     - model and extracted
     - wolra
   * - model.corner_pulse_error_pct
     - 6.452
     - 43.18
     - 43.18
     - %
     - model and extracted
     - wolra
   * - model.corner_pulse_mhz
     - 5.875
     - 7.875
     - 8.25
     - MHz
     - model and extracted
     - wolra
   * - model.corner_rule_error_pct
     - 24.62
     - 66.8
     - 66.8
     - %
     - model and extracted
     - wolra
   * - model.corner_rule_fast_mhz
     - 153.7
     - 194.6
     - 200.6
     - MHz
     - model and extracted
     - wolra
   * - model.corner_rule_mhz
     - 6.685
     - 9.174
     - 9.658
     - MHz
     - model and extracted
     - wolra
   * - model.energy_fast_pj
     - 1.516
     - 1.963
     - 2.471
     - pJ
     - model and extracted
     - wolra
   * - model.energy_quiet_pj
     - 1.541
     - 1.998
     - 2.518
     - pJ
     - model and extracted
     - wolra
   * - model.i_p_quiet_ua
     - 12.12
     - 21.89
     - 33.28
     - uA
     - model and extracted
     - wolra
   * - model.kp_fast_ua_v2
     - 1004
     - 1149
     - 1322
     - -
     - model and extracted
     - wolra
   * - model.kp_ua_v2
     - 54.57
     - 63.67
     - 72.74
     - -
     - model and extracted
     - wolra
   * - model.latency_fast_ns
     - 4.9
     - 5.62
     - 7.35
     - ns
     - model and extracted
     - wolra
   * - model.latency_quiet_ns
     - 82.96
     - 100.1
     - 129.7
     - ns
     - model and extracted
     - wolra
   * - model.qg_fast_fc
     - 13.08
     - 15.97
     - 19.09
     - -
     - model and extracted
     - wolra
   * - model.qg_quiet_fc
     - 28.65
     - 35.33
     - 42.54
     - -
     - model and extracted
     - wolra
   * - model.ramp_delay_fast_ns
     - -0.078
     - 0.154
     - 0.482
     - ns
     - model and extracted
     - wolra
   * - model.ramp_delay_quiet_ns
     - 3.708
     - 4.919
     - 6.355
     - ns
     - model and extracted
     - wolra
   * - model.t_psl_quiet_ns
     - 52.41
     - 67.6
     - 92.76
     - ns
     - model and extracted
     - wolra
   * - model.t_tw_quiet_ns
     - 100.9
     - 118.6
     - 151.8
     - ns
     - model and extracted
     - wolra
   * - model.tf_fast_ns
     - 4.215
     - 4.215
     - 4.958
     - ns
     - model and extracted
     - wolra
   * - model.tf_quiet_ns
     - 34.35
     - 48.59
     - 53.16
     - ns
     - model and extracted
     - wolra
   * - model.transistor_corner_mhz
     - 5
     - 5.5
     - 7.75
     - MHz
     - model and extracted
     - wolra
   * - model.transistor_energy_quiet_pj
     - 1.577
     - 2.068
     - 2.604
     - pJ
     - model and extracted
     - wolra
   * - model.transistor_i_p_quiet_ua
     - 12.01
     - 21.18
     - 31.28
     - uA
     - model and extracted
     - wolra
   * - model.transistor_latency_fast_ns
     - 3.637
     - 4.686
     - 6.809
     - ns
     - model and extracted
     - wolra
   * - model.transistor_latency_quiet_ns
     - 77.58
     - 93.82
     - 121.7
     - ns
     - model and extracted
     - wolra
   * - model.transistor_t_psl_quiet_ns
     - 51.63
     - 62.43
     - 72.98
     - ns
     - model and extracted
     - wolra
   * - model.transistor_t_tw_quiet_ns
     - 98.52
     - 117.2
     - 142.2
     - ns
     - model and extracted
     - wolra
   * - model.vtp_fast_v
     - 0.6293
     - 0.7819
     - 0.8883
     - -
     - model and extracted
     - wolra
   * - model.vtp_v
     - 0.8756
     - 0.9707
     - 1.032
     - -
     - model and extracted
     - wolra
   * - core_read.differential_mv
     - 253.7
     - 357.8
     - 399.6
     - mV
     - extracted
     - wolra_core
   * - core_read.latency_fast_ns
     - 3.05
     - 4.168 to 4.204
     - 5.974
     - ns
     - extracted
     - wolra_core

A bench marked extracted reads the drawn leaves from their layouts, with wiring capacitance, and every other leaf from its schematic. A bench marked devices simulates devices of the kit and no cell of the project. The netlists that sign-off supplies to each bench are listed in Table 8, and a deck can include further netlists itself.

.. list-table:: Table 8. Netlists of the benches
   :header-rows: 1
   :widths: 14 40 34 12

   * - Bench
     - Extracted
     - Schematic
     - Run
   * - read
     - wolra_col, wolra_refcol, wolra_sa, wolra_strobe, wolra_wldrv
     - wolra_bias, wolra_damp, wolra_decap, wolra_predrv
     - wolra
   * - leakage
     - wolra_col, wolra_refcol, wolra_sa, wolra_strobe, wolra_wldrv
     - wolra_bias, wolra_damp, wolra_decap, wolra_predrv
     - wolra
   * - column_mc
     - wolra_col, wolra_refcol, wolra_sa, wolra_strobe, wolra_wldrv
     - wolra_bias, wolra_damp, wolra_decap, wolra_predrv
     - wolra
   * - latch_mc
     - wolra_sa, wolra_strobe
     - none
     - wolra
   * - bias_startup
     - none
     - wolra_bias
     - wolra
   * - fuse
     - none
     - none
     - wolra
   * - uniform
     - wolra_col, wolra_refcol, wolra_sa, wolra_strobe, wolra_wldrv
     - wolra_bias, wolra_damp, wolra_decap, wolra_predrv
     - wolra
   * - ratio
     - wolra_col, wolra_refcol, wolra_sa, wolra_strobe
     - none
     - wolra
   * - core_read
     - wolra_col, wolra_refcol, wolra_sa, wolra_strobe, wolra_wldrv
     - none
     - wolra_core
