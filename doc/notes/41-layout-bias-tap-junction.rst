Bias tap meeting the guard ring
===============================

With the resistor leaf's local bias moved up under the resistor strips, its
NMOS row needed a substrate tap of its own. The first tap strip stopped at
the inner edge of the guard ring, and its local interconnect left a notch of
under 0.17 um against the ring's (li.3 in both decks, li.c2 in Magic). The
strip now runs into the ring to its outer edge, so that the two merge.
