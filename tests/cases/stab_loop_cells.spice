* ============================================================================
* stab_loop_cells.spice     two-pole amplifier in resistive feedback
* ============================================================================
* Return ratio 400 * gain / ((1 + s/w1)(1 + s/w2)), poles at 1 kHz and
* 200 kHz, with 5 kohm of output resistance so that both injections matter.
* gain is the bench's parameter, 1 unless a sweep sets it.

.subckt known_amp inn out
e1 a 0 0 inn {1000*gain}
r1 a b 1k
c1 b 0 159.1549n
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 795.7747p
e3 e 0 d 0 1
ro e out 5k
rf out inn 10k
rg inn 0 10k
.ends known_amp
