.. Written by scripts/crossings.py from the runs of make crossings; edit the script, not this file.

Crossing corner record
======================

The channel's rows hold at tt, ss_cold and ff_hot, where supply, temperature
and the passives move with the process. The crossings below combine them the
other way, within the ranges that the specification allows, and each block's
shortest bench runs once at each of them. These runs are made by
``make crossings`` outside CI from a configuration of their own, and every
figure is from the schematic netlists.

1. Crossings
------------

The crossing corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_rclow
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_lv_rclow
     - ff
     - 1.62
     - 105
     - low
   * - ff_hot_lv_rchigh
     - ff
     - 1.62
     - 105
     - high
   * - ss_hot_lv_rchigh
     - ss
     - 1.62
     - 105
     - high

2. Summary
----------

Each bench is met when it printed its figures and every row that it ran was
met, and missed when a row was missed or got no figure. A failed run printed
no figures. The outcome of each run is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - osc
     - rect
     - trip
     - out
     - stab
     - damped
     - clk
   * - ss_cold_rclow
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - ff_hot_lv_rclow
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - ff_hot_lv_rchigh
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - ss_hot_lv_rchigh
     - met
     - met
     - met
     - met
     - met
     - met
     - met

Every run printed its figures and met every row that it ran.

3. Results
----------

A row that binds at tt alone is run here at the crossing, and its status
shows where the crossing lies against the typical band. Figures without a
row are recorded as printed. Each run had its own output folder.

3.1. ss_cold_rclow
~~~~~~~~~~~~~~~~~~

The figures printed at ss_cold_rclow are given below.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 6 20 22 18

   * - Bench
     - Figure
     - Value
     - Unit
     - Limit
     - Row
     - Status
   * - osc
     - tank_max
     - 0.29427
     -  
     -  
     -  
     - no row
   * - osc
     - tank_min
     - -0.2943
     -  
     -  
     -  
     - no row
   * - osc
     - started
     - 1
     -  
     - at least 1
     - osc_start
     - met on the schematic
   * - osc
     - amp_mv
     - 294.28
     - mV
     - at least 270, at most 330
     - osc_amplitude
     - met on the schematic
   * - rect
     - rect_mean
     - 0.063801
     -  
     -  
     -  
     - no row
   * - rect
     - abs_mean
     - 0.063628
     -  
     -  
     -  
     - no row
   * - rect
     - repl_mean
     - 1.1024
     -  
     -  
     -  
     - no row
   * - rect
     - tap_mean
     - 1.1024
     -  
     -  
     -  
     - no row
   * - rect
     - dc_error_pct
     - 0.27095
     - %
     - at least -3, at most 3
     - rect_dc_error
     - met on the schematic
   * - rect
     - repl_offset_mv
     - 0.018
     -  
     -  
     -  
     - no row
   * - trip
     - v_level
     - 0.29879
     -  
     -  
     -  
     - no row
   * - trip
     - t_trip
     - 0.0018606
     -  
     -  
     -  
     - no row
   * - trip
     - t_release
     - 0.0039205
     -  
     -  
     -  
     - no row
   * - trip
     - a_trip
     - 0.20032
     -  
     -  
     -  
     - no row
   * - trip
     - a_release
     - 0.23776
     -  
     -  
     -  
     - no row
   * - trip
     - trip_ratio
     - 0.67043
     -  
     - at least 0.647, at most 0.687
     - trip_ratio_corners
     - met on the schematic
   * - trip
     - trip_ratio
     - 0.67043
     -  
     - at least 0.647, at most 0.687
     - trip_ratio_typical (binds at tt alone)
     - met on the schematic
   * - trip
     - release_ratio
     - 0.79576
     -  
     - at least 0.776, at most 0.824
     - release_ratio_corners
     - met on the schematic
   * - trip
     - release_ratio
     - 0.79576
     -  
     - at least 0.776, at most 0.824
     - release_ratio_typical (binds at tt alone)
     - met on the schematic
   * - trip
     - trip_mv
     - 200.32
     -  
     -  
     -  
     - no row
   * - out
     - i_off
     - 0.00039981
     -  
     -  
     -  
     - no row
   * - out
     - i_on
     - 0.0019996
     -  
     -  
     -  
     - no row
   * - out
     - i_off_ma
     - 0.39981
     - mA
     - at least 0.36, at most 0.44
     - output_off_level
     - met on the schematic
   * - out
     - i_on_ma
     - 1.9996
     - mA
     - at least 1.8, at most 2.2
     - output_on_level
     - met on the schematic
   * - stab
     - inverter_crossover_khz
     - 695.9
     -  
     -  
     -  
     - no row
   * - stab
     - inverter_pm_deg
     - 61.15
     - deg
     - at least 45
     - stability_inverter
     - met on the schematic
   * - stab
     - follower_crossover_khz
     - 406.9
     -  
     -  
     -  
     - no row
   * - stab
     - follower_pm_deg
     - 69.96
     - deg
     - at least 45
     - stability_follower
     - met on the schematic
   * - stab
     - replica_crossover_khz
     - 417.5
     -  
     -  
     -  
     - no row
   * - stab
     - replica_pm_deg
     - 63.52
     - deg
     - at least 45
     - stability_replica
     - met on the schematic
   * - stab
     - vb_crossover_khz
     - 557.4
     -  
     -  
     -  
     - no row
   * - stab
     - vb_pm_deg
     - 72.4
     - deg
     - at least 45
     - stability_vb
     - met on the schematic
   * - damped
     - t_blank
     - 0.0024652
     -  
     -  
     -  
     - no row
   * - damped
     - i_rest
     - 0.0020034
     -  
     -  
     -  
     - no row
   * - damped
     - rest_on
     - 1
     -  
     - at least 1
     - damped_rest_on
     - met on the schematic
   * - damped
     - i_before
     - 0.00040055
     -  
     -  
     -  
     - no row
   * - damped
     - i_step
     - 0.0020034
     -  
     -  
     -  
     - no row
   * - damped
     - step_on
     - 1
     -  
     - at least 1
     - damped_step_on
     - met on the schematic
   * - clk
     - t_first
     - 0.00021707
     -  
     -  
     -  
     - no row
   * - clk
     - t_last
     - 0.00040002
     -  
     -  
     -  
     - no row
   * - clk
     - clk_period_us
     - 18.295
     -  
     -  
     -  
     - no row
   * - clk
     - clk_khz
     - 54.659
     - kHz
     - at least 25, at most 60
     - clock_frequency
     - met on the schematic

The runs at ss_cold_rclow were made by the commands below.

::

   signoff sim signoff/crossings/bunip.toml osc --corner ss_cold_rclow --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml rect --corner ss_cold_rclow --schematic --samples 0 --at amp_pk=100m -j 1
   signoff sim signoff/crossings/bunip.toml trip --corner ss_cold_rclow --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml out --corner ss_cold_rclow --schematic --samples 0 --at vout=0.5 -j 1
   signoff sim signoff/crossings/bunip.toml stab --corner ss_cold_rclow --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml damped --corner ss_cold_rclow --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml clk --corner ss_cold_rclow --schematic --samples 0 -j 1

3.2. ff_hot_lv_rclow
~~~~~~~~~~~~~~~~~~~~

The figures printed at ff_hot_lv_rclow are given below.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 6 20 22 18

   * - Bench
     - Figure
     - Value
     - Unit
     - Limit
     - Row
     - Status
   * - osc
     - tank_max
     - 0.29766
     -  
     -  
     -  
     - no row
   * - osc
     - tank_min
     - -0.29773
     -  
     -  
     -  
     - no row
   * - osc
     - started
     - 1
     -  
     - at least 1
     - osc_start
     - met on the schematic
   * - osc
     - amp_mv
     - 297.69
     - mV
     - at least 270, at most 330
     - osc_amplitude
     - met on the schematic
   * - rect
     - rect_mean
     - 0.06388
     -  
     -  
     -  
     - no row
   * - rect
     - abs_mean
     - 0.063635
     -  
     -  
     -  
     - no row
   * - rect
     - repl_mean
     - 1.0621
     -  
     -  
     -  
     - no row
   * - rect
     - tap_mean
     - 1.062
     -  
     -  
     -  
     - no row
   * - rect
     - dc_error_pct
     - 0.38539
     - %
     - at least -3, at most 3
     - rect_dc_error
     - met on the schematic
   * - rect
     - repl_offset_mv
     - 0.023
     -  
     -  
     -  
     - no row
   * - trip
     - v_level
     - 0.29889
     -  
     -  
     -  
     - no row
   * - trip
     - t_trip
     - 0.0019111
     -  
     -  
     -  
     - no row
   * - trip
     - t_release
     - 0.0039926
     -  
     -  
     -  
     - no row
   * - trip
     - a_trip
     - 0.19991
     -  
     -  
     -  
     - no row
   * - trip
     - a_release
     - 0.23834
     -  
     -  
     -  
     - no row
   * - trip
     - trip_ratio
     - 0.66885
     -  
     - at least 0.647, at most 0.687
     - trip_ratio_corners
     - met on the schematic
   * - trip
     - trip_ratio
     - 0.66885
     -  
     - at least 0.647, at most 0.687
     - trip_ratio_typical (binds at tt alone)
     - met on the schematic
   * - trip
     - release_ratio
     - 0.79743
     -  
     - at least 0.776, at most 0.824
     - release_ratio_corners
     - met on the schematic
   * - trip
     - release_ratio
     - 0.79743
     -  
     - at least 0.776, at most 0.824
     - release_ratio_typical (binds at tt alone)
     - met on the schematic
   * - trip
     - trip_mv
     - 199.91
     -  
     -  
     -  
     - no row
   * - out
     - i_off
     - 0.00040107
     -  
     -  
     -  
     - no row
   * - out
     - i_on
     - 0.0020042
     -  
     -  
     -  
     - no row
   * - out
     - i_off_ma
     - 0.40107
     - mA
     - at least 0.36, at most 0.44
     - output_off_level
     - met on the schematic
   * - out
     - i_on_ma
     - 2.0042
     - mA
     - at least 1.8, at most 2.2
     - output_on_level
     - met on the schematic
   * - stab
     - inverter_crossover_khz
     - 501
     -  
     -  
     -  
     - no row
   * - stab
     - inverter_pm_deg
     - 57.05
     - deg
     - at least 45
     - stability_inverter
     - met on the schematic
   * - stab
     - follower_crossover_khz
     - 245.7
     -  
     -  
     -  
     - no row
   * - stab
     - follower_pm_deg
     - 53.56
     - deg
     - at least 45
     - stability_follower
     - met on the schematic
   * - stab
     - replica_crossover_khz
     - 252.3
     -  
     -  
     -  
     - no row
   * - stab
     - replica_pm_deg
     - 48.25
     - deg
     - at least 45
     - stability_replica
     - met on the schematic
   * - stab
     - vb_crossover_khz
     - 380
     -  
     -  
     -  
     - no row
   * - stab
     - vb_pm_deg
     - 71.84
     - deg
     - at least 45
     - stability_vb
     - met on the schematic
   * - damped
     - t_blank
     - 0.0027935
     -  
     -  
     -  
     - no row
   * - damped
     - i_rest
     - 0.0020098
     -  
     -  
     -  
     - no row
   * - damped
     - rest_on
     - 1
     -  
     - at least 1
     - damped_rest_on
     - met on the schematic
   * - damped
     - i_before
     - 0.00040211
     -  
     -  
     -  
     - no row
   * - damped
     - i_step
     - 0.0020098
     -  
     -  
     -  
     - no row
   * - damped
     - step_on
     - 1
     -  
     - at least 1
     - damped_step_on
     - met on the schematic
   * - clk
     - t_first
     - 0.00020393
     -  
     -  
     -  
     - no row
   * - clk
     - t_last
     - 0.00041199
     -  
     -  
     -  
     - no row
   * - clk
     - clk_period_us
     - 20.806
     -  
     -  
     -  
     - no row
   * - clk
     - clk_khz
     - 48.063
     - kHz
     - at least 25, at most 60
     - clock_frequency
     - met on the schematic

The runs at ff_hot_lv_rclow were made by the commands below.

::

   signoff sim signoff/crossings/bunip.toml osc --corner ff_hot_lv_rclow --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml rect --corner ff_hot_lv_rclow --schematic --samples 0 --at amp_pk=100m -j 1
   signoff sim signoff/crossings/bunip.toml trip --corner ff_hot_lv_rclow --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml out --corner ff_hot_lv_rclow --schematic --samples 0 --at vout=0.5 -j 1
   signoff sim signoff/crossings/bunip.toml stab --corner ff_hot_lv_rclow --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml damped --corner ff_hot_lv_rclow --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml clk --corner ff_hot_lv_rclow --schematic --samples 0 -j 1

3.3. ff_hot_lv_rchigh
~~~~~~~~~~~~~~~~~~~~~

The figures printed at ff_hot_lv_rchigh are given below.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 6 20 22 18

   * - Bench
     - Figure
     - Value
     - Unit
     - Limit
     - Row
     - Status
   * - osc
     - tank_max
     - 0.30212
     -  
     -  
     -  
     - no row
   * - osc
     - tank_min
     - -0.30222
     -  
     -  
     -  
     - no row
   * - osc
     - started
     - 1
     -  
     - at least 1
     - osc_start
     - met on the schematic
   * - osc
     - amp_mv
     - 302.17
     - mV
     - at least 270, at most 330
     - osc_amplitude
     - met on the schematic
   * - rect
     - rect_mean
     - 0.063871
     -  
     -  
     -  
     - no row
   * - rect
     - abs_mean
     - 0.063645
     -  
     -  
     -  
     - no row
   * - rect
     - repl_mean
     - 1.0883
     -  
     -  
     -  
     - no row
   * - rect
     - tap_mean
     - 1.0882
     -  
     -  
     -  
     - no row
   * - rect
     - dc_error_pct
     - 0.35511
     - %
     - at least -3, at most 3
     - rect_dc_error
     - met on the schematic
   * - rect
     - repl_offset_mv
     - 0.023
     -  
     -  
     -  
     - no row
   * - trip
     - v_level
     - 0.29917
     -  
     -  
     -  
     - no row
   * - trip
     - t_trip
     - 0.0019597
     -  
     -  
     -  
     - no row
   * - trip
     - t_release
     - 0.0040916
     -  
     -  
     -  
     - no row
   * - trip
     - a_trip
     - 0.19952
     -  
     -  
     -  
     - no row
   * - trip
     - a_release
     - 0.23913
     -  
     -  
     -  
     - no row
   * - trip
     - trip_ratio
     - 0.66693
     -  
     - at least 0.647, at most 0.687
     - trip_ratio_corners
     - met on the schematic
   * - trip
     - trip_ratio
     - 0.66693
     -  
     - at least 0.647, at most 0.687
     - trip_ratio_typical (binds at tt alone)
     - met on the schematic
   * - trip
     - release_ratio
     - 0.79933
     -  
     - at least 0.776, at most 0.824
     - release_ratio_corners
     - met on the schematic
   * - trip
     - release_ratio
     - 0.79933
     -  
     - at least 0.776, at most 0.824
     - release_ratio_typical (binds at tt alone)
     - met on the schematic
   * - trip
     - trip_mv
     - 199.52
     -  
     -  
     -  
     - no row
   * - out
     - i_off
     - 0.00040291
     -  
     -  
     -  
     - no row
   * - out
     - i_on
     - 0.0020134
     -  
     -  
     -  
     - no row
   * - out
     - i_off_ma
     - 0.40291
     - mA
     - at least 0.36, at most 0.44
     - output_off_level
     - met on the schematic
   * - out
     - i_on_ma
     - 2.0134
     - mA
     - at least 1.8, at most 2.2
     - output_on_level
     - met on the schematic
   * - stab
     - inverter_crossover_khz
     - 451.6
     -  
     -  
     -  
     - no row
   * - stab
     - inverter_pm_deg
     - 70.02
     - deg
     - at least 45
     - stability_inverter
     - met on the schematic
   * - stab
     - follower_crossover_khz
     - 226.9
     -  
     -  
     -  
     - no row
   * - stab
     - follower_pm_deg
     - 70.4
     - deg
     - at least 45
     - stability_follower
     - met on the schematic
   * - stab
     - replica_crossover_khz
     - 233.2
     -  
     -  
     -  
     - no row
   * - stab
     - replica_pm_deg
     - 65.77
     - deg
     - at least 45
     - stability_replica
     - met on the schematic
   * - stab
     - vb_crossover_khz
     - 307.5
     -  
     -  
     -  
     - no row
   * - stab
     - vb_pm_deg
     - 79.35
     - deg
     - at least 45
     - stability_vb
     - met on the schematic
   * - damped
     - t_blank
     - 0.0045652
     -  
     -  
     -  
     - no row
   * - damped
     - i_rest
     - 0.0020191
     -  
     -  
     -  
     - no row
   * - damped
     - rest_on
     - 1
     -  
     - at least 1
     - damped_rest_on
     - met on the schematic
   * - damped
     - i_before
     - 0.00040396
     -  
     -  
     -  
     - no row
   * - damped
     - i_step
     - 0.0020191
     -  
     -  
     -  
     - no row
   * - damped
     - step_on
     - 1
     -  
     - at least 1
     - damped_step_on
     - met on the schematic
   * - clk
     - t_first
     - 0.00021584
     -  
     -  
     -  
     - no row
   * - clk
     - t_last
     - 0.00056391
     -  
     -  
     -  
     - no row
   * - clk
     - clk_period_us
     - 34.806
     -  
     -  
     -  
     - no row
   * - clk
     - clk_khz
     - 28.73
     - kHz
     - at least 25, at most 60
     - clock_frequency
     - met on the schematic

The runs at ff_hot_lv_rchigh were made by the commands below.

::

   signoff sim signoff/crossings/bunip.toml osc --corner ff_hot_lv_rchigh --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml rect --corner ff_hot_lv_rchigh --schematic --samples 0 --at amp_pk=100m -j 1
   signoff sim signoff/crossings/bunip.toml trip --corner ff_hot_lv_rchigh --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml out --corner ff_hot_lv_rchigh --schematic --samples 0 --at vout=0.5 -j 1
   signoff sim signoff/crossings/bunip.toml stab --corner ff_hot_lv_rchigh --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml damped --corner ff_hot_lv_rchigh --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml clk --corner ff_hot_lv_rchigh --schematic --samples 0 -j 1

3.4. ss_hot_lv_rchigh
~~~~~~~~~~~~~~~~~~~~~

The figures printed at ss_hot_lv_rchigh are given below.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 6 20 22 18

   * - Bench
     - Figure
     - Value
     - Unit
     - Limit
     - Row
     - Status
   * - osc
     - tank_max
     - 0.30042
     -  
     -  
     -  
     - no row
   * - osc
     - tank_min
     - -0.30056
     -  
     -  
     -  
     - no row
   * - osc
     - started
     - 1
     -  
     - at least 1
     - osc_start
     - met on the schematic
   * - osc
     - amp_mv
     - 300.49
     - mV
     - at least 270, at most 330
     - osc_amplitude
     - met on the schematic
   * - rect
     - rect_mean
     - 0.063865
     -  
     -  
     -  
     - no row
   * - rect
     - abs_mean
     - 0.063644
     -  
     -  
     -  
     - no row
   * - rect
     - repl_mean
     - 1.1378
     -  
     -  
     -  
     - no row
   * - rect
     - tap_mean
     - 1.1378
     -  
     -  
     -  
     - no row
   * - rect
     - dc_error_pct
     - 0.34639
     - %
     - at least -3, at most 3
     - rect_dc_error
     - met on the schematic
   * - rect
     - repl_offset_mv
     - 0.011
     -  
     -  
     -  
     - no row
   * - trip
     - v_level
     - 0.29916
     -  
     -  
     -  
     - no row
   * - trip
     - t_trip
     - 0.0019566
     -  
     -  
     -  
     - no row
   * - trip
     - t_release
     - 0.0040721
     -  
     -  
     -  
     - no row
   * - trip
     - a_trip
     - 0.19955
     -  
     -  
     -  
     - no row
   * - trip
     - a_release
     - 0.23898
     -  
     -  
     -  
     - no row
   * - trip
     - trip_ratio
     - 0.66703
     -  
     - at least 0.647, at most 0.687
     - trip_ratio_corners
     - met on the schematic
   * - trip
     - trip_ratio
     - 0.66703
     -  
     - at least 0.647, at most 0.687
     - trip_ratio_typical (binds at tt alone)
     - met on the schematic
   * - trip
     - release_ratio
     - 0.79883
     -  
     - at least 0.776, at most 0.824
     - release_ratio_corners
     - met on the schematic
   * - trip
     - release_ratio
     - 0.79883
     -  
     - at least 0.776, at most 0.824
     - release_ratio_typical (binds at tt alone)
     - met on the schematic
   * - trip
     - trip_mv
     - 199.55
     -  
     -  
     -  
     - no row
   * - out
     - i_off
     - 0.00040748
     -  
     -  
     -  
     - no row
   * - out
     - i_on
     - 0.0020374
     -  
     -  
     -  
     - no row
   * - out
     - i_off_ma
     - 0.40748
     - mA
     - at least 0.36, at most 0.44
     - output_off_level
     - met on the schematic
   * - out
     - i_on_ma
     - 2.0374
     - mA
     - at least 1.8, at most 2.2
     - output_on_level
     - met on the schematic
   * - stab
     - inverter_crossover_khz
     - 438.8
     -  
     -  
     -  
     - no row
   * - stab
     - inverter_pm_deg
     - 66.92
     - deg
     - at least 45
     - stability_inverter
     - met on the schematic
   * - stab
     - follower_crossover_khz
     - 243.7
     -  
     -  
     -  
     - no row
   * - stab
     - follower_pm_deg
     - 71.69
     - deg
     - at least 45
     - stability_follower
     - met on the schematic
   * - stab
     - replica_crossover_khz
     - 251.6
     -  
     -  
     -  
     - no row
   * - stab
     - replica_pm_deg
     - 66.92
     - deg
     - at least 45
     - stability_replica
     - met on the schematic
   * - stab
     - vb_crossover_khz
     - 316.9
     -  
     -  
     -  
     - no row
   * - stab
     - vb_pm_deg
     - 78.89
     - deg
     - at least 45
     - stability_vb
     - met on the schematic
   * - damped
     - t_blank
     - 0.0042696
     -  
     -  
     -  
     - no row
   * - damped
     - i_rest
     - 0.0020428
     -  
     -  
     -  
     - no row
   * - damped
     - rest_on
     - 1
     -  
     - at least 1
     - damped_rest_on
     - met on the schematic
   * - damped
     - i_before
     - 0.00040847
     -  
     -  
     -  
     - no row
   * - damped
     - i_step
     - 0.0020428
     -  
     -  
     -  
     - no row
   * - damped
     - step_on
     - 1
     -  
     - at least 1
     - damped_step_on
     - met on the schematic
   * - clk
     - t_first
     - 0.00020733
     -  
     -  
     -  
     - no row
   * - clk
     - t_last
     - 0.00053276
     -  
     -  
     -  
     - no row
   * - clk
     - clk_period_us
     - 32.543
     -  
     -  
     -  
     - no row
   * - clk
     - clk_khz
     - 30.728
     - kHz
     - at least 25, at most 60
     - clock_frequency
     - met on the schematic

The runs at ss_hot_lv_rchigh were made by the commands below.

::

   signoff sim signoff/crossings/bunip.toml osc --corner ss_hot_lv_rchigh --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml rect --corner ss_hot_lv_rchigh --schematic --samples 0 --at amp_pk=100m -j 1
   signoff sim signoff/crossings/bunip.toml trip --corner ss_hot_lv_rchigh --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml out --corner ss_hot_lv_rchigh --schematic --samples 0 --at vout=0.5 -j 1
   signoff sim signoff/crossings/bunip.toml stab --corner ss_hot_lv_rchigh --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml damped --corner ss_hot_lv_rchigh --schematic --samples 0 -j 1
   signoff sim signoff/crossings/bunip.toml clk --corner ss_hot_lv_rchigh --schematic --samples 0 -j 1
