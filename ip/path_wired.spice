* path schematic with estimated wire loads, typed out by layout/wire_loads.py
* from the extraction of layout/path.py; do not edit
* one active-switch path: pmos switch, window-biased common-gate comparator,
* 4-bit threshold dac, lockout latch and break-before-make gate driver
.subckt path vin vout vdd vss ibias en code3 code2 code1 code0 toff

* bias input, 250 nA from the reference
xmb ibias ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one 2u finger, as every mirror of it

* window: vhigh rises once vin is within about 0.6 V of the rail. vin
* crosses the trip slowly, so the detector's pull-down is current-limited.
xwh vhighb vin vdd vss ibias path_inv_lim wp=0.3u lp=1u units=32 ; 2 uA at most
xwh2 vhigh vhighb vdd vss path_inv wn=0.3u wp=0.6u
xwh3 vlow vhigh vdd vss path_inv wn=0.3u wp=0.3u ; re-arms the lockout
xwn winb vhigh aon vdd vss path_nand2 wn=0.5u wp=0.5u
xwi win winb vdd vss path_inv wn=1u wp=1u

* tail: 4 uA while the window is open, 62.5 nA idle
xmi1 ng ibias vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit, 62.5 nA, keeps m1 just on
xms1 ng win nt1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt1 nt1 ibias vss vss sg13_hv_nmos w=48u l=2u ng=24 as=9.72p ad=9.72p ps=17.7u pd=17.7u ; 24 bias diodes, 6 uA, so that out2 slews through its wiring; two halves of twelve fingers

* common-gate pair: m1 senses the rail, m2 the switch node. While the
* switch is off, the m1 and m3 currents in rs lower their sources and with
* them the turn-on threshold; rs is shorted while the switch is on.
xrs vdd s1 vss rppd w=0.5u l=29u ; 15 kohm, 180 mV at 12 uA
xrss s1 onbc vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1 ng ng s1 vdd sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; 2 um2, 3.2 mV sigma, drawn in halves
xm2 cmp ng vin vdd sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; matched to m1

* m2 feeds a diode, and out2 compares a multiple of its current with a copy
* of m1's current plus the dac: twice m2's current against 1.3 copies
* while the switch is off, half of it against one copy while it is on,
* which is the fixed part of the turn-off threshold
xmnd cmp cmp vss vss sg13_hv_nmos w=2u l=1u ng=4 as=0.51p ad=0.34p ps=4.02u pd=2.68u ; strong inversion for matching; 0.5u units, doubled so every mirror device has an even count for the common centroid
xmn3 out2 cmp vss vss sg13_hv_nmos w=1u l=1u ng=2 as=0.26p ad=0.17p ps=2.6u pd=1.68u ; half, always
xmn4 out2 cmp n4 vss sg13_hv_nmos w=3u l=1u ng=6 as=0.68p ad=0.51p ps=5.36u pd=4.02u ; 1.5x more while off, in 0.5u fingers
xmn4s n4 onbc vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp3 out2 ng s1 vdd sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; one copy of m1, always: the codes centred over the corners of the drawn path
xmp3o np3 ng s1 vdd sg13_hv_pmos w=1.2u l=0.5u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u ; 0.3 more while off
xmp3s out2 on np3 vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim dac: units of a quarter of the m1 current into out2 while the switch
* is on; a clear code bit adds its units and opens the switch earlier.
* Units of an eighth left the zero-current code at 0 at the ss corners;
* with units of a quarter the corners and draws fit in the 16 codes. Short
* units keep ng light, so it settles within the window's lead
xmu3 nu3 ng s1 vdd sg13_hv_pmos w=16u l=1u ng=8 as=2.9p ad=2.72p ps=24.5u pd=21.6u ; 8 units
xmd3 nv3 code3 nu3 vdd sg13_hv_pmos w=2.4u l=0.4u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; switches of 0.3u a unit, so that every branch drops alike
xmv3 out2 onbc nv3 vdd sg13_hv_pmos w=2.4u l=0.4u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmu2 nu2 ng s1 vdd sg13_hv_pmos w=8u l=1u ng=4 as=1.54p ad=1.36p ps=13.7u pd=10.8u ; 4 units
xmd2 nv2 code2 nu2 vdd sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmv2 out2 onbc nv2 vdd sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmu1 nu1 ng s1 vdd sg13_hv_pmos w=4u l=1u ng=2 as=0.86p ad=0.68p ps=8.3u pd=5.4u ; 2 units
xmd1 nv1 code1 nu1 vdd sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmv1 out2 onbc nv1 vdd sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmu0 nu0 ng s1 vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 unit, 2u/1u against m1's 4u/0.5u
xmd0 nv0 code0 nu0 vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmv0 out2 onbc nv0 vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* decision: c high while the switch should conduct
xia c out2 vdd vss path_inv wn=2u wp=0.5u ; strong nmos, trips early on a rising out2

* switch state: on = en & (c & !lock & vhigh | on & c | on & !md); md
* rises a blanking time after closure, so a turn-off decision inside it is
* held off, and sets the lockout
xx1 x1 c setok en vdd vss path_nand3 wn=1.2u wp=1.2u ; c on the top input, nearest the output
xx2 x2 on mdb en vdd vss path_nand3 wn=0.5u wp=0.5u
xx3 x3 on c en vdd vss path_nand3 wn=1u wp=1u
xy on x1 x2 x3 vdd vss path_nand3 wn=2.5u wp=1.5u
xlv held lockb vhigh vdd vss path_nand2 wn=0.3u wp=0.3u
xso setok held vdd vss path_inv wn=0.3u wp=0.6u
xan aon held onb vdd vss path_nand2 wn=0.3u wp=0.3u
xob onb on vdd vss path_inv wn=1.5u wp=3u
xobc onbc on vdd vss path_inv wn=1u wp=2u ; onb again, beside the dac switches, so that onb stays short and fast
xmk1 mdx on vdd vss ibias path_inv_lim wp=0.6u units=32 ; 2 uA into mdx and its wiring set the blanking time, about 3 ns
xmk2 md mdx vdd vss path_inv wn=0.3u wp=0.3u
xmk3 mdb md vdd vss path_inv wn=0.3u wp=0.6u

* lockout: set at the end of the blanking, re-armed once vin leaves the window
xl1 lock vlow lockb vdd vss path_nor2 wn=0.3u wp=1.2u
xl2 lockb md lock vdd vss path_nor2 wn=0.3u wp=1.2u

* gate driver: the pull-up's predriver rises fast and falls slowly, the
* pull-down's the other way, so the last stage never conducts through both
xpp pg onb vdd vss path_inv wn=2u wp=3u
xpn ngd onb vdd vss path_inv wn=2u wp=1u
xdp gate pg vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2 as=1.14p ad=1.02p ps=8.68u pd=6.68u ; opens the switch in about 0.4 ns
xdn gate ngd vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; closes it in about 0.3 ns
xtf toff ngd vdd vss path_inv wn=0.5u wp=1u ; latch strobe input, high while off

* switch, about 140 ohm at a 2.1 V rail
xsw vin gate vout vout sg13_hv_pmos w=55u l=0.4u ng=10 as=12.1p ad=10.45p ps=70.4u pd=58.8u


* estimated wire loads
xcw_aon aon vss cparasitic c=6.5f
xcw_c c vss cparasitic c=11f
xcw_cmp cmp vss cparasitic c=10.5f
xcw_code0 code0 vss cparasitic c=1f
xcw_code1 code1 vss cparasitic c=1.5f
xcw_code2 code2 vss cparasitic c=1.5f
xcw_code3 code3 vss cparasitic c=1.5f
xcw_en en vss cparasitic c=7f
xcw_gate gate vss cparasitic c=9f
xcw_held held vss cparasitic c=11f
xcw_ibias ibias vss cparasitic c=90f
xcw_lock lock vss cparasitic c=4f
xcw_lockb lockb vss cparasitic c=5.5f
xcw_md md vss cparasitic c=8.5f
xcw_mdb mdb vss cparasitic c=2.5f
xcw_mdx mdx vss cparasitic c=6f
xcw_n4 n4 vss cparasitic c=3f
xcw_ng ng vss cparasitic c=19f
xcw_ngd ngd vss cparasitic c=4f
xcw_np3 np3 vss cparasitic c=8.5f
xcw_nt1 nt1 vss cparasitic c=14f
xcw_nu0 nu0 vss cparasitic c=7f
xcw_nu1 nu1 vss cparasitic c=9.5f
xcw_nu2 nu2 vss cparasitic c=11.5f
xcw_nu3 nu3 vss cparasitic c=7.5f
xcw_nv1 nv1 vss cparasitic c=0.5f
xcw_nv2 nv2 vss cparasitic c=0.5f
xcw_nv3 nv3 vss cparasitic c=0.5f
xcw_on on vss cparasitic c=22.5f
xcw_onb onb vss cparasitic c=11f
xcw_onbc onbc vss cparasitic c=8.5f
xcw_out2 out2 vss cparasitic c=12f
xcw_pg pg vss cparasitic c=4f
xcw_s1 s1 vss cparasitic c=20.5f
xcw_setok setok vss cparasitic c=3f
xcw_toff toff vss cparasitic c=1f
xcw_vhigh vhigh vss cparasitic c=8f
xcw_vhighb vhighb vss cparasitic c=2.5f
xcw_vin vin vss cparasitic c=41.5f
xcw_vlow vlow vss cparasitic c=2.5f
xcw_vout vout vss cparasitic c=26.5f
xcw_win win vss cparasitic c=6f
xcw_winb winb vss cparasitic c=3.5f
xcw_x1 x1 vss cparasitic c=5.5f
xcw_x2 x2 vss cparasitic c=7f
xcw_x3 x3 vss cparasitic c=4.5f
.ends path

.subckt path_inv y a vdd vss wn=0.5u wp=1u l=0.45u
xn y a vss vss sg13_hv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_hv_pmos w={wp} l={max(l,0.4u)} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends path_inv

* inverter whose pull-down goes through a mirror of the bias: the crossover
* current on a slow input stays under units x 62.5 nA, and a fast input
* sees a slow, set fall
.subckt path_inv_lim y a vdd vss ibias wp=1u lp=0.4u units=1
xn y a x vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl x ibias vss vss sg13_hv_nmos w={units*0.5u} l=2u ng={units/4} as={units*0.19p} ad={units*0.19p+0.19p} ps={units*1.38u} pd={units*1.38u+2.76u}
xp y a vdd vdd sg13_hv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends path_inv_lim

.subckt path_nor2 y a b vdd vss wn=0.5u wp=2u
xna y a vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa x a vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b x vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends path_nor2

.subckt path_nand3 y a b c vdd vss wn=1u wp=1u
xna y a x1 vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb x1 b x2 vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc x2 c vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa y a vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc y c vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends path_nand3

.subckt path_nand2 y a b vdd vss wn=1u wp=1u
xna y a x vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb x b vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa y a vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends path_nand2
