* steady field of the receiving coil for an input peak of vpk at this corner
* the emf that gives vpk across the tank when the rectifier loads it with rin:
* emf/vpk = |1 + (r_coil + j w l_coil)(1/rin + j w c_node)|

.param omega=85.19999e6 l_coil=2.7u r_coil=11.5

* tank capacitance: cap_cmim 181u x 181u at this corner's cap_carea, plus the
* pins, which make up the rest of the resonant value at the typical corner
.param c_tank={cap_carea*181*181 + 40e-18*4*181}
.param c_pins={1/(omega*omega*l_coil) - (1.5e-15*181*181 + 40e-18*4*181)}
.param c_node={c_tank + c_pins}

* loaded input resistance: the input power is the load's over an assumed
* efficiency, with the rail an assumed drop below the peak
.param rail_drop=0.15 efficiency=0.75 i_overhead=20u
.param rail_est={vpk - rail_drop}
.param p_in_est={(rail_est*rail_est/rload + rail_est*i_overhead)/efficiency}
.param rin={vpk*vpk/(2*p_in_est)}

.param field_re={1 + r_coil/rin - omega*omega*l_coil*c_node}
.param field_im={omega*l_coil/rin + omega*r_coil*c_node}
.param emf_steady={vpk*sqrt(field_re*field_re + field_im*field_im)}
