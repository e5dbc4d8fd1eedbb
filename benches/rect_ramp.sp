kaolect rect_ramp: whole circuit with the start-up search, the field rising over 10 us

.param field_ramp=10u tstop=20.5u
.include benches/rect.inc
.end
