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

Attempt 3: the model placed DET's rise at the first ripple minimum after
the trough's crossing, from the tank's phase at the step, which a rising
zero crossing of the tank in a transistor run gives (the rp deck run by
ngspice at tt with the rectifier's schematic, zero crossing at 16.3995 ms,
DET 4.288 cycles after the step). On the parameters of the model bench run
above the model's on latency read 4.401 cycles, +2.6% against that run,
where the mean wait of attempt 2 gave 4.391 cycles on the same parameters.
The phase does not account for the remaining error, so attempt 3 was not
kept.

The on latency therefore still misses the 2% aim at tt after three recorded
attempts and stands in signoff/pending with its best figure, +2.33% (attempt
2). The remaining error is 0.1 cycle, or 5 us, of a 214 us latency.
