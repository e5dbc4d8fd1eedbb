.subckt por vdd vss ibias vlogic por_n

* threshold reference
* v(ibias) = vgs + ptat is the comparison level, about 0.93 v and nearly flat over temperature.
* xr_ptat is 40 segments of 30u x 0.5u with 39 bends, 624 kohm in the kit model at tt, and it
* carries ibias plus the comparator currents (about 0.37 ua), so ptat sits near 0.25 v at tt
xmn_bias ibias ibias ptat vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; takes the 250 na input
xr_ptat ptat vss vss rppd w=0.5u l=30u b=39 ; ptat part, ratio to the multiplier's rppd
xmn_mirror pbias ibias ptat vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one eighth, 31 na
xmp_diode pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for output resistance of the loads

* rail divider, 7.7 mohm
* the comparator is soft over about 40 mv of rail, which sets most of the 100 mv hysteresis, so
* xr_hysteresis only adds about 15 mv
xr_hysteresis vdd divider_top vss rhigh w=0.5u l=24u ; 78 kohm, shorted once the rail is good
xr_upper divider_top vdiv vss rhigh w=0.5u l=41.25u b=19 ; 2.71 mohm
xr_lower vdiv vss vss rhigh w=0.5u l=74.6u b=19 ; 4.87 mohm, trips near 1.5 v rising
xmp_hysteresis divider_top vdd_low vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; well below 78 kohm when on

* rail comparator
xmp_detect det_vdd pbias vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 31 na load
xmn_detect det_vdd vdiv ptat vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same current density as xmn_bias
xmp_ok vdd_ok det_vdd vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong, trips as soon as det_vdd leaves the rail
xmn_ok vdd_ok det_vdd vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, det_vdd only falls to about 0.3 v
xmp_low vdd_low vdd_ok vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmn_low vdd_low vdd_ok vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

* logic supply comparator, trips near 1.0 v
* set below 1.08 v on purpose, because the slow corner's lowest vlogic must still release the logic
xmp_logic det_logic pbias vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 62 na load
xmn_logic det_logic vlogic ptat vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low density, adds about 0.75 v to ptat
xc_kick vdd det_logic cap_cmim w=4u l=4u ; 24 ff, holds the timer in reset while the bias is absent

* release timer
* no bias means no charging current, so por_n stays low whatever the comparators say
xmp_charge timer pbias vdd vdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; four loads, 125 na
xc_timer timer vss cap_cmim w=6u l=6u ; 54 ff, 0.4 to 0.8 us to the inverter threshold
xmn_reset_vdd timer vdd_low vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; beats the 125 na charge
xmn_reset_logic timer det_logic vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; beats the 125 na charge

* output
xmp_release released_n timer vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, limits crowbar on the slow ramp
xmn_release released_n timer vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, as above
xmp_out por_n released_n vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives about 20 ff
xmn_out por_n released_n vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

* estimated wire loads
xcw_vdiv vdiv vss cparasitic c=4f
xcw_ibias ibias vss cparasitic c=4f
xcw_vlogic vlogic vss cparasitic c=4f
xcw_por_n por_n vss cparasitic c=4f

.ends por
