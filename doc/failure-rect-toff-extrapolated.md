# Turn-off error extrapolated far past the hump

## Symptom

The rect testbench at tt printed a turn-off error of -35.1 ns on side a, which kept code 9 and opened its switch at about 1 mA, 4 ns into a 7 ns conduction hump. An error five times the hump's own length says nothing about the turn-off.

## Cause

An early turn-off was extrapolated. A straight line was fitted to the switch current over the last 1 ns before the opening and its zero was taken as the instant the current would have reached zero. Near the top of the hump the current falls slowly, so the line reached zero tens of ns later, long after the coil current had reversed. The figure measured the slope at the opening, not the timing.

## Fix

Both cases are now measured on the waveform. A late turn-off is the time from the fall of the switch current (the vout pin current) through zero to the opening, as before. After an early opening the coil current goes on charging C_t, or the PMOS drain-to-well diode once the input has risen far enough, until it reaches zero at the input's next peak. The early error is the time from the opening to that zero, reported negative. The testbench saves the coil current through a sense source (`vcoil`) for this. The opening is the gate crossing half the rail, as for the other timing figures.

An opening that falls after the coil current has reversed but before the switch current has reached zero reads 0, because the input peaks at the opening itself. In that band C_t still discharges into the rail. In the rect runs at 2.2 V peak the switch current reached zero 3.2 ns after the coil current at tt and 2.8 ns after it at ff_hot, so a figure of 0 means an opening within that band, not an exact one. Both calibrated switches fell inside it at tt (codes 12 and 12), opening 2.8 ns after the coil current's zero and about 0.4 ns before the switch current's.

The unit tests of the measurement build synthetic waveforms with known answers: openings late, early before the coil current's zero, and early inside the band, on both sides in both orders, and a coil current that never reverses, which must fail.

Every circuit figure in this note comes from the schematic: the -35.1 ns from the rect run at tt of the first whole circuit, the band from rect runs at tt and ff_hot of the present netlist with the interleaved search, while the settling count still ran at the power-on code.
