* one active-switch path: pmos switch, window-biased common-gate comparator,
* 4-bit threshold dac, lockout latch and gate driver
.subckt path vin vout vdd vss ibias en code3 code2 code1 code0 toff

* bias input, 250 nA from the reference; its gate node stays put, so the
* window only switches drains
xmb ibias ibias vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit of every mirror below, 250 nA

* window: vhigh rises once vin is within about 0.6 V of the rail, and the
* window closes again once the lockout has caught the turn-off
xwh vhighb vin vdd vss path_inv wn=0.3u wp=2u l=2u ; weak long nmos puts the trip near vdd - |vtp|
xwh2 vhigh vhighb vdd vss path_inv wn=0.5u wp=1u ; minimum
xwn winb vhigh aon vdd vss path_nand2 wn=0.5u wp=0.5u ; minimum
xwi win winb vdd vss path_inv wn=1u wp=2u ; drives the tail switch gate

* idle tail keeps ng near its operating point between windows
xmi1 ng ibias vss vss sg13_hv_nmos w=0.4u l=1u as=0.14p ad=0.14p ps=1.48u pd=1.48u ; 100 nA, keeps m1 barely on

* windowed tail, 4 uA
xms1 ng win nt1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, under 50 mV at 4 uA
xmt1 nt1 ibias vss vss sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=19.4u pd=17.5u ; 16x the bias, 4 uA

* common-gate pair: m1 senses the rail, m2 the switch node; small gates
* let ng settle within the window's lead
xm1 ng ng vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 12 fF on ng, settles in 1.5 ns
xm2 cmp ng vin vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xm1

* m2 feeds a diode, so cmp swings little; out2 compares twice that current
* against a copy of the m1 current plus the dac
xmnd cmp cmp vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; low-impedance load of m2
xmn3 out2 cmp vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x xmnd, sets the bare threshold below the rail
xmp3 out2 ng vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the m1 current

* threshold dac: a unit is a quarter of the m1 current, on only while the
* switch is on, so the turn-on threshold is the bare pair; a clear code bit
* adds its units and opens the switch earlier
* a fixed part stands for the comparator and driver delay
xmuf nuf ng vdd vdd sg13_hv_pmos w=24u l=0.8u ng=2 as=6.12p ad=4.56p ps=26.7u pd=24.76u ; 24 units, puts the zero-current code near mid-range at tt
xmvf out2 onb nuf vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; on-state switch, scaled with its branch
xmu3 nu3 ng vdd vdd sg13_hv_pmos w=8u l=0.8u ng=2 as=2.04p ad=1.52p ps=10.7u pd=8.76u ; 8 units
xmd3 nv3 code3 nu3 vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; code switch, scaled with its branch
xmv3 out2 onb nv3 vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on-state switch
xmu2 nu2 ng vdd vdd sg13_hv_pmos w=4u l=0.8u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 units
xmd2 nv2 code2 nu2 vdd sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u ; code switch
xmv2 out2 onb nv2 vdd sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u ; on-state switch
xmu1 nu1 ng vdd vdd sg13_hv_pmos w=2u l=0.8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 units
xmd1 nv1 code1 nu1 vdd sg13_hv_pmos w=0.4u l=0.4u as=0.14p ad=0.14p ps=1.48u pd=1.48u ; code switch
xmv1 out2 onb nv1 vdd sg13_hv_pmos w=0.4u l=0.4u as=0.14p ad=0.14p ps=1.48u pd=1.48u ; on-state switch
xmu0 nu0 ng vdd vdd sg13_hv_pmos w=1u l=0.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 unit, a quarter of the m1 current
xmd0 nv0 code0 nu0 vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; code switch, minimum
xmv0 out2 onb nv0 vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; on-state switch, minimum

* decision: c high while the switch should conduct
xia c out2 vdd vss path_inv wn=1u wp=0.5u ; strong nmos, trips early on a rising out2

* switch state: on = en & (c & (!lock & vhigh | on) | on & !md); md rises
* 3.5 ns after closure, so a turn-off decision inside that time is held off
* (minimum on-time), and once it has risen the lockout is set
* the blanking reaches past the middle of the conduction hump, where the
* switch voltage peaks, so an early code opens the switch only if its
* threshold lies above that peak
* a closure also needs vhigh, because c can still hold the last hump's
* decision while the lockout re-arms on the falling input
xx1 x1 c aon en vdd vss path_nand3 wn=1.5u wp=1u ; on the turn-off path, fan-out of three
xx2 x2 on mdb en vdd vss path_nand3 wn=0.5u wp=0.5u ; holding term only
xy on x1 x2 vdd vss path_nand2 wn=2u wp=2u ; drives xd1 and the state logic
xlv held lockb vhigh vdd vss path_nand2 wn=0.3u wp=0.3u ; minimum
xan aon held onb vdd vss path_nand2 wn=0.3u wp=0.3u ; minimum
xmk1 mdx on vdd vss path_inv_slow ; blanking delay, about 3.5 ns
xmk2 md mdx vdd vss path_inv wn=0.3u wp=0.6u ; minimum
xmk3 mdb md vdd vss path_inv wn=0.3u wp=0.6u ; minimum

* lockout: set once the switch has been on for the blanking time, re-armed
* once vin falls below about half the rail
xlw vlow vin vdd vss path_inv wn=0.3u wp=0.3u l=2u ; long, little crossover current on the slow input
xl1 lock vlow lockb vdd vss path_nor2 wn=0.3u wp=1.2u ; minimum
xl2 lockb md lock vdd vss path_nor2 wn=0.3u wp=1.2u ; minimum

* gate driver, fan-out of three a stage; the gate is low while on
xd1 onb on vdd vss path_inv wn=1u wp=2u ; about 7 fF of input
xd2 onbuf onb vdd vss path_inv wn=3u wp=6u ; three times xd1
xd3 gate onbuf vdd vss path_inv wn=8u wp=16u ; about 150 fF of switch gate in 0.2 ns
xtf toff onbuf vdd vss path_inv wn=0.5u wp=1u ; latch strobe input

* switch, about 140 ohm at a 2.1 V rail
xsw vin gate vout vout sg13_hv_pmos w=55u l=0.4u ng=10 as=12.1p ad=10.4p ps=70.4u pd=58.8u ; conduction loss against gate charge

* estimated wire loads
xcw_gate gate vss cparasitic c=10f
xcw_out2 out2 vss cparasitic c=2f
xcw_toff toff vss cparasitic c=5f
.ends path

.subckt path_inv y a vdd vss wn=0.5u wp=1u l=0.45u
xn y a vss vss sg13_hv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_hv_pmos w={wp} l={max(l,0.4u)} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends path_inv

* starved pull-down sets the blanking time
.subckt path_inv_slow y a vdd vss
xn y a vss vss sg13_hv_nmos w=0.3u l=14u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; weak pull-down sets the delay
xp y a vdd vdd sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u ; quick release
.ends path_inv_slow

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
