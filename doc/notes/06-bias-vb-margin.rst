VB buffer margin with extra load
================================

A Miller capacitor alone gave 69 degrees on the block bench but 45 degrees with 45 pF more on VB. A 20 kohm nulling resistor in series gives 79 degrees and 53 degrees with the same extra load.
