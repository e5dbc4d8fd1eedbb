kaolect por thresholds, hysteresis and release delay

* the regulator is stood in for by a follower of the rail, 0.25 v below it and capped at 1.2 v,
* behind 1 kohm. each rail comes through 100 ohm into 1 nf

* threshold run: rail up to 2.2 v, hold, then down to 1.2 v, 0.02 v/us both ways
vrail_t src_t 0 pwl(0 0 110u 2.2 130u 2.2 180u 1.2)
rrail_t src_t vdd_t 100
crail_t vdd_t 0 1n
xref_t vdd_t 0 load_ta load_tb load_tl ibias_t load_ts vref_t ready_t bias_ref
xload_ta load_ta load_ta 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_tb load_tb load_tb 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_tl load_tl load_tl 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ts load_ts load_ts 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
blogic_t logic_src_t 0 v=min(max(v(vdd_t)-0.25, 0), 1.2)
rlogic_t logic_src_t vlogic_t 1k
xpor_t vdd_t 0 ibias_t vlogic_t por_n_t por
xshift_t 0 por_n_t 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_t por_n_t 0 10f
* half rail, floored at 0.4 v so that nothing below a working rail counts as an edge
bhalf_t half_t 0 v=max(0.5*v(vdd_t), 0.4)

* delay run: rail at vdd from 20 us, logic supply ramps 0 to 1.2 v in 1 us at 40 us
vrail_d src_d 0 pwl(0 0 20u {vdd})
rrail_d src_d vdd_d 100
crail_d vdd_d 0 1n
xref_d vdd_d 0 load_da load_db load_dl ibias_d load_ds vref_d ready_d bias_ref
xload_da load_da load_da 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_db load_db load_db 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_dl load_dl load_dl 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ds load_ds load_ds 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vlogic_d logic_src_d 0 pwl(0 0 40u 0 41u 1.2)
rlogic_d logic_src_d vlogic_d 1k
vmeas_por vdd_d por_supply 0
xpor_d por_supply 0 ibias_d vlogic_d por_n_d por
xshift_d 0 por_n_d 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_d por_n_d 0 10f
bhalf_d half_d 0 v=max(0.5*v(vdd_d), 0.4)

* no bias: same rail ramp to vdd with the logic supply following, ibias left open
vrail_n src_n 0 pwl(0 0 20u {vdd})
rrail_n src_n vdd_n 100
crail_n vdd_n 0 1n
blogic_n logic_src_n 0 v=min(max(v(vdd_n)-0.25, 0), 1.2)
rlogic_n logic_src_n vlogic_n 1k
xpor_n vdd_n 0 ibias_n vlogic_n por_n_n por
cwire_n por_n_n 0 20f

.control
save v(vdd_t) v(por_n_t) v(half_t) v(vlogic_d) v(por_n_d) v(half_d) v(por_n_n) i(vmeas_por)
tran 50n 180u

* sentinels: a failed measure leaves them at -999
let t_rise = -999
let t_fall = -999
let rise_vdd = -999
let fall_vdd = -999
let t_logic = -999
let t_release = -999
let unbiased_max = -999
let i_por = -999
meas tran t_rise when v(por_n_t)=v(half_t) rise=1
meas tran t_fall when v(por_n_t)=v(half_t) fall=1 td=120u
meas tran t_logic when v(vlogic_d)=1.1 rise=1
meas tran t_release when v(por_n_d)=v(half_d) rise=1
meas tran unbiased_max max v(por_n_n) from=0 to=60u
let supply_por = i(vmeas_por)
meas tran i_por avg supply_por from=55u to=60u
if t_rise < -900 | t_fall < -900 | t_logic < -900 | t_release < -900 | unbiased_max < -900 | i_por < -900
  echo "por: a measurement failed"
  quit 1
end
meas tran rise_vdd find v(vdd_t) at=t_rise
meas tran fall_vdd find v(vdd_t) at=t_fall
if rise_vdd < -900 | fall_vdd < -900
  echo "por: a rail measurement failed"
  quit 1
end

let hysteresis_mv = (rise_vdd - fall_vdd) * 1000
let release_delay_ns = (t_release - t_logic) * 1e9
let i_por_ua = i_por * 1e6
echo "rise_v = $&rise_vdd"
echo "fall_v = $&fall_vdd"
echo "hysteresis_mv = $&hysteresis_mv"
echo "release_delay_ns = $&release_delay_ns"
echo "unbiased_por_n_v = $&unbiased_max"
echo "i_por_ua = $&i_por_ua"
.endc

.end
