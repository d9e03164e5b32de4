Blanking ended before a late tank
=================================

Blanking ended after a fixed 128 clock cycles. The clock's period is R times
C and does not depend on IREF, while the tank amplitude follows IREF. With
IREF rising from 0 to 10 uA over 6 ms at Q 40, blanking ended at 3.67 ms with
the tank at about 15 mV, det read a damped tank, and the output sat at 2 mA
from 3.67 ms to 5.95 ms, a false target at power-up.

Blanking now lasts at least 128 cycles and then ends at the first edge at
which the debounced decision reads undamped or the coil guard flags a fault.
A 384-cycle timeout ends it for a tank that never starts, which then reads
as damped. The iref_ramp bench repeats the 6 ms ramp at every corner, and the
logic bench holds the tank at rest for 100 cycles past the minimum blanking
at 28.7, 40 and 54.7 kHz. Neither shows an output pulse. The timeout is
7.0 ms at the fastest clock of the crossings (54.7 kHz), which bounds the
IREF rise that the channel rides out.
