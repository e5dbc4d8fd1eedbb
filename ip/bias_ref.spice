.subckt bias_ref vdd vss ibias_a ibias_b ibias_l ibias_p ibias_s vref ready

* multiplier
xmp_diode vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit pmos, w/l 2 keeps vsg near 0.65 v for a 1.45 v rail, short l keeps vbp fast
xmp_mirror vbn vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit pmos
xmn_diode vbn vbn vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit nmos, weak inversion at 125 na
xmn_wide vbp vbn nres vss sg13_hv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; eight unit fingers, delta vgs = n vt ln 8
* xr_ptat is 19 segments of 50u x 0.5u with 18 bends, about 3700 squares of rppd at 260 ohm/sq.
* the kit model gives 489 kohm at tt (445 and 534 kohm at the bcs and wcs corners), so the branch
* current is v(nres)/489k, 124 na at tt
xr_ptat nres vss vss rppd w=0.5u l=50u b=18 ; sets the reference current

* start-up leg
xmp_keeper sense vss vdd vdd sg13_hv_pmos w=0.5u l=150u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, 0.1 ua at 2.1 v against 0.5 ua of pull-down once running
xc_kick vdd sense cap_cmim w=8u l=8u ; 96 ff, lifts sense with the rail before the keeper can
xmn_sense sense vgs vss vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; ten times xmn_vgs, so it sees the pmos side
xmn_start vbp sense vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls vbp down while sense is high

* ready flag
xmp_run running vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit mirror, charges xc_delay with the reference current
xmn_run running sense vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the mirror while sense is high
xc_delay running vss cap_cmim w=9u l=9u ; 120 ff, about 500 ns at 125 na
xmp_idle idle running vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmn_idle idle running vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmp_ready ready idle vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives about 10 ff
xmn_ready ready idle vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

* vref
* vgs (0.52 v, about -1 mv/k) and a ptat drop cancel near 0.8 v, not 0.6 v, so vgs is scaled by the
* rhigh divider (0.72) and the ptat part (0.22 v) is added on top by xr_vref. both parts are ratios
* of like resistors, and what is left is the vgs spread over process, about 30 mv
* (vref = 0.72 vgs + 250 na x 898 kohm, 0.60 v at tt)
xmp_vgs vgs vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, feeds xmn_vgs and the divider
xmn_vgs vgs vgs vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 50 na after the divider takes its share
xr_upper vgs tap vss rhigh w=0.5u l=29u b=19 ; 1.92 mohm, only the ratio matters
xr_lower tap vss vss rhigh w=0.5u l=75u b=19 ; 4.90 mohm, 76 na
xmp_vref vref_raw vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two units, 250 na
xr_vref vref_raw tap vss rppd w=0.5u l=43.5u b=39 ; 898 kohm, ptat part
xmn_sink tap vbn vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two units, takes back the xr_vref current so the divider ratio holds

* vref hold
* vref is held at vss until ready rises, because the start-up leg drives vref_raw to about 1.4 v
* and the regulator's pass device cannot pull vlogic back down. vref is switched rather than
* shorted, since a short would load the tap, pull vgs down and turn the start-up leg on again.
* after release xc_filter charges through the 2.5 mohm at vref_raw, so vref rises once.
xmn_pass vref_raw ready vref vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, carries no dc current
xmn_hold vref idle vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; only discharges xc_filter, long for low leakage once off
xc_filter vref vss cap_cmim w=10u l=10u ; 150 ff, about 0.4 us with vref_raw, slower than the current settles

* rail ramp compensation
* a rising rail drags vbp through about 45 ff of overlap and junction capacitance to fixed nodes,
* which raises the reference current by 5% on a 0.27 v/us ramp. xc_comp feeds the same current
* into nres and cancels it. xr_comp keeps the 27 mhz rail ripple out of nres.
xc_comp vdd inject cap_cmim w=5u l=5u ; about 40 ff, 55 ff already overcompensates a falling rail at ss corners
xr_comp inject nres vss rhigh w=0.5u l=30u b=9 ; 1 mohm, corner near 3 mhz

* outputs, 250 na each
xmp_a ibias_a vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two units, no cascode at a 1.45 v rail
xmp_b ibias_b vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two units
xmp_l ibias_l vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two units
xmp_p ibias_p vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two units
xmp_s ibias_s vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two units

* estimated wire loads
xcw_vbp vbp vss cparasitic c=6f
xcw_vbn vbn vss cparasitic c=4f
xcw_ibias_a ibias_a vss cparasitic c=4f
xcw_ibias_b ibias_b vss cparasitic c=4f
xcw_ibias_l ibias_l vss cparasitic c=4f
xcw_ibias_p ibias_p vss cparasitic c=4f
xcw_ibias_s ibias_s vss cparasitic c=4f
xcw_vref vref vss cparasitic c=4f
xcw_vref_raw vref_raw vss cparasitic c=4f
xcw_inject inject vss cparasitic c=2f
xcw_ready ready vss cparasitic c=4f

.ends bias_ref
