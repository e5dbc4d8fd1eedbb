# Time resolution of wrdata

By default `wrdata` prints nine significant digits (`1.30000000e-05`). In the rect testbench the measurement window ends at 16 us, where that is a resolution of 0.1 ps, so time points closer than 0.1 ps print as the same time. The rect measurement accepts repeated times and fails only on time that goes backwards.

`set numdgt=12` before `wrdata` prints thirteen significant digits and keeps such points apart.

The figures in this note come from the tools and unit tests named above, not from a circuit simulation.
