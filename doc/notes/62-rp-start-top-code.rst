No switching figures at trim code 127
=====================================

The first run of the rp bench at code 127 (tt) printed no figures: DET was
still high when the trip ramp began. At code 127 the release level is
287 mV, 4% under the undamped amplitude, and the tank, starting from rest
with an envelope time constant of 0.64 ms, had not reached it by 1.4 ms, when
the bench steps the target in. The same run's Q 13 step also left DET high
to the end, because the release from that step takes longer than the 1.5 ms
the bench allows.

Fix: the bench's start is a parameter (t_start, 1.4 ms), which the row at
code 127 sets to 3 ms, and the latencies are printed only when both DET
edges of the Q 13 step fall inside the run, while the switching Rp and the
release margin are printed whenever the ramps were followed.
