kaolect rect: whole circuit with the start-up search, from field onset to steady state

.param field_ramp=0 tstop=14.5u
.include benches/rect.inc
.end
