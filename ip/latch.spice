.subckt latch vdd vss vina vinb toff_a toff_b side sample_en ibias reversed

* bias input
xmn_bias ibias ibias vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 250 na diode, unit of the starver
xc_bias ibias vss cap_cmim w=4u l=4u ; 24 ff, holds the gate against the starver's kick

* side and enable decode
xinv_side side_n side vdd vss latch_inv wn=0.3u wp=0.6u
xinv_en enable_n sample_en vdd vss latch_inv wn=0.3u wp=0.6u
xnor_a arm_a side enable_n vdd vss latch_nor2 wn=0.3u wp=0.6u
xnor_b arm_b side_n enable_n vdd vss latch_nor2 wn=0.3u wp=0.6u

* strobe
* sample_a or sample_b opens the selected input switch at the edge and
* holds it open until that toff falls; clk fires the tail two stages later
* and ends when the timer expires
xaoi_strobe strobe_n toff_a arm_a toff_b arm_b vdd vss latch_aoi22 wn=3u wp=0.6u
xnand_sample_a sample_a strobe_n side_n vdd vss latch_nand2 wn=0.6u wp=3u
xnand_sample_b sample_b strobe_n side vdd vss latch_nand2 wn=0.6u wp=3u
xnand_clk clk_n sample_a sample_b timer_n vdd vss latch_nand3 wn=0.6u wp=0.3u
xinv_clk clk clk_n vdd vss latch_inv wn=0.6u wp=2u

* pulse timer
* timer_n falls on a copy of ibias while clk is high, so the strobe length
* follows the reference rather than the gate delays; expired then snaps it
* low, which keeps the crossover current of the slow ramp short
* it is recharged only once the selected toff is low and its input switch
* has closed again, so a fast rearm cannot fire a second strobe into the
* held gates at the end of the pulse
xmp_rearm_a rearm_a toff_a vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum, ns to recharge
xmp_closed_a timer_n sample_a rearm_a vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum, stays off while side b is selected
xmp_rearm_b rearm_b toff_b vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum
xmp_closed_b timer_n sample_b rearm_b vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum
xmn_run timer_n clk starve vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum, on top so the starver source stays put
xmn_starve starve ibias vss vss sg13_hv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; about 12 times ibias
xmn_snap starve expired vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum, positive feedback
xinv_timer expired timer_n vdd vss latch_inv wn=0.3u wp=1u

* input switches
* the rail input is a replica of the input switches, so both gates see the
* same devices; while a strobe is on the pair compares two isolated gates and
* its kickback cannot depend on the source impedances
xmp_in_a vsel sample_a vina vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 2 kohm, tracks vina within 50 ps
xmp_in_b vsel sample_b vinb vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as in_a
xmp_ref_a vref sample_a vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; replica of in_a
xmp_ref_b vref sample_b vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; replica of in_b

* strongarm
xmn_tail tail clk vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast tail, small against the pair
xmn_in mid_in vsel tail vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 3.5 mv sigma for the pair
xmn_ref mid_ref vref tail vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as mn_in
xmn_cross_in out_in out_ref mid_in vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
xmn_cross_ref out_ref out_in mid_ref vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as cross_in
xmp_cross_in out_in out_ref vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the high side
xmp_cross_ref out_ref out_in vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as cross_in
xmp_reset_out_in out_in clk vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum, ns to reset
xmp_reset_out_ref out_ref clk vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum
xmp_reset_mid_in mid_in clk vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum, clears the last decision
xmp_reset_mid_ref mid_ref clk vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum

* hold
* the outputs are buffered first, so both see the same load whatever the
* held state is; an unbuffered set-reset latch pulls the decision its way
xinv_set set out_ref vdd vss latch_inv wn=0.3u wp=0.6u
xinv_clear clear out_in vdd vss latch_inv wn=0.3u wp=0.6u
xnor_held held clear held_n vdd vss latch_nor2 wn=0.3u wp=0.6u
xnor_held_n held_n set held vdd vss latch_nor2 wn=0.3u wp=0.6u
xinv_out reversed held_n vdd vss latch_inv wn=0.5u wp=1u

* estimated wire loads
xcw_vina vina vss cparasitic c=4f
xcw_vinb vinb vss cparasitic c=4f
xcw_toff_a toff_a vss cparasitic c=4f
xcw_toff_b toff_b vss cparasitic c=4f
xcw_side side vss cparasitic c=2f
xcw_sample_en sample_en vss cparasitic c=2f
xcw_clk clk vss cparasitic c=2f
xcw_timer_n timer_n vss cparasitic c=2f
xcw_starve starve vss cparasitic c=1f
xcw_expired expired vss cparasitic c=2f
xcw_vsel vsel vss cparasitic c=2f
xcw_vref vref vss cparasitic c=2f
xcw_reversed reversed vss cparasitic c=4f
.ends latch

.subckt latch_inv y a vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends latch_inv

.subckt latch_nand2 y a b vdd vss wn=0.3u wp=0.6u
xna y a x vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb x b vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa y a vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends latch_nand2

.subckt latch_nor2 y a b vdd vss wn=0.3u wp=0.6u
xna y a vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa x a vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b x vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends latch_nor2

.subckt latch_nand3 y a b c vdd vss wn=0.3u wp=0.3u
xna y a x1 vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb x1 b x2 vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc x2 c vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa y a vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc y c vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends latch_nand3

* y = !(a & b | c & d), a and c next to the output
.subckt latch_aoi22 y a b c d vdd vss wn=1u wp=1.5u
xna y a x1 vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb x1 b vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc y c x2 vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnd x2 d vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa z a vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb z b vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc y c z vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpd y d z vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends latch_aoi22
