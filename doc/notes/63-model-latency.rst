Model's DET latency after a Q 13 step
=====================================

The model's second figure compares its switching Rp and DET latencies with
the rp bench on transistors, on the same Rp drive. In the first model bench
run at tt (``signoff sim signoff/bunip.toml model --corner tt``) the
switching Rp agreed within 0.31%, but DET rose 3.97 cycles after the Q 13
step against 4.29 on transistors (-7.5%) and fell 18.47 cycles after its
removal against 19.04 (-3.0%). The model's comparator had no delay, while
bunip_comp runs its input pair at 0.5 uA.

Attempt 1: the model bench measures the comparator's delay on two ramps
through its switching point, falling at 0.5 V/ms (8.7 us to DET high) and
rising at 0.05 V/ms (31.3 us to DET low), near the rates after a target
steps in and while the tank recovers, and the model holds each new decision
for that delay. On the first run's parameters the latency errors became
-3.5% (on) and +0.3% (off).

Attempt 2: DET can only rise at a minimum of the filter's ripple, twice a
tank cycle, so the model adds half the ripple period, a quarter of the tank
period (12.5 us), to the rising delay, the mean wait for a minimum whose
phase it does not know. In the model bench run at tt with both changes the
errors were +0.26% and +0.35% (switching Rp on and off), +2.33% (on latency)
and +0.28% (off latency).

The on latency therefore still misses the 2% aim at tt and stands in
signoff/pending. The remaining error, 0.1 cycle, is below the spread that
the ripple's unknown phase alone gives (0 to 0.5 cycle), so a closer figure
needs the tank's phase at the step, which the envelope model does not carry.
A third attempt, the ripple minima placed from the tank phase that the
transistor run gives at the step, has not been made.
