Off lvt pull-ups in the monitors at ff, 105 C
=============================================

The first cuts of the reference monitor, the clock monitor and the coil guard
used short pfet_01v8_lvt devices for their logic pull-ups, as the older
blocks do. At ff, 1.98 V, 105 C such a device leaks 0.3 to 0.65 uA while it
is off. In bunip_refmon the pull-up that holds the LEV gain stage while IREF
is low (xpy) leaked as much as the stage's 0.25 uA sink, so the stage sat at
mid-rail, REFOK never rose and the block drew 30 uA. In bunip_clkmon the
leaking speed-up switch charged a timer ramp and cut the detection time to
34 us, and the block drew 4 uA. In bunip_guard the two NAND pull-ups on
FAULT drew 0.65 uA each.

Every pull-up in these blocks that is off in normal operation is now a
standard-threshold pfet_01v8 (xpy, xpi2, xpa1 and xpa2 in the reference
monitor, the logic of the clock monitor, xfp1 and xfp2 in the guard). The
refmon, clkmon and guard benches at ff_hot then read 3.39, 1.06 and 3.69 uA
with every threshold in its band (first-cut runs of each block, schematic).
