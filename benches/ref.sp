kaolect bias_ref start-up on a slow rail ramp

* rail, 0 to vdd in 20 us through the rectifier's source resistance
vrail rail_src 0 pwl(0 0 20u {vdd})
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

* a second copy on a steady rail, pushed to its operating point, gives the expected current
vsteady steady 0 {vdd}
xsteady steady 0 steady_a steady_b steady_l steady_p steady_s steady_vref steady_ready bias_ref
xsload_a steady_a steady_a 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsload_b steady_b steady_b 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsload_l steady_l steady_l 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsload_p steady_p steady_p 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsload_s steady_s steady_s 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.nodeset v(xsteady.vbn)=0.55 v(xsteady.vbp)={vdd-0.65} v(xsteady.sense)=0

* the multiplier's resistor, copied at the same corner, to turn v(nres) into a current
itest 0 rtest 100n
xrtest rtest 0 0 rppd w=0.5u l=50u b=18

* half rail, for the ready threshold
bhalf half 0 v=0.5*v(vdd)

.control
save v(vdd) v(ready) v(half) v(vref) v(xdut.nres) v(xsteady.nres) v(rtest) i(vrail)
+ i(vmeas_a) i(vmeas_b) i(vmeas_l) i(vmeas_p) i(vmeas_s)
tran 20n 30u

* sentinels: a failed measure leaves them at -999
let rtest_v = -999
let nres_end = -999
let nres_steady = -999
let vref_end = -999
let ready_end = -999
let vdd_end = -999
let supply_end = -999
let outputs_end = -999
let ready_time = -999
meas tran rtest_v find v(rtest) at=29.5u
meas tran nres_end avg v(xdut.nres) from=29u to=30u
meas tran nres_steady avg v(xsteady.nres) from=29u to=30u
meas tran vref_end avg v(vref) from=29u to=30u
meas tran ready_end find v(ready) at=30u
meas tran vdd_end find v(vdd) at=30u
let supply = -i(vrail)
let outputs = i(vmeas_a) + i(vmeas_b) + i(vmeas_l) + i(vmeas_p) + i(vmeas_s)
meas tran supply_end avg supply from=29u to=30u
meas tran outputs_end avg outputs from=29u to=30u

if rtest_v <= 0 | nres_end < -900 | nres_steady < -900 | vref_end < -900 | ready_end < -900 | vdd_end < -900
  echo "ref: a measurement failed"
  quit 1
end
if supply_end < -900 | outputs_end < -900
  echo "ref: a current measurement failed"
  quit 1
end

let resistance = rtest_v / 100n
let iref = nres_end / resistance
let iref_expected = nres_steady / resistance
if iref_expected < 20n
  echo "ref: the steady copy has no current, so there is nothing to compare with"
  quit 1
end

* ready is up once it passes half the rail for the last time
* ready_time is measured only if ready ever rose, so that a reference that
* never starts reports started = 0 instead of a failed measure
let ready_max = -999
meas tran ready_max max v(ready) from=0 to=30u
if ready_max > 0.5 * vdd_end
  meas tran ready_time when v(ready)=v(half) rise=last
end
let started = 0
let error = abs(iref / iref_expected - 1)
if ready_time > 0 & error <= 0.1 & ready_end > 0.9 * vdd_end
  let started = 1
end

let iref_ua = iref * 1e6
let iref_expected_ua = iref_expected * 1e6
let ibias_ua = outputs_end / 5 * 1e6
let i_core_ua = (supply_end - outputs_end) * 1e6
echo "started = $&started"
echo "iref_ua = $&iref_ua"
echo "iref_expected_ua = $&iref_expected_ua"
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
  let iref_ready_pct = nres_ready / nres_steady * 100
  echo "ready_us = $&ready_us"
  echo "ready_vdd_v = $&ready_vdd"
  echo "iref_ready_pct = $&iref_ready_pct"
end
.endc

.end
