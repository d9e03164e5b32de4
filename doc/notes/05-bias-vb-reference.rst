VB reference out of its band at the corners
===========================================

A 0.3 V resistor drop over a 2 uA-per-square diode gave, by hand analysis, 1.05 V at ss and -40 C and 0.89 V at ff and 105 C, outside 0.93 to 1.02 V, because the res_high_po corner and its positive temperature coefficient move the drop the same way as the diode Vgs. The reference is now a 12 uA-per-square diode with 83 mV of drop. The corner values are still from hand analysis until the corner runs of the osc and rect benches report them.
