.. scripts/corners.tcl wrote this file from the run folders in build/wire2/runs at commit 451a6bd (tt_wire2_ac, tt_wire2_model, tt_wire2_lane, ss_wire2_ac, ss_wire2_model, ss_wire2_lane, ff_wire2_ac, ff_wire2_model, ff_wire2_lane), with wire-1 figures from /tmp/ci.2aaK/main/build/signoff/wurrel/spec/ac/tt, /tmp/ci.2aaK/main/build/signoff/wurrel/spec/model/tt, /tmp/ci.2aaK/main/build/signoff/wurrel/spec/lane/tt, /tmp/ci.2aaK/main/build/signoff/wurrel/spec/ac/ss, /tmp/ci.2aaK/main/build/signoff/wurrel/spec/model/ss, /tmp/ci.2aaK/main/build/signoff/wurrel/spec/lane/ss, /tmp/ci.2aaK/main/build/signoff/wurrel/spec/ac/ff, /tmp/ci.2aaK/main/build/signoff/wurrel/spec/model/ff, /tmp/ci.2aaK/main/build/signoff/wurrel/spec/lane/ff.

Doubled wire loads
==================

Every local net of a block carries a wire load of 0.15 fF times the deck parameter wire. We ran the benches below with wire set to 2 through WURREL_WIRE, at each locked corner, and set their figures beside the same benches' figures at wire 1. The doubled load stands in for layout, because nothing analog is drawn.

Bench ac
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, wire 1
     - tt, wire 2
     - tt, wire 2 at cscale=0.8 rscale=0.8
     - ss, wire 1
     - ss, wire 2
     - ss, wire 2 at cscale=0.8 rscale=0.8
     - ff, wire 1
     - ff, wire 2
     - ff, wire 2 at cscale=0.8 rscale=0.8
   * - ``return_loss_db``
     - -14.07
     - -14.07
     - -13.66
     - -12.69
     - -12.69
     - -13.69
     - -13.63
     - -13.63
     - -13.63
   * - ``boost_code0_db``
     - 0.24
     - 0.24
     - 0.23
     - 0.75
     - 0.75
     - 0.62
     - 0.04
     - 0.04
     - 0.04
   * - ``boost_code1_db``
     - 1.82
     - 1.82
     - 1.66
     - 2.13
     - 2.13
     - 1.78
     - 1.67
     - 1.67
     - 1.67
   * - ``boost_code2_db``
     - 3.24
     - 3.24
     - 2.97
     - 3.38
     - 3.38
     - 2.84
     - 3.14
     - 3.14
     - 3.14
   * - ``boost_code3_db``
     - 4.55
     - 4.55
     - 4.16
     - 4.55
     - 4.54
     - 3.83
     - 4.47
     - 4.47
     - 4.47
   * - ``boost_code4_db``
     - 5.75
     - 5.75
     - 5.22
     - 5.63
     - 5.63
     - 4.74
     - 5.63
     - 5.63
     - 5.63
   * - ``boost_code5_db``
     - 6.86
     - 6.86
     - 6.23
     - 6.64
     - 6.64
     - 5.61
     - 6.75
     - 6.75
     - 6.75
   * - ``boost_code6_db``
     - 7.90
     - 7.90
     - 7.20
     - 7.58
     - 7.58
     - 6.43
     - 7.80
     - 7.80
     - 7.80
   * - ``boost_code7_db``
     - 8.87
     - 8.87
     - 8.07
     - 8.47
     - 8.46
     - 7.20
     - 8.75
     - 8.75
     - 8.75
   * - ``boost_code8_db``
     - 9.72
     - 9.72
     - 8.83
     - 9.27
     - 9.27
     - 7.87
     - 9.58
     - 9.58
     - 9.58
   * - ``boost_code9_db``
     - 10.58
     - 10.58
     - 9.61
     - 10.06
     - 10.06
     - 8.56
     - 10.41
     - 10.41
     - 10.41
   * - ``boost_code10_db``
     - 11.36
     - 11.36
     - 10.31
     - 10.80
     - 10.80
     - 9.19
     - 11.15
     - 11.15
     - 11.15
   * - ``boost_code11_db``
     - 12.13
     - 12.13
     - 10.99
     - 11.52
     - 11.51
     - 9.81
     - 11.88
     - 11.88
     - 11.88
   * - ``boost_code12_db``
     - 12.90
     - 12.90
     - 11.69
     - 12.22
     - 12.22
     - 10.46
     - 12.60
     - 12.60
     - 12.60
   * - ``boost_code13_db``
     - 13.59
     - 13.59
     - 12.30
     - 12.87
     - 12.87
     - 11.02
     - 13.23
     - 13.24
     - 13.24
   * - ``boost_code14_db``
     - 14.23
     - 14.23
     - 12.85
     - 13.48
     - 13.48
     - 11.54
     - 13.81
     - 13.82
     - 13.82
   * - ``boost_code15_db``
     - 14.85
     - 14.85
     - 13.39
     - 14.08
     - 14.08
     - 12.05
     - 14.37
     - 14.37
     - 14.37

Rows of the runs made here, from signoff's table of each run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, wire 2
     - tt, wire 2 at cscale=0.8 rscale=0.8
     - ss, wire 2
     - ss, wire 2 at cscale=0.8 rscale=0.8
     - ff, wire 2
     - ff, wire 2 at cscale=0.8 rscale=0.8
   * - CTLE boost at 6 GHz over DC, top code, slow corner (schematic)
     - at least 11 dB
     - 14.85 met
     -
     - 14.08 met
     -
     - 14.37 met
     -
   * - CTLE boost at 6 GHz over DC, top code, slow devices with resistors and capacitors 20% low (schematic)
     - at least 11 dB
     -
     - 13.39 met
     -
     - 12.05 met
     -
     - 14.37 met
   * - CTLE boost at 6 GHz over DC, bottom code, slow corner (schematic)
     - at most 4 dB
     - 0.24 met
     -
     - 0.75 met
     -
     - 0.04 met
     -
   * - differential input return loss, worst to 6 GHz, pads included (schematic)
     - at most -10 dB
     - -14.07 met
     -
     - -12.69 met
     -
     - -13.63 met
     -
   * - victim insertion loss at 6 GHz, pads included (channel model)
     - at least 16, at most 16.5 dB
     - 16.24 met
     -
     - 16.24 met
     -
     - 16.24 met
     -
   * - each aggressor's far-end crosstalk under the through path at 6 GHz (channel model)
     - at least 24.5, at most 25 dB
     - 24.75 met
     -
     - 24.75 met
     -
     - 24.75 met
     -
   * - least step of boost at 6 GHz from one code to the next (schematic)
     - at least 0 dB
     - 0.62 met
     -
     - 0.59 met
     -
     - 0.56 met
     -

Further figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, wire 1
     - tt, wire 2
     - tt, wire 2 at cscale=0.8 rscale=0.8
     - ss, wire 1
     - ss, wire 2
     - ss, wire 2 at cscale=0.8 rscale=0.8
     - ff, wire 1
     - ff, wire 2
     - ff, wire 2 at cscale=0.8 rscale=0.8
   * - ``boost_top_db``
     - 14.85
     - 14.85
     - 13.39
     - 14.08
     - 14.08
     - 12.05
     - 14.37
     - 14.37
     - 14.37
   * - ``boost_bottom_db``
     - 0.24
     - 0.24
     - 0.23
     - 0.75
     - 0.75
     - 0.62
     - 0.04
     - 0.04
     - 0.04
   * - ``ctle_dc_gain_top_db``
     - -15.68
     - -15.68
     - -15.83
     - -16.56
     - -16.56
     - -17.20
     - -15.46
     - -15.46
     - -15.46
   * - ``ctle_gain_6ghz_top_db``
     - -0.83
     - -0.83
     - -2.44
     - -2.48
     - -2.48
     - -5.14
     - -1.09
     - -1.08
     - -1.08
   * - ``ctle_dc_gain_bottom_db``
     - -1.92
     - -1.92
     - -3.03
     - -4.09
     - -4.09
     - -6.44
     - -1.17
     - -1.17
     - -1.17
   * - ``ctle_gain_6ghz_bottom_db``
     - -1.68
     - -1.68
     - -2.80
     - -3.33
     - -3.34
     - -5.81
     - -1.12
     - -1.12
     - -1.12
   * - ``summer_dc_gain_top_db``
     - -10.59
     - -10.59
     - -12.10
     - -12.97
     - -12.97
     - -16.07
     - -9.81
     - -9.81
     - -9.81
   * - ``summer_gain_6ghz_top_db``
     - 4.18
     - 4.18
     - 1.25
     - 0.98
     - 0.97
     - -4.08
     - 4.47
     - 4.48
     - 4.48
   * - ``channel_loss_db``
     - 16.24
     - 16.24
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
     - 24.75, 24.75
     - 24.75, 24.75
   * - ``cpu_minutes``
     - 0.10
     - 0.10
     - 0.09
     - 0.10
     - 0.08
     - 0.06
     - 0.09
     - 0.05
     - 0.06

Bench model
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, wire 1
     - tt, wire 2
     - ss, wire 1
     - ss, wire 2
     - ff, wire 1
     - ff, wire 2
   * - ``pd_eye_mv``
     - 213.33
     - 213.70
     - 133.01
     - failed
     - 172.26
     - 166.54
   * - ``pd_margin_mv``
     - 75.54
     - 75.68
     - 35.16
     - failed
     - 59.27
     - 57.27
   * - ``main_cursor_mv``
     - 166.31
     - 166.10
     - 123.16
     - failed
     - 134.64
     - 134.52
   * - ``first_post_cursor_mv``
     - 51.17
     - 51.46
     - 33.18
     - failed
     - 21.87
     - 22.06
   * - ``boost_code``
     - 10
     - 10
     - 12
     - failed
     - 12
     - 13
   * - ``tap_code``
     - 8
     - 8
     - 9
     - failed
     - 1
     - 1
   * - ``level_code``
     - 31
     - 31
     - 23
     - failed
     - 28
     - 27
   * - ``training_time_us``
     - 18.517
     - 18.880
     - 18.133
     - failed
     - 18.752
     - 18.240

Rows of the runs made here, from signoff's table of each run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, wire 2
     - ss, wire 2
     - ff, wire 2
   * - training converged, offset calibration through SS-LMS, on the model of each corner (model)
     - at most 100 us
     - 18.88 met
     - not measured
     - 18.24 met
   * - peak-distortion vertical margin at worst crosstalk alignment (model)
     - at least 20 mV
     - 75.68 met (stretch)
     - not measured (stretch)
     - 57.27 met (stretch)

Further figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, wire 1
     - tt, wire 2
     - ss, wire 1
     - ss, wire 2
     - ff, wire 1
     - ff, wire 2
   * - ``pd_budget_mv``
     - 31.12
     - 31.17
     - 31.34
     - failed
     - 26.86
     - 26.00
   * - ``crosstalk_mv``
     - 16.32
     - 16.29
     - 12.65
     - failed
     - 14.67
     - 14.65
   * - ``instant_ps``
     - 358.07
     - 358.07
     - 358.07
     - failed
     - 347.66
     - 347.66
   * - ``search_boost_code``
     - 7
     - 7
     - 12
     - failed
     - 10
     - 10
   * - ``search_tap_code``
     - 14
     - 14
     - 9
     - failed
     - 5
     - 5
   * - ``converged``
     - 1
     - 1
     - 1
     - failed
     - 1
     - 1
   * - ``cal_timeout``
     - 0
     - 0
     - 0
     - failed
     - 0
     - 0
   * - ``lms_timeout``
     - 0
     - 0
     - 0
     - failed
     - 0
     - 0
   * - ``trim_even``
     - 0
     - 0
     - 0
     - failed
     - 0
     - 0
   * - ``trim_odd``
     - 0
     - 0
     - 0
     - failed
     - 0
     - 0
   * - ``trim_error``
     - 0
     - 0
     - 0
     - failed
     - 0
     - 0
   * - ``err_share_at_level``
     - 0.5729
     - 0.5114
     - 0.5188
     - failed
     - 0.5010
     - 0.4540
   * - ``trained_pd_eye_mv``
     - 225.34
     - 224.71
     - 143.50
     - failed
     - 173.85
     - 168.40
   * - ``level_full_scale_mv``
     - 258.237
     - 260.684
     - 249.775
     - failed
     - 230.965
     - 234.950
   * - ``level_step_max_mv``
     - 5.693
     - 5.777
     - 5.912
     - failed
     - 4.904
     - 4.975
   * - ``trim_even_top_mv``
     - -191.086
     - -194.163
     - -183.399
     - failed
     - -185.624
     - -189.859
   * - ``trim_even_bottom_mv``
     - 191.286
     - 194.484
     - 183.708
     - failed
     - 185.681
     - 189.824
   * - ``trim_even_step_max_mv``
     - 7.487
     - 7.604
     - 7.332
     - failed
     - 7.300
     - 7.444
   * - ``trim_error_top_mv``
     - -202.464
     - -204.412
     - -190.345
     - failed
     - -192.704
     - -195.562
   * - ``trim_error_bottom_mv``
     - 201.457
     - 203.630
     - 184.989
     - failed
     - 192.384
     - 195.334
   * - ``trim_error_step_max_mv``
     - 7.546
     - 7.619
     - 7.344
     - failed
     - 7.165
     - 7.248
   * - ``tap_full_scale_mv``
     - 146.67
     - 146.67
     - 131.57
     - failed
     - 156.23
     - 156.23
   * - ``cal_leak``
     - 0.7461
     - 0.7462
     - 0.8080
     - failed
     - 0.7004
     - 0.7004
   * - ``kickback_mv``
     - 9.388
     - 9.344
     - 8.854
     - failed
     - 3.294
     - 3.389
   * - ``cpu_minutes``
     - 4.72
     - 4.89
     - 4.00
     - failed
     - 4.90
     - 4.58

Bench lane
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, wire 1
     - tt, wire 2
     - ss, wire 1
     - ss, wire 2
     - ff, wire 1
     - ff, wire 2
   * - ``eye_height_mv``
     - 225.6548
     - 225.8951
     - 151.1108
     - failed
     - 168.7604
     - 169.2520
   * - ``eye_width_ui``
     - 0.9111
     - 0.9106
     - 0.8879
     - failed
     - 0.8764
     - 0.8756
   * - ``tap_loop_delay_ps``
     - 61.17
     - 65.67
     - 77.67
     - failed
     - 53.67
     - 57.67
   * - ``sample_delay_ps``
     - 24.74
     - 25.79
     - 33.24
     - failed
     - 19.23
     - 19.80
   * - ``bit_errors``
     - 0
     - 0
     - 0
     - failed
     - 0
     - 0
   * - ``model_eye_mv``
     - 231.5464
     - 231.8120
     - 153.7123
     - failed
     - 190.6491
     - 190.7662
   * - ``energy_pj_per_bit``
     - 0.2013
     - 0.2037
     - 0.1496
     - failed
     - 0.2754
     - 0.2781

Rows of the runs made here, from signoff's table of each run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, wire 2
     - ss, wire 2
     - ff, wire 2
   * - PRBS-7 errors at 12 Gb/s with aggressors, typical corner alone (schematic)
     - at most 0 bits
     - 0.0 met
     - not measured
     - 0.0 met
   * - PRBS-7 errors at 12 Gb/s with aggressors, every corner (schematic)
     - at most 0 bits
     - 0.0 met
     - not measured
     - 0.0 met
   * - PRBS-7 bits simulated and compared with those sent (schematic)
     - at least 127 bits
     - 128.0 met
     - not measured
     - 128.0 met
   * - eye height at the summer output, differential, slow corner (schematic)
     - at least 50 mV
     - 225.8951 met
     - not measured
     - 169.252 met
   * - energy of the six blocks with their clock buffers, typical corner (schematic)
     - at most 1.2 pJ/bit
     - 0.2037 met
     - not measured
     - 0.2781 met
   * - model eye height against the transistors' at the same corner (model against schematic)
     - at most 20 %
     - 2.6193 met
     - not measured
     - 12.7113 met
   * - eye width at the summer output, slow corner (schematic)
     - at least 0.35 UI
     - 0.9106 met (stretch)
     - not measured (stretch)
     - 0.8756 met (stretch)

Further figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, wire 1
     - tt, wire 2
     - ss, wire 1
     - ss, wire 2
     - ff, wire 1
     - ff, wire 2
   * - ``bits_compared``
     - 128
     - 128
     - 128
     - failed
     - 128
     - 128
   * - ``model_error_pct``
     - 2.6109
     - 2.6193
     - 1.7216
     - failed
     - 12.9703
     - 12.7113
   * - ``boost_code``
     - 10
     - 10
     - 12
     - failed
     - 13
     - 13
   * - ``tap_code``
     - 8
     - 8
     - 9
     - failed
     - 1
     - 1
   * - ``level_code``
     - 31
     - 31
     - 23
     - failed
     - 27
     - 26
   * - ``training_time_us``
     - 23.168
     - 23.040
     - 21.739
     - failed
     - 22.656
     - 22.656
   * - ``pd_margin_mv``
     - 75.54
     - 75.68
     - 35.16
     - failed
     - 57.34
     - 57.27
   * - ``cpu_minutes``
     - 18.32
     - 19.08
     - 18.39
     - failed
     - 18.65
     - 17.02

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
   * - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/ac/tt``
     - ac
     - tt
     - 1
     - done
     -
     - 0.1
     - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/ac/tt/command.log``
   * - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/model/tt``
     - model
     - tt
     - 1
     - done
     -
     - 4.72
     - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/model/tt/command.log``
   * - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/lane/tt``
     - lane
     - tt
     - 1
     - done
     -
     - 18.32
     - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/lane/tt/command.log``
   * - ``tt_wire2_ac``
     - ac
     - tt; tt cscale=0.8 rscale=0.8
     - 2
     - done
     - 0.60
     - 0.22
     - ``build/wire2/runs/tt_wire2_ac.log``
   * - ``tt_wire2_model``
     - model
     - tt
     - 2
     - done
     - 6.86
     - 4.92
     - ``build/wire2/runs/tt_wire2_model.log``
   * - ``tt_wire2_lane``
     - lane
     - tt
     - 2
     - done
     - 29.22
     - 19.14
     - ``build/wire2/runs/tt_wire2_lane.log``
   * - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/ac/ss``
     - ac
     - ss
     - 1
     - done
     -
     - 0.1
     - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/ac/ss/command.log``
   * - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/model/ss``
     - model
     - ss
     - 1
     - done
     -
     - 4.0
     - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/model/ss/command.log``
   * - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/lane/ss``
     - lane
     - ss
     - 1
     - done
     -
     - 18.39
     - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/lane/ss/command.log``
   * - ``ss_wire2_ac``
     - ac
     - ss; ss cscale=0.8 rscale=0.8
     - 2
     - done
     - 0.24
     - 0.16
     - ``build/wire2/runs/ss_wire2_ac.log``
   * - ``ss_wire2_model``
     - model
     - ss
     - 2
     - failed: ss: slicer: no probe pair brackets the flip of trim error -31 / wurrel: python -m model.slicer steps /tmp/cor/main/build/wire2/runs/ss_wire2_model/spec/model/ss/slicer_steps_probes.txt --vdd 0.665 --linear 0.3 --bracket 1...
     - 5.14
     - 3.37
     - ``build/wire2/runs/ss_wire2_model/spec/model/ss/command.log``
   * - ``ss_wire2_lane``
     - lane
     - ss
     - 2
     - failed: ss: slicer: no probe pair brackets the flip of trim error -31 / wurrel: python -m model.slicer steps /tmp/cor/main/build/wire2/runs/ss_wire2_lane/spec/lane/ss/slicer_steps_probes.txt --vdd 0.665 --linear 0.3 --bracket 10e...
     - 4.25
     - 3.24
     - ``build/wire2/runs/ss_wire2_lane/spec/lane/ss/command.log``
   * - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/ac/ff``
     - ac
     - ff
     - 1
     - done
     -
     - 0.09
     - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/ac/ff/command.log``
   * - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/model/ff``
     - model
     - ff
     - 1
     - done
     -
     - 4.9
     - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/model/ff/command.log``
   * - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/lane/ff``
     - lane
     - ff
     - 1
     - done
     -
     - 18.65
     - ``/tmp/ci.2aaK/main/build/signoff/wurrel/spec/lane/ff/command.log``
   * - ``ff_wire2_ac``
     - ac
     - ff; ff cscale=0.8 rscale=0.8
     - 2
     - done
     - 0.18
     - 0.13
     - ``build/wire2/runs/ff_wire2_ac.log``
   * - ``ff_wire2_model``
     - model
     - ff
     - 2
     - done
     - 5.58
     - 4.61
     - ``build/wire2/runs/ff_wire2_model.log``
   * - ``ff_wire2_lane``
     - lane
     - ff
     - 2
     - done
     - 17.30
     - 17.06
     - ``build/wire2/runs/ff_wire2_lane.log``

