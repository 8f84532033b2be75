.. scripts/corners.tcl wrote this file from the signoff sim runs in /tmp/ci.9UGT/main/build/crossed at commit 0944f7d, with uncommitted changes.

Crossed corners
===============

The locked corners pair slow devices with a hot die and a low supply, and fast devices with a cold die and a high supply. We ran the ac and model benches once at the crossings that the specification's ranges also allow (supply 0.665 to 0.735 V, 0 to 105 C, resistors and capacitors 20% either way), outside CI, and the lane at the worst two. Each crossing is a locked corner with some settings moved through ``signoff sim --at``. The locked corners are unchanged.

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

Rows, limits and statuses are copied from the table that signoff wrote for each run, and figures are the values that the bench printed. A row that names a condition of its own (for example the boost row with resistors and capacitors 20% low) runs at it unless the crossing sets the same name, so some columns hold two points.

Bench ac
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold (ss temp=0.0)
     - ss_cold (ss cscale=0.8 rscale=0.8 temp=0.0)
     - ff_hot_low (ff temp=105.0 vdd=0.665)
     - ff_hot_low (ff cscale=0.8 rscale=0.8 temp=105.0 vdd=0.665)
     - ss_rc_low (ss cscale=0.8 rscale=0.8)
     - ff_rc_high (ff cscale=1.2 rscale=1.2)
     - tt_rc_high (tt cscale=1.2 rscale=1.2)
   * - ``return_loss_db``
     - -10.07
     - -11.33
     - -11.22
     - -11.22
     - -11.33
     - -9.96
     - -10.02
   * - ``boost_top_db``
     - 14.71
     - 12.56
     - 13.03
     - 13.03
     - 12.03
     - 16.57
     - 15.55
   * - ``boost_bottom_db``
     - 0.37
     - 0.36
     - 0.19
     - 0.19
     - 0.60
     - -0.17
     - 0.14
   * - ``boost_code0_db``
     - 0.37
     - 0.36
     - 0.19
     - 0.19
     - 0.60
     - -0.17
     - 0.14
   * - ``boost_code1_db``
     - 1.91
     - 1.66
     - 1.57
     - 1.57
     - 1.75
     - 1.70
     - 1.82
   * - ``boost_code2_db``
     - 3.30
     - 2.84
     - 2.82
     - 2.82
     - 2.82
     - 3.37
     - 3.32
   * - ``boost_code3_db``
     - 4.58
     - 3.94
     - 3.97
     - 3.97
     - 3.81
     - 4.89
     - 4.70
   * - ``boost_code4_db``
     - 5.77
     - 4.92
     - 5.00
     - 5.00
     - 4.72
     - 6.28
     - 5.97
   * - ``boost_code5_db``
     - 6.86
     - 5.86
     - 5.99
     - 5.99
     - 5.59
     - 7.55
     - 7.14
   * - ``boost_code6_db``
     - 7.87
     - 6.75
     - 6.92
     - 6.92
     - 6.41
     - 8.74
     - 8.24
   * - ``boost_code7_db``
     - 8.82
     - 7.56
     - 7.78
     - 7.78
     - 7.18
     - 9.84
     - 9.25
   * - ``boost_code8_db``
     - 9.67
     - 8.27
     - 8.53
     - 8.53
     - 7.85
     - 10.82
     - 10.16
   * - ``boost_code9_db``
     - 10.51
     - 9.00
     - 9.29
     - 9.29
     - 8.54
     - 11.79
     - 11.06
   * - ``boost_code10_db``
     - 11.29
     - 9.65
     - 9.98
     - 9.98
     - 9.17
     - 12.68
     - 11.89
   * - ``boost_code11_db``
     - 12.04
     - 10.29
     - 10.65
     - 10.65
     - 9.79
     - 13.54
     - 12.69
   * - ``boost_code12_db``
     - 12.78
     - 10.95
     - 11.34
     - 11.34
     - 10.43
     - 14.39
     - 13.49
   * - ``boost_code13_db``
     - 13.46
     - 11.53
     - 11.94
     - 11.94
     - 11.00
     - 15.16
     - 14.21
   * - ``boost_code14_db``
     - 14.09
     - 12.05
     - 12.49
     - 12.49
     - 11.52
     - 15.88
     - 14.89
   * - ``boost_code15_db``
     - 14.71
     - 12.56
     - 13.03
     - 13.03
     - 12.03
     - 16.57
     - 15.55
   * - ``ctle_dc_gain_top_db``
     - -15.34
     - -15.79
     - -16.53
     - -16.53
     - -17.20
     - -15.46
     - -15.62
   * - ``ctle_gain_6ghz_top_db``
     - -0.63
     - -3.22
     - -3.50
     - -3.50
     - -5.17
     - 1.11
     - -0.07
   * - ``ctle_dc_gain_bottom_db``
     - -1.90
     - -4.07
     - -4.06
     - -4.06
     - -6.44
     - 0.43
     - -1.12
   * - ``ctle_gain_6ghz_bottom_db``
     - -1.54
     - -3.72
     - -3.86
     - -3.86
     - -5.83
     - 0.25
     - -0.98
   * - ``summer_dc_gain_top_db``
     - -10.34
     - -13.28
     - -12.90
     - -12.90
     - -16.07
     - -7.53
     - -9.49
   * - ``summer_gain_6ghz_top_db``
     - 4.30
     - -0.74
     - -0.12
     - -0.12
     - -4.15
     - 8.67
     - 5.81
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
     - 0.07
     - 0.06
     - 0.05
     - 0.05
     - 0.05
     - 0.05
     - 0.06

Bench model
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold (ss temp=0.0)
     - ff_hot_low (ff temp=105.0 vdd=0.665)
     - ss_rc_low (ss cscale=0.8 rscale=0.8)
     - ff_rc_high (ff cscale=1.2 rscale=1.2)
     - tt_rc_high (tt cscale=1.2 rscale=1.2)
   * - ``pd_margin_mv``
     - 65.76
     - 22.32
     - 7.03
     - 101.34
     - 75.26
   * - ``pd_eye_mv``
     - 191.13
     - 97.29
     - 62.60
     - 269.68
     - 212.01
   * - ``pd_budget_mv``
     - 29.81
     - 26.32
     - 24.27
     - 33.50
     - 30.75
   * - ``main_cursor_mv``
     - 179.41
     - 80.06
     - 50.71
     - 326.51
     - 238.39
   * - ``first_post_cursor_mv``
     - 49.52
     - 15.31
     - 11.42
     - 122.76
     - 87.83
   * - ``crosstalk_mv``
     - 18.70
     - 8.62
     - 5.43
     - 31.49
     - 22.97
   * - ``instant_ps``
     - 354.17
     - 347.66
     - 346.35
     - 360.68
     - 360.68
   * - ``search_boost_code``
     - 12
     - 11
     - 11
     - 7
     - 7
   * - ``search_tap_code``
     - 17
     - 4
     - 3
     - 50
     - 34
   * - ``converged``
     - 1
     - 1
     - 1
     - 0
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
     - 21.312
     - 18.917
     - 18.600
     - 330.923
     - 22.067
   * - ``boost_code``
     - 12
     - 15
     - 15
     - 10
     - 11
   * - ``tap_code``
     - 18
     - 0
     - 1
     - 27
     - 17
   * - ``level_code``
     - 29
     - 10
     - 7
     - 63
     - 37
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
     - 0.5539
     - 0.4017
     - 0.0742
     - 0.5283
     - 0.5400
   * - ``trained_pd_eye_mv``
     - 207.98
     - 97.28
     - 64.25
     - 301.81
     - 227.53
   * - ``level_full_scale_mv``
     - 308.686
     - 345.137
     - 349.614
     - 309.264
     - 319.437
   * - ``level_step_max_mv``
     - 6.655
     - 7.255
     - 7.378
     - 6.319
     - 6.755
   * - ``trim_even_top_mv``
     - -176.159
     - -212.663
     - -170.836
     - -264.193
     - -227.975
   * - ``trim_even_bottom_mv``
     - 176.494
     - 212.886
     - 171.323
     - 264.194
     - 227.900
   * - ``trim_even_step_max_mv``
     - 6.678
     - 8.034
     - 6.571
     - 9.462
     - 8.465
   * - ``trim_error_top_mv``
     - -184.596
     - -220.516
     - -181.249
     - -252.226
     - -228.600
   * - ``trim_error_bottom_mv``
     - 184.231
     - 220.926
     - 181.120
     - 251.887
     - 228.507
   * - ``trim_error_step_max_mv``
     - 6.448
     - 7.699
     - 6.411
     - 8.423
     - 7.879
   * - ``tap_full_scale_mv``
     - 103.54
     - 97.31
     - 77.83
     - 136.95
     - 119.61
   * - ``cal_leak``
     - 0.0813
     - 0.0704
     - 0.1087
     - 0.0477
     - 0.0648
   * - ``kickback_mv``
     - 11.551
     - 7.821
     - 7.266
     - 2.922
     - 8.095
   * - ``cpu_minutes``
     - 4.40
     - 3.17
     - 2.89
     - 3.85
     - 3.47

Rows of the ac and model runs
-----------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - tt_rc_high
   * - CTLE boost at 6 GHz over DC, top code, slow corner (schematic)
     - at least 11 dB
     - 14.71 met on the schematic
     - 13.03 met on the schematic
     - 12.03 met on the schematic
     - 16.57 met on the schematic
     - 15.55 met on the schematic
   * - CTLE boost at 6 GHz over DC, top code, slow devices with resistors and capacitors 20% low (schematic)
     - at least 11 dB
     - 12.56 met on the schematic
     - 13.03 met on the schematic
     - 12.03 met on the schematic
     - 16.57 met on the schematic
     - 15.55 met on the schematic
   * - CTLE boost at 6 GHz over DC, bottom code, slow corner (schematic)
     - at most 4 dB
     - 0.37 met on the schematic
     - 0.19 met on the schematic
     - 0.6 met on the schematic
     - -0.17 met on the schematic
     - 0.14 met on the schematic
   * - differential input return loss, worst to 6 GHz, pads included (schematic)
     - at most -10 dB
     - -10.07 met on the schematic
     - -11.22 met on the schematic
     - -11.33 met on the schematic
     - -9.96 missed on the schematic
     - -10.02 met on the schematic
   * - victim insertion loss at 6 GHz, pads included (channel model)
     - at least 16, at most 16.5 dB
     - 16.24 met on the schematic
     - 16.24 met on the schematic
     - 16.24 met on the schematic
     - 16.24 met on the schematic
     - 16.24 met on the schematic
   * - each aggressor's far-end crosstalk under the through path at 6 GHz (channel model)
     - at least 24.5, at most 25 dB
     - 24.75 met on the schematic
     - 24.75 met on the schematic
     - 24.75 met on the schematic
     - 24.75 met on the schematic
     - 24.75 met on the schematic
   * - training converged, offset calibration through SS-LMS, on the model of each corner (model)
     - at most 100 us
     - 21.312 met on the schematic
     - 18.917 met on the schematic
     - 18.6 met on the schematic
     - 330.92 missed on the schematic
     - 22.067 met on the schematic
   * - peak-distortion vertical margin at worst crosstalk alignment (model)
     - at least 20 mV
     - 65.76 met on the schematic (stretch)
     - 22.32 met on the schematic (stretch)
     - 7.03 missed on the schematic (stretch)
     - 101.34 met on the schematic (stretch)
     - 75.26 met on the schematic (stretch)
   * - least step of boost at 6 GHz from one code to the next (schematic)
     - at least 0 dB
     - 0.61 met on the schematic
     - 0.53 met on the schematic
     - 0.51 met on the schematic
     - 0.7 met on the schematic
     - 0.66 met on the schematic
   * - share of the signal at the summer output with the calibration short closed, top code (schematic)
     - at most 0.1
     - 0.0813 met on the schematic
     - 0.0704 met on the schematic
     - 0.1087 missed on the schematic
     - 0.0477 met on the schematic
     - 0.0648 met on the schematic

Bench lane
----------

The lane ran at ss_rc_low and ff_rc_high. Rule for the worst crossings: a training that did not converge ranks worst, then the lowest model pd_margin_mv, in the order of the plan for a tie, and a crossing whose model run failed is left out.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_rc_low (ss cscale=0.8 rscale=0.8)
     - ff_rc_high (ff cscale=1.2 rscale=1.2)
   * - ``bits_compared``
     - 128
     - 128
   * - ``bit_errors``
     - 0
     - 0
   * - ``eye_height_mv``
     - 68.0459
     - 237.3827
   * - ``eye_width_ui``
     - 0.8780
     - 0.8999
   * - ``energy_pj_per_bit``
     - 0.2513
     - 0.2837
   * - ``model_eye_mv``
     - 72.6910
     - 290.5153
   * - ``model_error_pct``
     - 6.8264
     - 22.3827
   * - ``tap_loop_delay_ps``
     - 70.00
     - 44.50
   * - ``sample_delay_ps``
     - 37.20
     - 20.03
   * - ``boost_code``
     - 15
     - 9
   * - ``tap_code``
     - 1
     - 34
   * - ``level_code``
     - 6
     - 63
   * - ``training_time_us``
     - 20.547
     - 330.923
   * - ``pd_margin_mv``
     - 7.03
     - 103.02
   * - ``cpu_minutes``
     - 5.15
     - 6.45

Rows of the lane runs
---------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_rc_low
     - ff_rc_high
   * - PRBS-7 errors at 12 Gb/s with aggressors, typical corner alone (schematic)
     - at most 0 bits
     - 0 met on the schematic
     - 0 met on the schematic
   * - PRBS-7 errors at 12 Gb/s with aggressors, every corner (schematic)
     - at most 0 bits
     - 0 met on the schematic
     - 0 met on the schematic
   * - PRBS-7 bits simulated and compared with those sent (schematic)
     - at least 127 bits
     - 128 met on the schematic
     - 128 met on the schematic
   * - eye height at the summer output, differential, slow corner (schematic)
     - at least 50 mV
     - 68.046 met on the schematic
     - 237.38 met on the schematic
   * - energy of the six blocks with their clock buffers, typical corner (schematic)
     - at most 1.2 pJ/bit
     - 0.2513 met on the schematic
     - 0.2837 met on the schematic
   * - model eye height against the transistors' at the same corner (model against schematic)
     - at most 20 %
     - 6.8264 met on the schematic
     - 22.383 missed on the schematic
   * - eye width at the summer output, slow corner (schematic)
     - at least 0.35 UI
     - 0.878 met on the schematic (stretch)
     - 0.8999 met on the schematic (stretch)
   * - clock edge to 90% of the tap step at the even summer output, slow corner (schematic)
     - at most 70 ps
     - 70 met on the schematic
     - 44.5 met on the schematic
   * - CPU time of the lane bench, children included, at each corner (bench's own record)
     - at most 14 min
     - 5.15 met on the schematic
     - 6.45 met on the schematic

