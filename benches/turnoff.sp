kaolect turnoff: one path on the coil hump at a fixed rail, trim code stepped from 0 to 15

.include benches/field.inc

* run plan
.param period={1/13.56e6}
.param cycles_settle=3 cycles_code=2
.param t_first={(cycles_settle - 0.25)*period}
.param t_code={cycles_code*period}
.param t_stop={t_first + 16*t_code}
.param edge=1n
.csparam period_value={period}
.csparam cycles_settle_value={cycles_settle}
.csparam cycles_code_value={cycles_code}
.csparam t_first_value={t_first}
.csparam t_stop_value={t_stop}

* receiving coil and tuning capacitor, the low end at ground as rect_nmos
* holds it while this path conducts. The tank starts at the rising zero
* crossing with the coil current of a swing near the rail, set by icoil in
* the operating point less the current that the emf at time zero drives
* through the coil resistance. icoil is off from the first step.
.param v_start={vdd + 0.1}
.param theta={1.57079633 - atan(field_re/field_im)}
bemf emf 0 v={emf_steady}*sin({omega}*time + {theta})
lcoil emf coil 2.7u
icoil coil emf pulse({v_start*omega*c_node - vpk*field_im/r_coil} 0 0 10p 10p 1 2)
rcoil coil vin 11.5
xct vin 0 cap_cmim w=181u l=181u

* rail at vdd through its source resistance, with 200 pF and the load
vsupply supply 0 {vdd}
rsupply supply rail 100
xcrail rail 0 cap_cmim w=365u l=365u
rl rail 0 {rload}

* bias of 250 nA through a kit mirror into the path's own diode
iref bias_ref 0 250n
xmr bias_ref bias_ref rail rail sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo ibias bias_ref rail rail sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable, raised after the operating point so the switch starts open
ven en_src 0 pulse(0 {vdd} 2n {edge} {edge} 1 2)
ren en_src en 2k

* trim code: 0 through settling, then one code up every cycles_code
* cycles, changed half a cycle away from the hump
vc0 c0s 0 pulse(0 {vdd} {t_first + 1*t_code - edge/2} {edge} {edge} {1*t_code - edge} {2*t_code})
vc1 c1s 0 pulse(0 {vdd} {t_first + 2*t_code - edge/2} {edge} {edge} {2*t_code - edge} {4*t_code})
vc2 c2s 0 pulse(0 {vdd} {t_first + 4*t_code - edge/2} {edge} {edge} {4*t_code - edge} {8*t_code})
vc3 c3s 0 pulse(0 {vdd} {t_first + 8*t_code - edge/2} {edge} {edge} {8*t_code - edge} {16*t_code})
rc0 c0s c0 2k
rc1 c1s c1 2k
rc2 c2s c2 2k
rc3 c3s c3 2k

* path with a 0 V sense source in its switch current, and toff loaded like
* the latch's strobe input
xdut vin out rail 0 ibias en c3 c2 c1 c0 toff path
vsw out rail 0
xstrobe_n toff_load toff 0 0 sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xstrobe_p toff_load toff rail rail sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* the rail capacitor's internal node needs its own .ic
.ic v(vin)=0 v(rail)={vdd} v(xcrail.1)={vdd}

.save v(vin) v(rail) v(xdut.gate) i(vsw)
.tran 0.05n {t_stop} 0 0.2n
.control
run
let period = period_value
let settle = cycles_settle_value
let per_code = cycles_code_value
let t_first = t_first_value
let t_stop = t_stop_value

* run complete
let t_end = time[length(time) - 1]
if t_end lt t_stop*(1 - 1e-6)
  echo "turnoff: the transient stopped at $&t_end s"
  quit 1
end

* per code, in its last cycle. The gate edge at the opening drives about
* 0.2 mA through the switch's gate capacitance into its source pin, so the
* switch current is read from the last nanosecond before that edge starts
* and carried to the opening along its own slope.
let sw = v(xdut.gate) - v(rail)/2
let gate_tenth = v(xdut.gate) - v(rail)/10
let dv = v(vin) - v(rail)
let threshold = vector(16)
let current = vector(16)
let peak = vector(16)
let on_time = vector(16)
let vin_top = vector(16)
let slew = vector(16)
let k = 0
while k lt 16
  let cycle = settle + k*per_code + per_code - 1
  let w1 = (cycle - 0.2)*period
  let w2 = (cycle + 0.7)*period
  let sw_start = -1
  let sw_end = -1
  meas tran sw_start find sw at=$&w1 > /dev/null
  meas tran sw_end find sw at=$&w2 > /dev/null
  if sw_start le 0 | sw_end le 0
    echo "turnoff: the switch is closed at the start or the end of the cycle of code $&k"
    quit 1
  end
  let t_on = -1
  let t_off = -1
  meas tran t_on when sw=0 fall=1 from=$&w1 to=$&w2 > /dev/null
  if t_on lt 0
    echo "turnoff: the switch does not close at code $&k"
    quit 1
  end
  meas tran t_off when sw=0 rise=1 from=$&t_on to=$&w2 > /dev/null
  if t_off lt t_on
    echo "turnoff: the switch does not open after its closure at code $&k"
    quit 1
  end
  let t_edge = -1
  meas tran t_edge when gate_tenth=0 rise=last from=$&t_on to=$&t_off > /dev/null
  if t_edge lt t_on
    echo "turnoff: no start of the opening edge at code $&k"
    quit 1
  end
  let t_late = t_edge - 0.5e-9
  let t_early = t_late - 1e-9
  if t_early lt t_on + 1e-9
    echo "turnoff: the switch opens within 2.5 ns of its closure at code $&k, so its current cannot be read ahead of the gate edge"
    quit 1
  end
  let i_early = 1
  let i_late = 1
  let v_early = 1
  let v_late = 1
  let v_open = 1
  let i_top = -1
  let v_top = -1
  meas tran i_early find i(vsw) at=$&t_early > /dev/null
  meas tran i_late find i(vsw) at=$&t_late > /dev/null
  meas tran v_early find dv at=$&t_early > /dev/null
  meas tran v_late find dv at=$&t_late > /dev/null
  meas tran v_open find dv at=$&t_off > /dev/null
  meas tran i_top max i(vsw) from=$&t_on to=$&t_off > /dev/null
  meas tran v_top max v(vin) from=$&w1 to=$&w2 > /dev/null
  if i_early ge 1 | i_late ge 1 | v_early ge 1 | v_late ge 1 | v_open ge 1 | i_top le 0 | v_top le 0
    echo "turnoff: the switch current or voltage was not measured at code $&k"
    quit 1
  end
  let threshold[k] = 1000*v_open
  let current[k] = 1e6*(i_late + (i_late - i_early)*(t_off - t_late)/1e-9)
  let peak[k] = 1000*i_top
  let on_time[k] = 1e9*(t_off - t_on)
  let vin_top[k] = v_top
  let slew[k] = 1000*(v_early - v_late)
  let k = k + 1
end

echo "code threshold_mv current_ua peak_ma slew_mv_ns on_ns vin_top_v"
let k = 0
while k lt 16
  let x1 = threshold[k]
  let x2 = current[k]
  let x3 = peak[k]
  let x4 = slew[k]
  let x5 = on_time[k]
  let x6 = vin_top[k]
  echo "$&k $&x1 $&x2 $&x3 $&x4 $&x5 $&x6"
  let k = k + 1
end

* zero-current code, interpolated at the first change from forward to
* reverse current. With no change it is the end of the sweep that the sign
* points to.
let zero = -1
let k = 0
while k lt 15
  if zero lt 0 & current[k] gt 0 & current[k+1] le 0
    let zero = k + current[k]/(current[k] - current[k+1])
  end
  let k = k + 1
end
if zero lt 0
  if vecmin(current) gt 0
    let zero = 15
    echo "turnoff: every code opens with forward current left, so the zero-current code lies above the sweep"
  else
    if vecmax(current) le 0
      let zero = 0
      echo "turnoff: every code opens with the current reversed, so the zero-current code lies below the sweep"
    else
      echo "turnoff: the current at the opening never changes from forward to reverse between two codes"
      quit 1
    end
  end
end

let step_min = 1e6
let k = 0
while k lt 15
  let step_min = min(step_min, threshold[k] - threshold[k+1])
  let k = k + 1
end

let rail_v = -1
meas tran rail_v avg v(rail) from=$&t_first to=$&t_stop > /dev/null
if rail_v le 0
  echo "turnoff: the rail was not measured"
  quit 1
end
let vin_pk = mean(vin_top)

echo "code_zero = $&zero"
let k = 0
while k lt 16
  let x = threshold[k]
  echo "threshold_c{$&k}_mv = $&x"
  let k = k + 1
end
echo "step_min_mv = $&step_min"
echo "vin_pk_v = $&vin_pk"
echo "rail_v = $&rail_v"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
