Fold nodes wired through both PMOS track regions
================================================

With the inverting amplifier's fold sources split over two PMOS rows and
the lower halves of the stacks in both rows, the fold nodes fa and fb ran
through the tracks above and below the well. They gained about 20 fF each,
and the inverter's phase margin at ff_hot fell to 45.0 degrees against the
45 degree row. The lower halves of the stacks and both cascodes now sit in
the lower row only, so the fold nodes stay on the tracks below the well,
and the margin is 47.8 degrees at ff_hot with every rectifier leaf
extracted.
