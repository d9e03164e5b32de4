Open coil reads as no target
============================

With the coil open, LC settled at 65 mV while VB stayed at 0.97 V. The
inverting amplifier and the filter output sat at 1.785 V against 1.099 V on
REPL, so det stayed low and the output stayed at its off level. A broken coil
read as no target, while the architecture expects a tank that never starts to
read as damped.

bunip_guard now compares LC's average with a reference 65 mV below VB and
asserts FAULT (high) when it falls below. The average is taken through
24 Mohm into 8.7 pF returned to VB, and the reference is a copy of the VB
reference diode with a shorter drop, so it does not need VB. Both the open
and the shorted coil now raise FAULT at tt, ss_cold and ff_hot, and FAULT
stays low in the channel and damped benches at tt.

The controller takes FAULT through a two-flop synchroniser into its
debounce, where it reads as a damped tank, and ends blanking at the 128th
clock edge, so the output turns on (coil_open_safe and coil_short_safe).
