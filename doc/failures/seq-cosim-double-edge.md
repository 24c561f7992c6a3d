# Sequencer counted extra clock edges in co-simulation

The first run of the sequencer in the channel bench under ngspice's d_cosim put the code-1 strobe at 18.5 us instead of 20 us, and later strobes drifted further.

Cause: the input bridge had separate low and high thresholds (0.6 V and 1.2 V). While the clock crossed the band between them the bridge passed an unknown level, and Verilog counts both 0 to x and x to 1 as a rising edge, so some clock edges were counted twice.

Fix: the input bridges use one threshold at half the supply (in_low = in_high), so every edge is a single 0 to 1 step. The same run then placed the strobes at 4, 20, 52 and 68 us as the slot length of 32 cycles at 2 MHz requires.

Every figure in this note comes from ngspice runs of the channel bench on the schematic netlists (no layout), at the time of the first integration; they were not rerun.
