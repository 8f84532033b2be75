.. scripts/corners.tcl wrote this file from the signoff sim runs in /tmp/ci.9UGT/main/build/wire2 at commit 0944f7d.

Doubled wire loads
==================

Every local net of a block carries a wire load of 0.15 fF times the deck parameter wire. We ran the benches below with wire set to 2 through WURREL_WIRE, at each locked corner, and set their figures beside the same benches' figures at wire 1. The doubled load stands in for layout, because nothing analog is drawn.

The wire-1 figures come from the earlier run in ``/tmp/ci.9UGT/main/build/signoff/wurrel``.

Bench ac
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, wire 1 (tt)
     - tt, wire 2 (tt)
     - ss, wire 1 (ss)
     - ss, wire 2 (ss)
     - ff, wire 1 (ff)
     - ff, wire 2 (ff)
   * - ``return_loss_db``
     - -11.05
     - -11.05
     - -10.08
     - -10.08
     - -11.22
     - -11.22
   * - ``boost_top_db``
     - 14.80
     - 14.80
     - 14.03
     - 14.03
     - 14.33
     - 14.34
   * - ``boost_bottom_db``
     - 0.20
     - 0.20
     - 0.71
     - 0.70
     - 0.01
     - 0.01
   * - ``boost_code0_db``
     - 0.20
     - 0.20
     - 0.71
     - 0.70
     - 0.01
     - 0.01
   * - ``boost_code1_db``
     - 1.77
     - 1.77
     - 2.08
     - 2.08
     - 1.64
     - 1.64
   * - ``boost_code2_db``
     - 3.20
     - 3.20
     - 3.34
     - 3.33
     - 3.11
     - 3.11
   * - ``boost_code3_db``
     - 4.51
     - 4.51
     - 4.50
     - 4.50
     - 4.44
     - 4.44
   * - ``boost_code4_db``
     - 5.70
     - 5.70
     - 5.58
     - 5.58
     - 5.60
     - 5.60
   * - ``boost_code5_db``
     - 6.82
     - 6.81
     - 6.59
     - 6.59
     - 6.71
     - 6.71
   * - ``boost_code6_db``
     - 7.86
     - 7.86
     - 7.53
     - 7.53
     - 7.76
     - 7.76
   * - ``boost_code7_db``
     - 8.83
     - 8.83
     - 8.42
     - 8.42
     - 8.71
     - 8.71
   * - ``boost_code8_db``
     - 9.68
     - 9.68
     - 9.22
     - 9.22
     - 9.54
     - 9.54
   * - ``boost_code9_db``
     - 10.54
     - 10.54
     - 10.01
     - 10.01
     - 10.37
     - 10.37
   * - ``boost_code10_db``
     - 11.32
     - 11.32
     - 10.75
     - 10.75
     - 11.11
     - 11.11
   * - ``boost_code11_db``
     - 12.08
     - 12.08
     - 11.47
     - 11.47
     - 11.84
     - 11.84
   * - ``boost_code12_db``
     - 12.86
     - 12.86
     - 12.17
     - 12.17
     - 12.57
     - 12.57
   * - ``boost_code13_db``
     - 13.54
     - 13.54
     - 12.82
     - 12.82
     - 13.19
     - 13.20
   * - ``boost_code14_db``
     - 14.18
     - 14.18
     - 13.43
     - 13.43
     - 13.78
     - 13.78
   * - ``boost_code15_db``
     - 14.80
     - 14.80
     - 14.03
     - 14.03
     - 14.33
     - 14.34
   * - ``ctle_dc_gain_top_db``
     - -15.68
     - -15.68
     - -16.56
     - -16.56
     - -15.46
     - -15.46
   * - ``ctle_gain_6ghz_top_db``
     - -0.87
     - -0.87
     - -2.53
     - -2.53
     - -1.13
     - -1.12
   * - ``ctle_dc_gain_bottom_db``
     - -1.92
     - -1.92
     - -4.09
     - -4.09
     - -1.17
     - -1.17
   * - ``ctle_gain_6ghz_bottom_db``
     - -1.72
     - -1.72
     - -3.38
     - -3.38
     - -1.16
     - -1.16
   * - ``summer_dc_gain_top_db``
     - -10.59
     - -10.59
     - -12.97
     - -12.97
     - -9.81
     - -9.81
   * - ``summer_gain_6ghz_top_db``
     - 4.03
     - 4.03
     - 0.85
     - 0.84
     - 4.31
     - 4.30
   * - ``channel_loss_db``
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
   * - ``cpu_minutes``
     - 0.06
     - 0.07
     - 0.07
     - 0.06
     - 0.06
     - 0.07

Bench model
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, wire 1 (tt)
     - tt, wire 2 (tt)
     - ss, wire 1 (ss)
     - ss, wire 2 (ss)
     - ff, wire 1 (ff)
     - ff, wire 2 (ff)
   * - ``pd_margin_mv``
     - 78.06
     - 73.85
     - 32.35
     - 36.78
     - 56.69
     - 56.58
   * - ``pd_eye_mv``
     - 212.24
     - 203.84
     - 124.42
     - 133.86
     - 168.27
     - 167.98
   * - ``pd_budget_mv``
     - 28.06
     - 28.07
     - 29.87
     - 30.15
     - 27.44
     - 27.41
   * - ``main_cursor_mv``
     - 168.71
     - 168.65
     - 123.02
     - 122.93
     - 130.03
     - 129.90
   * - ``first_post_cursor_mv``
     - 50.98
     - 51.12
     - 35.21
     - 35.39
     - 17.33
     - 17.39
   * - ``crosstalk_mv``
     - 16.53
     - 16.52
     - 12.72
     - 12.71
     - 14.44
     - 14.42
   * - ``instant_ps``
     - 358.07
     - 358.07
     - 355.47
     - 355.47
     - 346.35
     - 346.35
   * - ``search_boost_code``
     - 7
     - 7
     - 12
     - 12
     - 11
     - 11
   * - ``search_tap_code``
     - 16
     - 16
     - 11
     - 11
     - 4
     - 4
   * - ``converged``
     - 1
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
     - 0
   * - ``lms_timeout``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``training_time_us``
     - 21.277
     - 20.560
     - 19.792
     - 20.885
     - 20.963
     - 20.368
   * - ``boost_code``
     - 10
     - 11
     - 11
     - 12
     - 14
     - 14
   * - ``tap_code``
     - 9
     - 7
     - 14
     - 11
     - 0
     - 0
   * - ``level_code``
     - 25
     - 24
     - 18
     - 18
     - 17
     - 17
   * - ``trim_even``
     - 0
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
     - 0
   * - ``trim_error``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``err_share_at_level``
     - 0.4665
     - 0.4881
     - 0.5288
     - 0.4691
     - 0.5003
     - 0.4676
   * - ``trained_pd_eye_mv``
     - 224.80
     - 214.36
     - 132.73
     - 144.69
     - 169.63
     - 169.32
   * - ``level_full_scale_mv``
     - 329.487
     - 331.757
     - 332.913
     - 332.754
     - 332.018
     - 335.108
   * - ``level_step_max_mv``
     - 6.992
     - 7.017
     - 7.036
     - 7.030
     - 6.935
     - 6.974
   * - ``trim_even_top_mv``
     - -217.548
     - -219.389
     - -200.755
     - -201.831
     - -239.302
     - -241.796
   * - ``trim_even_bottom_mv``
     - 217.266
     - 219.047
     - 200.834
     - 201.783
     - 238.964
     - 241.533
   * - ``trim_even_step_max_mv``
     - 8.184
     - 8.243
     - 7.539
     - 7.567
     - 8.981
     - 9.056
   * - ``trim_error_top_mv``
     - -219.944
     - -221.062
     - -207.176
     - -212.043
     - -234.054
     - -235.681
   * - ``trim_error_bottom_mv``
     - 219.823
     - 220.913
     - 210.597
     - 206.860
     - 233.760
     - 235.396
   * - ``trim_error_step_max_mv``
     - 7.663
     - 7.688
     - 7.224
     - 7.221
     - 8.109
     - 8.154
   * - ``tap_full_scale_mv``
     - 110.63
     - 110.63
     - 97.45
     - 97.45
     - 118.34
     - 118.34
   * - ``cal_leak``
     - 0.0685
     - 0.0685
     - 0.0952
     - 0.0952
     - 0.0553
     - 0.0553
   * - ``kickback_mv``
     - 8.973
     - 8.731
     - 8.728
     - 8.560
     - 7.483
     - 7.277
   * - ``cpu_minutes``
     - 3.96
     - 3.52
     - 3.31
     - 3.35
     - 4.42
     - 3.84

Bench lane
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, wire 1 (tt)
     - tt, wire 2 (tt)
     - ss, wire 1 (ss)
     - ss, wire 2 (ss)
     - ff, wire 1 (ff)
     - ff, wire 2 (ff)
   * - ``bits_compared``
     - 128
     - 128
     - 128
     - 128
     - 128
     - 128
   * - ``bit_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``eye_height_mv``
     - 229.2475
     - 229.0176
     - 138.6440
     - 138.8090
     - 186.8794
     - 180.9233
   * - ``eye_width_ui``
     - 0.9504
     - 0.9364
     - 0.9350
     - 0.9351
     - 0.8991
     - 0.8940
   * - ``energy_pj_per_bit``
     - 0.2609
     - 0.2645
     - 0.1976
     - 0.1997
     - 0.3572
     - 0.3587
   * - ``model_eye_mv``
     - 223.9275
     - 229.1080
     - 147.9197
     - 148.0457
     - 195.0446
     - 191.3395
   * - ``model_error_pct``
     - 2.3206
     - 0.0395
     - 6.6903
     - 6.6543
     - 4.3692
     - 5.7572
   * - ``tap_loop_delay_ps``
     - 52.00
     - 55.50
     - 68.50
     - 73.50
     - 44.00
     - 45.00
   * - ``sample_delay_ps``
     - 26.77
     - 27.79
     - 36.19
     - 37.74
     - 20.68
     - 21.86
   * - ``boost_code``
     - 11
     - 10
     - 12
     - 12
     - 13
     - 14
   * - ``tap_code``
     - 7
     - 9
     - 12
     - 12
     - 1
     - 0
   * - ``level_code``
     - 24
     - 25
     - 18
     - 18
     - 17
     - 16
   * - ``training_time_us``
     - 23.128
     - 24.549
     - 22.893
     - 22.675
     - 22.253
     - 23.141
   * - ``pd_margin_mv``
     - 73.77
     - 77.87
     - 37.59
     - 36.78
     - 57.89
     - 56.58
   * - ``cpu_minutes``
     - 6.63
     - 6.08
     - 5.96
     - 5.80
     - 7.27
     - 6.58

