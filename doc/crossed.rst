.. scripts/corners.tcl wrote this file from the run folders in build/crossed/runs at commit 451a6bd (ss_cold_ac, ss_cold_model, ff_hot_low_ac, ff_hot_low_model, ff_hot_low_lane, ss_rc_low_ac, ss_rc_low_model, ss_rc_low_lane, ff_rc_high_ac, ff_rc_high_model, tt_rc_high_ac, tt_rc_high_model).

Crossed corners
===============

The locked corners pair slow devices with a hot die and a low supply, and fast devices with a cold die and a high supply. We ran each block's shortest bench once at the crossings that the specification's ranges also allow (supply 0.665 to 0.735 V, 0 to 105 C, resistors and capacitors 20% either way), outside CI. Each crossing is a locked corner with some settings moved through ``signoff sim --at``. The locked corners are unchanged.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Settings moved
   * - ss_cold
     - ss
     - temp=0
   * - ff_hot_low
     - ff
     - temp=105 vdd=0.665
   * - ss_rc_low
     - ss
     - rscale=0.8 cscale=0.8
   * - ff_rc_high
     - ff
     - rscale=1.2 cscale=1.2
   * - tt_rc_high
     - tt
     - rscale=1.2 cscale=1.2

Rows and limits are copied from the table that signoff wrote for each run, and figures are the values that the bench printed. A row that names a condition of its own (for example the boost row with resistors and capacitors 20% low) runs at it unless the crossing sets the same name, so some runs hold two points.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
     - Where
     - Wire
     - Status
     - Wall (min)
     - CPU (min)
     - Log
   * - ``ss_cold_ac``
     - ac
     - ss temp=0.0; ss cscale=0.8 rscale=0.8 temp=0.0
     - 1
     - done
     - 0.56
     - 0.22
     - ``build/crossed/runs/ss_cold_ac.log``
   * - ``ss_cold_model``
     - model
     - ss temp=0.0
     - 1
     - done
     - 9.30
     - 6.26
     - ``build/crossed/runs/ss_cold_model.log``
   * - ``ff_hot_low_ac``
     - ac
     - ff temp=105.0 vdd=0.665; ff cscale=0.8 rscale=0.8 temp=105.0 vdd=0.665
     - 1
     - done
     - 0.61
     - 0.23
     - ``build/crossed/runs/ff_hot_low_ac.log``
   * - ``ff_hot_low_model``
     - model
     - ff temp=105.0 vdd=0.665
     - 1
     - done
     - 5.22
     - 3.61
     - ``build/crossed/runs/ff_hot_low_model.log``
   * - ``ff_hot_low_lane``
     - lane
     - ff temp=105.0 vdd=0.665
     - 1
     - done
     - 17.98
     - 15.14
     - ``build/crossed/runs/ff_hot_low_lane.log``
   * - ``ss_rc_low_ac``
     - ac
     - ss cscale=0.8 rscale=0.8
     - 1
     - done
     - 0.14
     - 0.08
     - ``build/crossed/runs/ss_rc_low_ac.log``
   * - ``ss_rc_low_model``
     - model
     - ss cscale=0.8 rscale=0.8
     - 1
     - done
     - 5.32
     - 3.57
     - ``build/crossed/runs/ss_rc_low_model.log``
   * - ``ss_rc_low_lane``
     - lane
     - ss cscale=0.8 rscale=0.8
     - 1
     - done
     - 18.97
     - 16.06
     - ``build/crossed/runs/ss_rc_low_lane.log``
   * - ``ff_rc_high_ac``
     - ac
     - ff cscale=1.2 rscale=1.2
     - 1
     - done
     - 0.15
     - 0.10
     - ``build/crossed/runs/ff_rc_high_ac.log``
   * - ``ff_rc_high_model``
     - model
     - ff cscale=1.2 rscale=1.2
     - 1
     - done
     - 6.48
     - 5.94
     - ``build/crossed/runs/ff_rc_high_model.log``
   * - ``tt_rc_high_ac``
     - ac
     - tt cscale=1.2 rscale=1.2
     - 1
     - done
     - 0.16
     - 0.10
     - ``build/crossed/runs/tt_rc_high_ac.log``
   * - ``tt_rc_high_model``
     - model
     - tt cscale=1.2 rscale=1.2
     - 1
     - done
     - 5.78
     - 5.45
     - ``build/crossed/runs/tt_rc_high_model.log``

Bench ac
--------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ss_cold at cscale=0.8 rscale=0.8
     - ff_hot_low
     - ff_hot_low at cscale=0.8 rscale=0.8
     - ss_rc_low
     - ff_rc_high
     - tt_rc_high
   * - CTLE boost at 6 GHz over DC, top code, slow corner (schematic)
     - at least 11 dB
     - 14.76 met
     -
     - 13.06 met
     -
     - 12.05 met
     - 16.66 met
     - 15.61 met
   * - CTLE boost at 6 GHz over DC, top code, slow devices with resistors and capacitors 20% low (schematic)
     - at least 11 dB
     -
     - 12.59 met
     -
     - 13.06 met
     - 12.05 met
     - 16.66 met
     - 15.61 met
   * - CTLE boost at 6 GHz over DC, bottom code, slow corner (schematic)
     - at most 4 dB
     - 0.42 met
     -
     - 0.22 met
     -
     - 0.62 met
     - -0.09 met
     - 0.2 met
   * - differential input return loss, worst to 6 GHz, pads included (schematic)
     - at most -10 dB
     - -12.69 met
     -
     - -13.63 met
     -
     - -13.69 met
     - -12.64 met
     - -12.66 met
   * - victim insertion loss at 6 GHz, pads included (channel model)
     - at least 16, at most 16.5 dB
     - 16.24 met
     -
     - 16.24 met
     -
     - 16.24 met
     - 16.24 met
     - 16.24 met
   * - each aggressor's far-end crosstalk under the through path at 6 GHz (channel model)
     - at least 24.5, at most 25 dB
     - 24.75 met
     -
     - 24.75 met
     -
     - 24.75 met
     - 24.75 met
     - 24.75 met
   * - least step of boost at 6 GHz from one code to the next (schematic)
     - at least 0 dB
     - 0.61 met
     -
     - 0.53 met
     -
     - 0.51 met
     - 0.7 met
     - 0.66 met

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_cold at cscale=0.8 rscale=0.8
     - ff_hot_low
     - ff_hot_low at cscale=0.8 rscale=0.8
     - ss_rc_low
     - ff_rc_high
     - tt_rc_high
   * - ``return_loss_db``
     - -12.69
     - -13.68
     - -13.63
     - -13.63
     - -13.69
     - -12.64
     - -12.66
   * - ``boost_top_db``
     - 14.76
     - 12.59
     - 13.06
     - 13.06
     - 12.05
     - 16.66
     - 15.61
   * - ``boost_bottom_db``
     - 0.42
     - 0.38
     - 0.22
     - 0.22
     - 0.62
     - -0.09
     - 0.20
   * - ``boost_code0_db``
     - 0.42
     - 0.38
     - 0.22
     - 0.22
     - 0.62
     - -0.09
     - 0.20
   * - ``boost_code1_db``
     - 1.96
     - 1.68
     - 1.60
     - 1.60
     - 1.78
     - 1.78
     - 1.88
   * - ``boost_code2_db``
     - 3.36
     - 2.87
     - 2.85
     - 2.85
     - 2.84
     - 3.46
     - 3.39
   * - ``boost_code3_db``
     - 4.64
     - 3.96
     - 4.01
     - 4.01
     - 3.83
     - 4.98
     - 4.77
   * - ``boost_code4_db``
     - 5.82
     - 4.94
     - 5.03
     - 5.03
     - 4.74
     - 6.36
     - 6.04
   * - ``boost_code5_db``
     - 6.91
     - 5.88
     - 6.02
     - 6.02
     - 5.61
     - 7.64
     - 7.21
   * - ``boost_code6_db``
     - 7.92
     - 6.77
     - 6.96
     - 6.96
     - 6.43
     - 8.83
     - 8.30
   * - ``boost_code7_db``
     - 8.87
     - 7.58
     - 7.81
     - 7.81
     - 7.20
     - 9.92
     - 9.32
   * - ``boost_code8_db``
     - 9.72
     - 8.29
     - 8.56
     - 8.56
     - 7.87
     - 10.91
     - 10.23
   * - ``boost_code9_db``
     - 10.56
     - 9.02
     - 9.32
     - 9.32
     - 8.56
     - 11.87
     - 11.13
   * - ``boost_code10_db``
     - 11.34
     - 9.67
     - 10.01
     - 10.01
     - 9.19
     - 12.76
     - 11.96
   * - ``boost_code11_db``
     - 12.09
     - 10.32
     - 10.68
     - 10.68
     - 9.81
     - 13.62
     - 12.76
   * - ``boost_code12_db``
     - 12.84
     - 10.98
     - 11.37
     - 11.37
     - 10.45
     - 14.47
     - 13.55
   * - ``boost_code13_db``
     - 13.51
     - 11.55
     - 11.97
     - 11.97
     - 11.02
     - 15.24
     - 14.28
   * - ``boost_code14_db``
     - 14.15
     - 12.08
     - 12.52
     - 12.52
     - 11.54
     - 15.96
     - 14.96
   * - ``boost_code15_db``
     - 14.76
     - 12.59
     - 13.06
     - 13.06
     - 12.05
     - 16.66
     - 15.61
   * - ``ctle_dc_gain_top_db``
     - -15.34
     - -15.79
     - -16.53
     - -16.53
     - -17.20
     - -15.46
     - -15.62
   * - ``ctle_gain_6ghz_top_db``
     - -0.58
     - -3.20
     - -3.47
     - -3.47
     - -5.15
     - 1.20
     - -0.01
   * - ``ctle_dc_gain_bottom_db``
     - -1.90
     - -4.07
     - -4.06
     - -4.06
     - -6.44
     - 0.43
     - -1.12
   * - ``ctle_gain_6ghz_bottom_db``
     - -1.48
     - -3.70
     - -3.83
     - -3.83
     - -5.81
     - 0.33
     - -0.92
   * - ``summer_dc_gain_top_db``
     - -10.34
     - -13.28
     - -12.90
     - -12.90
     - -16.07
     - -7.53
     - -9.49
   * - ``summer_gain_6ghz_top_db``
     - 4.39
     - -0.71
     - -0.04
     - -0.04
     - -4.08
     - 8.93
     - 6.02
   * - ``channel_loss_db``
     - 16.24
     - 16.24
     - 16.24
     - 16.24
     - 16.24
     - 16.24
     - 16.24
   * - ``fext_below_through_db``
     - 24.75, 24.75
     - 24.75, 24.75
     - 24.75, 24.75
     - 24.75, 24.75
     - 24.75, 24.75
     - 24.75, 24.75
     - 24.75, 24.75
   * - ``cpu_minutes``
     - 0.10
     - 0.10
     - 0.11
     - 0.11
     - 0.06
     - 0.08
     - 0.08

Bench model
-----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - tt_rc_high
   * - training converged, offset calibration through SS-LMS, on the model of each corner (model)
     - at most 100 us
     - 19.52 met
     - 18.133 met
     - 16.469 met
     - 23.936 met
     - 21.184 met
   * - peak-distortion vertical margin at worst crosstalk alignment (model)
     - at least 20 mV
     - 57.31 met (stretch)
     - 22.15 met (stretch)
     - 5.12 missed (stretch)
     - 98.07 met (stretch)
     - 71.8 met (stretch)

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - tt_rc_high
   * - ``pd_margin_mv``
     - 57.31
     - 22.15
     - 5.12
     - 98.07
     - 71.80
   * - ``pd_eye_mv``
     - 184.02
     - 95.75
     - 62.94
     - 274.42
     - 215.79
   * - ``pd_budget_mv``
     - 34.70
     - 25.73
     - 26.35
     - 39.13
     - 36.09
   * - ``main_cursor_mv``
     - 180.57
     - 79.95
     - 49.80
     - 322.71
     - 234.68
   * - ``first_post_cursor_mv``
     - 46.69
     - 13.03
     - 12.15
     - 121.13
     - 86.55
   * - ``crosstalk_mv``
     - 18.69
     - 8.56
     - 5.43
     - 31.23
     - 22.53
   * - ``instant_ps``
     - 356.77
     - 351.56
     - 343.75
     - 360.68
     - 361.98
   * - ``search_boost_code``
     - 12
     - 11
     - 11
     - 7
     - 7
   * - ``search_tap_code``
     - 14
     - 3
     - 3
     - 37
     - 26
   * - ``converged``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``cal_timeout``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``lms_timeout``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``training_time_us``
     - 19.520
     - 18.133
     - 16.469
     - 23.936
     - 21.184
   * - ``boost_code``
     - 11
     - 15
     - 15
     - 10
     - 10
   * - ``tap_code``
     - 18
     - 0
     - 1
     - 21
     - 17
   * - ``level_code``
     - 37
     - 13
     - 8
     - 63
     - 53
   * - ``trim_even``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``trim_odd``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``trim_error``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``err_share_at_level``
     - 0.5246
     - 0.4028
     - 0.3790
     - 0.9134
     - 0.4941
   * - ``trained_pd_eye_mv``
     - 202.71
     - 96.67
     - 64.71
     - 301.41
     - 235.30
   * - ``level_full_scale_mv``
     - 247.359
     - 254.164
     - 256.081
     - 245.331
     - 257.068
   * - ``level_step_max_mv``
     - 5.850
     - 5.552
     - 6.025
     - 5.104
     - 5.640
   * - ``trim_even_top_mv``
     - -165.953
     - -178.099
     - -157.391
     - -229.704
     - -203.052
   * - ``trim_even_bottom_mv``
     - 166.264
     - 178.396
     - 156.750
     - 229.789
     - 203.355
   * - ``trim_even_step_max_mv``
     - 6.530
     - 6.991
     - 6.325
     - 8.674
     - 7.887
   * - ``trim_error_top_mv``
     - -175.171
     - -191.414
     - -160.468
     - -232.094
     - -214.213
   * - ``trim_error_bottom_mv``
     - 176.019
     - 190.889
     - 154.675
     - 231.547
     - 213.245
   * - ``trim_error_step_max_mv``
     - 6.689
     - 7.183
     - 6.163
     - 8.267
     - 7.934
   * - ``tap_full_scale_mv``
     - 136.79
     - 130.77
     - 115.04
     - 165.58
     - 152.32
   * - ``cal_leak``
     - 0.7797
     - 0.7516
     - 0.8299
     - 0.6669
     - 0.7347
   * - ``kickback_mv``
     - 15.270
     - 7.361
     - 9.792
     - 5.365
     - 6.678
   * - ``cpu_minutes``
     - 6.22
     - 3.58
     - 3.55
     - 5.90
     - 5.42

Bench lane
----------

The lane ran at ff_hot_low and ss_rc_low (the 2 worst by the rule). Rule for the worst crossings: a training that did not converge ranks worst, then the lowest model pd_margin_mv, in the order of the plan for a tie, and a crossing whose model run failed is left out.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_rc_low
   * - PRBS-7 errors at 12 Gb/s with aggressors, typical corner alone (schematic)
     - at most 0 bits
     - 0.0 met
     - 0.0 met
   * - PRBS-7 errors at 12 Gb/s with aggressors, every corner (schematic)
     - at most 0 bits
     - 0.0 met
     - 0.0 met
   * - PRBS-7 bits simulated and compared with those sent (schematic)
     - at least 127 bits
     - 128.0 met
     - 128.0 met
   * - eye height at the summer output, differential, slow corner (schematic)
     - at least 50 mV
     - 102.9337 met
     - 68.6415 met
   * - energy of the six blocks with their clock buffers, typical corner (schematic)
     - at most 1.2 pJ/bit
     - 0.2201 met
     - 0.1895 met
   * - model eye height against the transistors' at the same corner (model against schematic)
     - at most 20 %
     - 6.943 met
     - 5.6416 met
   * - eye width at the summer output, slow corner (schematic)
     - at least 0.35 UI
     - 0.8664 met (stretch)
     - 0.8739 met (stretch)

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_rc_low
   * - ``bits_compared``
     - 128
     - 128
   * - ``bit_errors``
     - 0
     - 0
   * - ``eye_height_mv``
     - 102.9337
     - 68.6415
   * - ``eye_width_ui``
     - 0.8664
     - 0.8739
   * - ``energy_pj_per_bit``
     - 0.2201
     - 0.1895
   * - ``model_eye_mv``
     - 110.0803
     - 72.5140
   * - ``model_error_pct``
     - 6.9430
     - 5.6416
   * - ``tap_loop_delay_ps``
     - 19.67
     - 76.67
   * - ``sample_delay_ps``
     - 23.45
     - 35.21
   * - ``boost_code``
     - 15
     - 15
   * - ``tap_code``
     - 0
     - 1
   * - ``level_code``
     - 14
     - 7
   * - ``training_time_us``
     - 20.928
     - 19.840
   * - ``pd_margin_mv``
     - 22.15
     - 5.12
   * - ``cpu_minutes``
     - 15.10
     - 16.02

