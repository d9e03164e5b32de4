Comparator dummies moved the PMOS straps
========================================

A dummy finger was added beside each transistor of the sign comparator's
input pair. The NMOS row grew by 6.56 um, and the layout script stopped
because a strap of y rising from the NMOS row and one of ya falling from the
PMOS row came within a strap pitch of each other (both nets lie on gates
below and diffusions above, so the track order cannot keep them apart). The
PMOS row now starts 6.56 um further right, so that every strap keeps its
place against the row beneath.
