kaolect logic_supply start-up, rail steps, load steps and loop gain

* rail: start-up ramp to vdd in 2 us, then 1.45 v, 2.8 v, 1.45 v, vdd and 1.35 v with 5 us ramps
vrail rail_src 0 pwl(0 0 2u {vdd} 7u 1.45 12u 1.45 17u 2.8 22u 2.8 27u 1.45
+ 32u 1.45 35u {vdd} 40u {vdd} 42u 1.35 47u 1.35 49u {vdd})
rrail rail_src rail 100
xrail_cap rail 0 cap_cmim w=365u l=365u

xref rail 0 ibias_a ibias_b ibias_l ibias_p ibias_s vref ready bias_ref
xload_a ibias_a ibias_a 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_b ibias_b ibias_b 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_l ibias_l ibias_l 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_p ibias_p ibias_p 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

vmeas rail supply 0
xdut supply 0 vref ibias_s vlogic logic_supply

* logic load, 0 and 15 ua with 2 ns edges at every rail level
iload vlogic 0 pwl(0 0 8u 0 8.002u 15u 10u 15u 10.002u 0
+ 18u 0 18.002u 15u 20u 15u 20.002u 0 28u 0 28.002u 15u 30u 15u 30.002u 0
+ 36u 0 36.002u 15u 38u 15u 38.002u 0 43u 0 43.002u 15u 45u 15u 45.002u 0)

* loop gain: a second reference on a steady rail feeds two regulators whose loops are
* broken between the divider tap and the amplifier input, one at light and one at full load
vsteady steady 0 {vdd}
xref_ac steady 0 ac_a ac_b ac_l ac_p ac_s ac_vref ac_ready bias_ref
xload_ac_b ac_b ac_b 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ac_l ac_l ac_l 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ac_p ac_p ac_p 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.nodeset v(xref_ac.vbn)=0.55 v(xref_ac.vbp)={vdd-0.65} v(xref_ac.sense)=0

xamp_light steady 0 ac_vref ac_s fbin_light vlogic_light logic_supply_amp
xout_light vlogic_light fb_light 0 logic_supply_out
iload_light vlogic_light 0 0.1u
lbreak_light fb_light fbin_light 1G
cbreak_light fbin_light inject_light 1
vinject_light inject_light 0 dc 0 ac 1

xamp_full steady 0 ac_vref ac_a fbin_full vlogic_full logic_supply_amp
xout_full vlogic_full fb_full 0 logic_supply_out
iload_full vlogic_full 0 15u
lbreak_full fb_full fbin_full 1G
cbreak_full fbin_full inject_full 1
vinject_full inject_full 0 dc 0 ac 1

.control
save v(vlogic) v(rail) i(vmeas) v(vlogic_light) v(vlogic_full) v(fb_light) v(fbin_light) v(fb_full) v(fbin_full)

* loop gain at the operating point
op
let dc_light = v(vlogic_light)
let dc_full = v(vlogic_full)
if dc_light < 1.0 | dc_full < 1.0
  echo "supply: the loop-gain regulators have no operating point"
  quit 1
end
ac dec 40 100 1e9
let loop_light = -v(fb_light) / v(fbin_light)
let loop_full = -v(fb_full) / v(fbin_full)
let gain_light = db(loop_light)
let gain_full = db(loop_full)
let phase_light = 180 / pi * cph(loop_light)
let phase_full = 180 / pi * cph(loop_full)
let low_light = -1
let low_full = -1
let cross_light = -1
let cross_full = -1
let at_light = -999
let at_full = -999
meas ac low_light find gain_light at=100
meas ac low_full find gain_full at=100
meas ac cross_light when gain_light=0 fall=1
meas ac cross_full when gain_full=0 fall=1
if low_light < 20 | low_full < 20 | cross_light <= 0 | cross_full <= 0
  echo "supply: no loop gain crossing found"
  quit 1
end
meas ac at_light find phase_light at=cross_light
meas ac at_full find phase_full at=cross_full
if at_light < -720 | at_full < -720
  echo "supply: phase at the crossing not found"
  quit 1
end
let margin_light = 180 + at_light
let margin_full = 180 + at_full
let phase_margin = margin_light
if margin_full < margin_light
  let phase_margin = margin_full
end
let crossing_light_khz = cross_light / 1e3
let crossing_full_khz = cross_full / 1e3

* the transient starts a new plot, so keep the loop figures as text
set margin_text = "$&phase_margin"
set margin_light_text = "$&margin_light"
set margin_full_text = "$&margin_full"
set crossing_light_text = "$&crossing_light_khz"
set crossing_full_text = "$&crossing_full_khz"

* rail ramps and load steps
tran 10n 56u
let vmax = -1
let vmin = -1
let vmin_1v35 = -1
let vfinal = -1
let vsettle = -1
let iq = -1
meas tran vmax max v(vlogic) from=0 to=56u
meas tran vmin min v(vlogic) from=4u to=40u
meas tran vmin_1v35 min v(vlogic) from=42u to=47u
meas tran vfinal avg v(vlogic) from=55u to=56u
meas tran vsettle avg v(vlogic) from=54u to=55u
meas tran iq avg i(vmeas) from=55u to=56u
if vmax < 0 | vmin < 0 | vmin_1v35 < 0 | vfinal < 0 | vsettle < 0 | iq < 0
  echo "supply: a transient measurement failed"
  quit 1
end
if vfinal < 1.0
  echo "supply: vlogic never came up"
  quit 1
end

* the idle current is only read once vlogic has stopped moving
if abs(vfinal - vsettle) > 2m
  echo "supply: vlogic still moving where the idle current is read"
  quit 1
end

let iq_ua = iq * 1e6
echo "vlogic_min_v = $&vmin"
echo "vlogic_max_v = $&vmax"
echo "phase_margin_deg = $margin_text"
echo "phase_margin_light_deg = $margin_light_text"
echo "phase_margin_full_deg = $margin_full_text"
echo "crossing_light_khz = $crossing_light_text"
echo "crossing_full_khz = $crossing_full_text"
echo "iq_ua = $&iq_ua"
echo "vlogic_min_1v35_v = $&vmin_1v35"
.endc

.end
