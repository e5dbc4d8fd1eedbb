* steady field of the receiving coil for an input peak of vpk at this corner
* the emf that gives vpk across the tank when the rectifier loads it with rin:
* emf/vpk = |1 + (r_coil + j w l_coil)(1/rin + j w c_node)|

.param omega=85.19999e6 l_coil=2.7u r_coil=11.5

* tank capacitance: cap_cmim 181u x 181u at this corner's cap_carea, plus the
* pins. The pins' share is the reactive part of the fundamental pin current
* in steady path runs, 0.23 to 0.41 pF over ss_hot, tt and ff_hot, so the
* tank is not exactly resonant at tt either.
.param c_tank={cap_carea*181*181 + 40e-18*4*181}
.param c_pins=0.3p
.param c_node={c_tank + c_pins}

* loaded input resistance: the input power is the load's and the overhead's
* over the conversion efficiency, with the rail a fixed drop below the peak.
* The drop, overhead and efficiency are those of the path's schematic (rail
* 0.19 to 0.23 V below the peak, 35 uA); the extracted paths draw more, so
* the start field falls short of the final one that the rect bench prints.
.param rail_drop=0.2 efficiency=0.89 i_overhead=35u
.param rail_est={vpk - rail_drop}
.param p_in_est={(rail_est*rail_est/rload + rail_est*i_overhead)/efficiency}
.param rin={vpk*vpk/(2*p_in_est)}

.param field_re={1 + r_coil/rin - omega*omega*l_coil*c_node}
.param field_im={omega*l_coil/rin + omega*r_coil*c_node}
.param emf_steady={vpk*sqrt(field_re*field_re + field_im*field_im)}
