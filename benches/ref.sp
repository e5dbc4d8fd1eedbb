kaolect bias_ref start-up on a slow rail ramp

.param tramp=20u
.csparam tramp_value={tramp}

* rail, 0 to vdd in 20 us through the rectifier's source resistance
vrail rail_src 0 pwl(0 0 {tramp} {vdd})
rrail rail_src vdd 100

xdut vdd 0 ibias_a ibias_b ibias_l ibias_p ibias_s vref ready bias_ref

* consumers: a diode-connected sg13_hv_nmos on each output
vmeas_a ibias_a diode_a 0
vmeas_b ibias_b diode_b 0
vmeas_l ibias_l diode_l 0
vmeas_p ibias_p diode_p 0
vmeas_s ibias_s diode_s 0
xload_a diode_a diode_a 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_b diode_b diode_b 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_l diode_l diode_l 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_p diode_p diode_p 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_s diode_s diode_s 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* error amplifier input on vref, inverter on ready
xvref_gate 0 vref 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xready_p ready_n ready vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xready_n ready_n ready 0 0 sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* the multiplier's resistor, copied at the same corner, to turn v(nres) into a current
itest 0 rtest 100n
xrtest rtest 0 0 rppd w=0.5u l=50u b=18

* corner temperature, for vt
btemp temp_c 0 v=temper

* half rail, for the ready threshold
bhalf half 0 v=0.5*v(vdd)

.control
* the start-up device is read through its model's own drain current, because
* it sits inside the block and a sense source there would change its netlist
save v(vdd) v(ready) v(half) v(vref) v(xdut.nres) v(rtest) v(temp_c) i(vrail)
+ i(vmeas_a) i(vmeas_b) i(vmeas_l) i(vmeas_p) i(vmeas_s) @n.xdut.xmn_start.nsg13_hv_nmos[ids]
tran 20n 30u

* sentinels: a failed measure leaves them at -999
let rtest_v = -999
let nres_end = -999
let vref_end = -999
let ready_end = -999
let vdd_end = -999
let temp_end = -999
let supply_end = -999
let outputs_end = -999
let start_end = -999
let ready_time = -999
meas tran rtest_v find v(rtest) at=29.5u
meas tran nres_end avg v(xdut.nres) from=29u to=30u
meas tran vref_end avg v(vref) from=29u to=30u
meas tran ready_end find v(ready) at=30u
meas tran vdd_end find v(vdd) at=30u
meas tran temp_end find v(temp_c) at=30u
let supply = -i(vrail)
let outputs = i(vmeas_a) + i(vmeas_b) + i(vmeas_l) + i(vmeas_p) + i(vmeas_s)
let start_leg = @n.xdut.xmn_start.nsg13_hv_nmos[ids]
meas tran supply_end avg supply from=29u to=30u
meas tran outputs_end avg outputs from=29u to=30u
meas tran start_end find start_leg at=$&tramp_value

if rtest_v <= 0 | nres_end < -900 | vref_end < -900 | ready_end < -900 | vdd_end < -900 | temp_end < -900
  echo "ref: a measurement failed"
  quit 1
end
if supply_end < -900 | outputs_end < -900 | start_end < -900
  echo "ref: a current measurement failed"
  quit 1
end

* expected current
* k = 8, because xmn_wide is eight fingers of xmn_diode's 4u/2u and xmp_diode
* and xmp_mirror are 1:1. xmn_wide has its body on vss, not on nres, so the
* slope factor cancels and v(nres) = vt ln 8 in weak inversion (n = 1 here; a
* body on nres would give n vt ln 8, with n = 1.35 to 1.40 for the unit device).
* at 95 to 165 na the unit device is in moderate inversion, which lifts iref
* 11.1 to 13.1% above vt ln 8 / r over tt, ss_cold, ss_hot and ff_hot (2.4% at tt
* with a hundredth of the current). the band of 1.05 to 1.20 leaves 6 points or
* more on each side of that spread. it holds for the nominal draw only, since
* mismatch in the multiplier moves iref by about 5% sigma.
let resistance = rtest_v / 100n
let vt = boltz * (temp_end - kelvin) / echarge
let iref = nres_end / resistance
let iref_expected = vt * ln(8) / resistance
let ratio = iref / iref_expected

* ready is up once it passes half the rail for the last time
* ready_time is measured only if ready ever rose, so that a reference that
* never starts reports started = 0 instead of a failed measure
let ready_max = -999
meas tran ready_max max v(ready) from=0 to=30u
if ready_max > 0.5 * vdd_end
  meas tran ready_time when v(ready)=v(half) rise=last
end

* the start-up leg must be off once the rail is up
let started = 0
if ready_time > 0 & ratio >= 1.05 & ratio <= 1.2 & ready_end > 0.9 * vdd_end & abs(start_end) < 0.01 * iref
  let started = 1
end

let iref_ua = iref * 1e6
let iref_expected_ua = iref_expected * 1e6
let i_start_na = start_end * 1e9
let ibias_ua = outputs_end / 5 * 1e6
let i_core_ua = (supply_end - outputs_end) * 1e6
echo "started = $&started"
echo "iref_ua = $&iref_ua"
echo "iref_expected_ua = $&iref_expected_ua"
echo "iref_ratio = $&ratio"
echo "i_start_na = $&i_start_na"
if iref > 0
  let i_start_pct = 100 * start_end / iref
  echo "i_start_pct = $&i_start_pct"
end
echo "ibias_ua = $&ibias_ua"
echo "i_core_ua = $&i_core_ua"
echo "vref_v = $&vref_end"

if ready_time > 0
  let ready_vdd = -999
  let nres_ready = -999
  meas tran ready_vdd find v(vdd) at=ready_time
  meas tran nres_ready find v(xdut.nres) at=ready_time
  if ready_vdd < -900 | nres_ready < -900
    echo "ref: a measurement at the ready edge failed"
    quit 1
  end
  let ready_us = ready_time * 1e6
  let iref_ready_pct = nres_ready / nres_end * 100
  echo "ready_us = $&ready_us"
  echo "ready_vdd_v = $&ready_vdd"
  echo "iref_ready_pct = $&iref_ready_pct"
end
.endc

.end
