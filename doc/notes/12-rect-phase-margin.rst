Rectifier loops at 44 to 46 degrees
===================================

Mirror and output poles sat close to the crossover of all three rectifier loops. The nulling resistors were raised to 2.5 to 4 times 1/gm of each output device, which gives 64 to 70 degrees in the stab bench at tt.
