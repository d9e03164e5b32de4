VB buffer offset
================

Weak-inversion 2/1 loads and a 4/4 PMOS reference pair gave about 5 mV and 9 mV sigma by hand estimate. Loads of 2/4 in strong inversion and a 4/16 reference pair bring the estimate to about 2.6 mV. VB offset is common to the main and replica rectifiers, so it moves the tank's level but not the trip ratio.
