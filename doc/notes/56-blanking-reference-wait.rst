Blanking timeout during a slow IREF rise
========================================

With IREF rising from 0 to 10 uA over 20 ms at Q 40, the 384-cycle blanking
timeout ran out at 10.92 ms while the tank was at about 165 mV and read
damped, and the output was on from 10.92 to 17.02 ms. The timeout counted
from reset, but the tank's amplitude follows IREF and the clock does not.

The reference monitor bunip_refmon now reads IREF valid above about 7 uA
and LEV valid above about 200 mV over VB. The controller counts neither the
minimum blanking nor its timeout while either reads invalid, and restarts
both when one drops. References that stay invalid for 1,024 clock cycles in all
end blanking as a fault, so a missing LEV still reaches the safe state. On
the same 20 ms ramp at tt REFOK rose at 13.72 ms (IREF 6.86 uA), the output
stayed off throughout, and the tank reached 299.6 mV (iref_ramp bench,
rectifier extracted, one run while the monitor was added).
