.. Written by scripts/model_records.py from a model bench run at tt; edit the script, not this file.

Model records
=============

Every figure below comes from the real-number model, model/bunip_model.sv with
rtl/bunip_ctrl.sv instanced in it, run in Icarus by scripts/model_records.py
(``make model-records``). No transistor was simulated for these records. The
model's parameters come from one block extraction at tt, the model bench run
``signoff run signoff/bunip.toml``, whose folder was
``build/ci_clone_signoff/bunip/spec/model/tt``. In that run the rectifier's
leaves were extracted and every other block was simulated from its schematic.
The same run put the model's trip amplitude +0.35% and its release amplitude
+0.14% from the transistors' on the trip deck's sweep.

1. Parameters
-------------

The parameters of that run are listed below. The chip load on LC is the real
part of the admittance at LC at the tank frequency, with the driver pair
balanced and no tank. g_osc then makes the model's Q 40 amplitude equal to the
level that the oscillator run's envelope settles to.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Unit
   * - I_OSC
     - 9.6632
     - uA
   * - g_osc
     - 1.0255
     -  
   * - chip load on LC
     - 876.26
     - kohm
   * - tank capacitance
     - 6.3
     - nF
   * - tank frequency
     - 20.022
     - kHz
   * - rectifier error, 100 mV
     - 0.2299
     - %
   * - rectifier error, 200 mV
     - 0.13357
     - %
   * - rectifier error, 300 mV
     - 0.089666
     - %
   * - rectifier error, 400 mV
     - 0.061952
     - %
   * - first filter pole
     - 1.9625
     - kHz
   * - second filter pole
     - 6.2517
     - kHz
   * - trip tap ratio
     - 0.42807
     -  
   * - release tap ratio
     - 0.5063
     -  
   * - replica error, trip tap
     - 0.033795
     - mV
   * - replica error, release tap
     - 0.033624
     - mV
   * - comparator offset
     - -0.23074
     - mV
   * - logic clock
     - 39.384
     - kHz
   * - loop current, off
     - 0.40407
     - mA
   * - loop current, on
     - 2.0203
     - mA
   * - LEV pin over VB
     - 299
     - mV

2. Target approach and retreat
------------------------------

The tank's parallel resistance is held at 50.4 kohm for 10 ms after reset,
falls linearly to 16.4 kohm over 500 ms and rises back over the next 500 ms,
with the tank envelope running. The edges of det and out_on, with the
resistance and amplitude at each, are listed below. out_on follows det after
the synchroniser and the debounce.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Edge
     - Time (ms)
     - Rp (kohm)
     - Amplitude (mV)
   * - det rises (trip)
     - 264.228
     - 33.113
     - 201.44
   * - out_on rises
     - 264.384
     - 33.102
     - 201.38
   * - det falls (release)
     - 850.206
     - 39.534
     - 238.45
   * - out_on falls
     - 850.359
     - 39.544
     - 238.51

3. Ratios against the level reference
-------------------------------------

The trip deck's amplitude sweep, scaled to each LEV pin voltage, is forced on
the model, and trip and release are read at det as the trip deck reads them.
The tap ratios, replica errors and comparator offset are those extracted with
LEV at 300 mV, so the table shows how the model's rectifier error and ripple
move with the level, and nothing else. The ratios are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - LEV (mV)
     - Trip (mV)
     - Trip ratio
     - Release (mV)
     - Release ratio
   * - 200
     - 134.01
     - 0.6701
     - 159.85
     - 0.7992
   * - 250
     - 167.65
     - 0.6706
     - 199.96
     - 0.7999
   * - 300
     - 201.30
     - 0.6710
     - 240.06
     - 0.8002
   * - 350
     - 234.94
     - 0.6713
     - 280.17
     - 0.8005
   * - 400
     - 268.59
     - 0.6715
     - 320.29
     - 0.8007

