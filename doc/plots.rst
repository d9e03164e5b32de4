Datasheet plots
===============

The plots below are drawn by ``make plots`` outside CI. Their benches
(``benches/plots/``) run under ``signoff/plots/bunip.toml``, which takes the
channel's cells, corners and options and adds two tt corners at 1.62 and
1.98 V. The rectifier's five leaves are extracted wherever the rectifier is
in a bench, and every other block is simulated from its schematic. Each
plot's caption line names its bench, corners and netlists. The figures
quoted here are from one run of ``make plots``.

1. Start-up and switching
-------------------------

The whole channel starts from rest at tt, a Q 13 target steps in at 6 ms and
a Q 40 tank returns at 9 ms. The controller runs as RTL through d_cosim, with
the kit's output buffer on out_on.

.. image:: plot_channel.png

2. Rectifier DC error
---------------------

The DC error of the main rectifier against the mean of the rectified tank
voltage falls from 0.38% at 50 mV peak to 0.05% at 450 mV peak at tt, and
stays below 0.58% at ss_cold and ff_hot over the same range.

.. image:: plot_rect_error.png

3. Trip and release against temperature
---------------------------------------

The trip and release ratios are read on the trip bench's amplitude ramp of
8 mV/ms at five temperatures and three supplies, tt process. Trip ranges
from 0.6685 to 0.6693 and release from 0.7985 to 0.7991. The steps of about
0.0005 are near the ramp's travel in one tank half cycle (0.2 mV, or 0.0007
of the level), an estimate rather than a run.

.. image:: plot_trip_temperature.png

4. Loop current
---------------

The output stage's loop current is read with out_on low, then high, at each
OUT voltage from 0.3 to 1.7 V. From 0.5 V upward it stays within 0.402 to
0.407 mA off and 2.009 to 2.034 mA on at the three corners, and it falls to
0.394 mA and 1.952 mA at 0.3 V at ff_hot.

.. image:: plot_loop_current.png
