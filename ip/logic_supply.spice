* logic supply regulator, 1.2 v for the start-up search logic

.subckt logic_supply vdd vss vref ibias vlogic
xamp vdd vss vref ibias fb vlogic logic_supply_amp
xout vlogic fb vss logic_supply_out
.ends logic_supply

* error amplifier and pass device
* The amplifier output rests one pmos diode (xload) below vdd, so the pass gate follows the rail
* and the pair only corrects for load. The gate pole has to stay above the loop crossover while
* the pass transconductance moves tenfold with load, so the gain at the gate is held down by a
* load-tracking replica (xlimit) at heavy load and by a small pair (xclamp1, xclamp2) at light load.
.subckt logic_supply_amp vdd vss vref ibias fb vlogic

* bias
xbias ibias ibias vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 250 na diode, long for matching
xbias_p pbias ibias vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1/8 of ibias for the pmos bias
xpbias pbias pbias vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pmos reference diode
xtail tail pbias vdd vdd sg13_hv_pmos w=2.1u l=4u as=0.714p ad=0.714p ps=4.88u pd=4.88u ; pair tail, about 130 na

* input pair
xin_ref d1 vref tail tail sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion, vref common mode at 0.6 v
xin_fb d2 fb tail tail sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xin_ref

* current mirrors, output current three times the pair current
xmir1 d1 d1 vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode, short for a high mirror pole
xmir1_out a d1 vss vss sg13_hv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; gain of 3
xmir2 d2 d2 vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to xmir1
xmir2_out gate d2 vss vss sg13_hv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; gain of 3
xload a a vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sets the gate rest point one vsg below vdd
xload_out gate a vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to xload

* gain limiting at the gate
xlimit d1 gate vdd vdd sg13_hv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 1/300 of the pass current, longer trades margin for regulation
xclamp1 gate gate clamp vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion, light load only
xclamp2 a a clamp vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xclamp1
xclamp_tail clamp ibias vss vss sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; about 6 na

* pass device
xpass vlogic gate vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 15 ua at 0.2 v drop, ss_cold, 1.45 v rail; small for a fast gate

xcw_vref vref vss cparasitic c=4f ; estimated wire load
xcw_ibias ibias vss cparasitic c=4f ; estimated wire load
.ends logic_supply_amp

* feedback divider and output capacitor
* The upper segments have their body (bn) on vlogic, so their distributed capacitance mirrors that of
* the lower half and the tap stays at the dc ratio at every frequency. With every body on vss the
* tap fell to 0.34 of vlogic near 300 khz and the loop lost its phase margin.
.subckt logic_supply_out vlogic fb vss
xtop1 vlogic t1 vlogic rppd w=0.5u l=1239u ; 630 kohm, 5% above the lower half for 1.23 v at vref 0.6 v
xtop2 t1 t2 vlogic rppd w=0.5u l=1239u ; as xtop1
xtop3 t2 t3 vlogic rppd w=0.5u l=1239u ; as xtop1
xtop4 t3 fb vlogic rppd w=0.5u l=1239u ; as xtop1
xbot1 fb b1 vss rppd w=0.5u l=1180u ; 600 kohm, 240 na at 1.2 v within the quiescent budget
xbot2 b1 b2 vss rppd w=0.5u l=1180u ; as xbot1
xbot3 b2 b3 vss rppd w=0.5u l=1180u ; as xbot1
xbot4 b3 vss vss rppd w=0.5u l=1180u ; as xbot1
xhold1 vlogic vss cap_cmim w=58u l=58u ; 5 pf, four make 20 pf, the dominant pole
xhold2 vlogic vss cap_cmim w=58u l=58u ; as xhold1
xhold3 vlogic vss cap_cmim w=58u l=58u ; as xhold1
xhold4 vlogic vss cap_cmim w=58u l=58u ; as xhold1
xcw_vlogic vlogic vss cparasitic c=4f ; estimated wire load
xcw_fb fb vss cparasitic c=4f ; estimated wire load
.ends logic_supply_out
