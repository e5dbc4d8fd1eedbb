* shift_up: vlogic to rail level shifter with a power-on state

.subckt shift_up vdd vlogic vss in out outb por_n

* input inverter on vlogic
xinv_p inb in vlogic vlogic sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.08 v of drive at ss_cold, a few ff to charge
xinv_n inb in vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

* pull-down legs, open while por_n is low
xleg_n x_b in leg_s vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; overpowers xcross_p at 1.08 v gate drive against a 2.8 v rail
xleg_en leg_s por_n vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; full rail gate drive, sized with xleg_n
xlegb_n x inb legb_s vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xleg_n
xlegb_en legb_s por_n vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xleg_en

* cross-coupled loads
xcross_p x_b x vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; weak so a 1.08 v input wins
xcrossb_p x x_b vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; as xcross_p

* power-on state: x_b high, x low
xpor_p x_b por_n vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sets x_b while the legs are open
xhold_n x x_b vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; weak keeper, pulls x low behind x_b

* rail-level outputs, about 15 ff each
xout_p out x_b vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a few ns into 15 ff
xout_n out x_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xoutb_p outb x vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xout_p
xoutb_n outb x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

xcw_in in vss cparasitic c=4f ; estimated wire load
xcw_por_n por_n vss cparasitic c=4f ; estimated wire load
xcw_out out vss cparasitic c=4f ; estimated wire load
xcw_outb outb vss cparasitic c=4f ; estimated wire load
.ends shift_up
