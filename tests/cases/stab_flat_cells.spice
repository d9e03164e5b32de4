* ============================================================================
* stab_flat_cells.spice     the known loop as a flat extracted parent
* ============================================================================
* The amplifier of stab_loop_cells.spice as instance xa of known_top, flat,
* its inner nets named xa_*, with the feedback network beside it and one
* wiring capacitor from the output to an inner net of the amplifier.

.subckt known_top inn out
e1 xa_a 0 0 inn 1000
r1 xa_a xa_b 1k
c1 xa_b 0 159.1549n
e2 xa_c 0 xa_b 0 1
r2 xa_c xa_d 1k
c2 xa_d 0 795.7747p
e3 xa_e 0 xa_d 0 1
ro xa_e out 5k
cw0 out xa_e 1e-18
rf out inn 10k
rg inn 0 10k
.ends known_top
