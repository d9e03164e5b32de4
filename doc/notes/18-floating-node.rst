Sign comparator NOR node at -19 V
=================================

The node between the two series PMOS of the sign comparator's NOR gates is held only by off devices while both are off. At reltol 1e-4 ngspice found a solution at -19 V there and then stopped with a time step too small. Every run now sets rshunt=1e12, which gives each node 1 Tohm to ground (1.8 pA at most).
