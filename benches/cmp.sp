kaolect cmp: reference and both paths on the coil, rail and rectifier of the whole circuit, trim codes stepped at 18 and 180 kOhm

.include ip/kaolect.spice
.include benches/field.inc

* run plan
.param period={1/13.56e6}
.param cycles_settle={rload < 50k ? 10 : 16}
.param t_sweep={cycles_settle*period}
.param t_stop={t_sweep + 16*period}
.param rload_light=180k
.csparam period_value={period}
.csparam t_sweep_value={t_sweep}
.csparam t_stop_value={t_stop}
.csparam vpk_value={vpk}
.csparam rload_light_value={rload_light}
.csparam emf_steady_value={emf_steady}

* start estimates: rail drop, input power besides the load, and tank pins
* 1.34 pF below the field.inc value, fitted to settled runs of this
* testbench at tt (both loads), ss_hot and ff_hot (schematic); the settling
* loops take out the rest
.param rail_start={vpk - 0.055 - 1170*vpk/rload}
.param p_other=90u c_extra=-1.34p
.param rin_start={vpk*vpk/(2*(rail_start*rail_start/rload + p_other))}
.param c_start={c_node + c_extra}
.param start_re={1 + r_coil/rin_start - omega*omega*l_coil*c_start}
.param start_im={omega*l_coil/rin_start + omega*r_coil*c_start}
.param emf_start={vpk*sqrt(start_re*start_re + start_im*start_im)}
.param theta={1.57079633 - atan(start_re/start_im)}
.csparam emf_start_value={emf_start}

* receiving coil and tuning capacitor, started at the rising zero crossing
* with the coil at full current; icoil sets that current in the operating
* point and is off from the first step, less the current that the emf at
* time zero drives through the coil resistance there
bemf emf_p vinn v={emf_start}*(1 + v(field))*sin({omega}*time + {theta})
lcoil emf_p coil 2.7u
icoil coil emf_p pulse({vpk*omega*c_start - vpk*start_im/r_coil} 0 0 10p 10p 1 2)
rcoil coil vinp 11.5
xct vinp vinn cap_cmim w=181u l=181u
rfloat vinn 0 1g
xn vinp vinn 0 rect_nmos

* settling: the rail is held through 1 ohm at rail_set, which moves until
* the peak sampled after each hump is vpk, while the field moves until the
* holding source delivers no charge over a cycle; a servo on the peak from
* the field would have almost no gain with the rail held. From the sweep on
* the rail is free and a slow servo (about 1 us) holds the peak
btrack 0 track i=10m*max(abs(v(vinp) - v(vinn)) - v(track), 0) - 10m*v(track)*pow(max(cos(2*{omega}*time), 0), 40)
ctrack track 0 1p
bhold 0 held i=10m*(v(track) - v(held))*pow(max(cos(2*{omega}*time - 5.27787566), 0), 40)
chold held 0 1p
brail_hold 0 rail i=(time < {t_sweep})*(v(rail_set) - v(rail))
brail_mean 0 rail_mean i=1u*(1000*(v(rail_set) - v(rail)) - v(rail_mean))
crail_mean rail_mean 0 {period/1e6}
brail_set 0 rail_set i=1p*9e6*({vpk} - v(held))*(time < {t_sweep})
crail_set rail_set 0 1p
bfield 0 field i=1p*((time < {t_sweep}) ? 3e6*v(rail_mean) : 4e5*({vpk} - v(held)))
cfield field 0 1p

* reference with its other loads
xref rail 0 ibias_a ibias_b ibias_l ibias_p ibias_s vref ready bias_ref
xdl ibias_l ibias_l 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp ibias_p ibias_p 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xds ibias_s ibias_s 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim codes through a source resistance, changed half a cycle away from
* each path's hump; settling at code 15, then one code lower each cycle, so
* every code follows its neighbour
bcode_a code_a 0 v=max(0, min(15, 15 - floor((time - {t_sweep})/{period} + 0.25)))
bcode_b code_b 0 v=max(0, min(15, 15 - floor((time - {t_sweep})/{period} - 0.25)))
ba3 a3s 0 v=v(rail)*(floor(v(code_a)/8 + 1e-3) - 2*floor(v(code_a)/16 + 1e-3))
ba2 a2s 0 v=v(rail)*(floor(v(code_a)/4 + 1e-3) - 2*floor(v(code_a)/8 + 1e-3))
ba1 a1s 0 v=v(rail)*(floor(v(code_a)/2 + 1e-3) - 2*floor(v(code_a)/4 + 1e-3))
ba0 a0s 0 v=v(rail)*(floor(v(code_a) + 1e-3) - 2*floor(v(code_a)/2 + 1e-3))
bb3 b3s 0 v=v(rail)*(floor(v(code_b)/8 + 1e-3) - 2*floor(v(code_b)/16 + 1e-3))
bb2 b2s 0 v=v(rail)*(floor(v(code_b)/4 + 1e-3) - 2*floor(v(code_b)/8 + 1e-3))
bb1 b1s 0 v=v(rail)*(floor(v(code_b)/2 + 1e-3) - 2*floor(v(code_b)/4 + 1e-3))
bb0 b0s 0 v=v(rail)*(floor(v(code_b) + 1e-3) - 2*floor(v(code_b)/2 + 1e-3))
ra3 a3s a3 2k
ra2 a2s a2 2k
ra1 a1s a1 2k
ra0 a0s a0 2k
rb3 b3s b3 2k
rb2 b2s b2 2k
rb1 b1s b1 2k
rb0 b0s b0 2k

* paths
xpa vinp out_a rail 0 ibias_a ready a3 a2 a1 a0 toff_a path
xpb vinn out_b rail 0 ibias_b ready b3 b2 b1 b0 toff_b path
vsw_a out_a rail 0
vsw_b out_b rail 0

* rail: 200 pF of cap_cmim and the load
xcrail rail 0 cap_cmim w=365u l=365u ic={rail_start}
rl rail 0 {rload}

* operating point: the rail capacitor's internal node needs its own .ic,
* and ready is held low, because the operating point can otherwise leave a
* path's state latch closed onto an input at 0 V
.ic v(vinp)=0 v(vinn)=0 v(rail)={rail_start} v(xcrail.1)={rail_start} v(rail_set)={rail_start}
+ v(rail_mean)=0 v(held)={vpk} v(track)=0 v(field)=0 v(ready)=0

* 0.1 ns maximum step: at 0.5 ns runs stopped with a time step too small
* a few ns after a switch closure
.save v(vinp) v(vinn) v(rail) v(ready) v(toff_a) v(toff_b) v(xpa.c) v(xpb.c) i(vsw_a) i(vsw_b)
+ v(field) v(held) v(rail_set) v(rail_mean)
.tran 0.05n {t_stop} 0 0.1n

.control
setplot const
let period = period_value
let vpk = vpk_value
let half = vpk/2
let all_zero_min = 100
let all_zero_max = -100
let all_mid = 0
let all_step_min = 1e6
let all_step_max = -1e6
let all_ton_min = 1e6
let all_delay = 0
let heavy_ton_max = -1e6
let measured = 0
let stepped = 0

let section = 0
foreach load heavy light
  if section gt 0
    alterparam rload = $&rload_light_value
    reset
  end
  run
  set runplot = $curplot
  let t_sweep = t_sweep_value
  let t_stop = t_stop_value

  * run complete
  let t_end = time[length(time) - 1]
  if t_end lt t_stop*(1 - 1e-6)
    echo "cmp: the transient stopped at $&t_end s ($load load)"
    quit 1
  end

  * reference ready throughout
  let ready_low = -1
  meas tran ready_low min v(ready) from=1n to=$&t_stop > /dev/null
  if ready_low lt half
    echo "cmp: ready fell to $&ready_low V during the run ($load load)"
    quit 1
  end

  * both switches open at the start
  meas tran toff_a_start find v(toff_a) at=1n > /dev/null
  meas tran toff_b_start find v(toff_b) at=1n > /dev/null
  if toff_a_start lt half | toff_b_start lt half
    echo "cmp: a switch is closed at the start of the run ($load load)"
    quit 1
  end

  * input peak per half-cycle
  let vd = v(vinp) - v(vinn)
  let peaks = vector(32)
  let k = 0
  while k lt 16
    let w1 = t_sweep + k*period
    let w2 = w1 + period/2
    let w3 = w2 + period/2
    let top = 0
    let bottom = 0
    meas tran top max vd from=$&w1 to=$&w2 > /dev/null
    meas tran bottom min vd from=$&w2 to=$&w3 > /dev/null
    let peaks[2*k] = top
    let peaks[2*k+1] = -bottom
    let k = k + 1
  end
  let peak_low = vecmin(peaks)
  let peak_high = vecmax(peaks)
  let vin_pk = mean(peaks)
  if abs(vin_pk/vpk - 1) gt 0.01
    echo "cmp: mean input peak $&vin_pk V over the sweep is not within 1% of vpk = $&vpk V ($load load)"
    quit 1
  end
  if abs(peak_low/vpk - 1) gt 0.03 | abs(peak_high/vpk - 1) gt 0.03
    echo "cmp: input peaks from $&peak_low to $&peak_high V, not within 3% of vpk = $&vpk V ($load load)"
    quit 1
  end

  * per code and side; code k runs in sweep cycle 15 - k, and 0.5 ns after
  * the opening the switch voltage is positive while forward current was left
  let dv_a = v(vinp) - v(rail)
  let dv_b = v(vinn) - v(rail)
  let cycle_of = 15 - vector(16)
  let offset = 0
  foreach side a b
    let threshold_{$side} = vector(16)
    let after_{$side} = vector(16)
    let delay_{$side} = vector(16)
    let lead_{$side} = vector(16)
    let ton_{$side} = vector(16)
    let current_{$side} = vector(16)
    let slew_{$side} = vector(16)
    let k = 0
    while k lt 16
      let w1 = t_sweep + cycle_of[k]*period + offset
      let w2 = w1 + period/2
      let top = -1
      let start = 1
      meas tran top max dv_{$side} from=$&w1 to=$&w2 > /dev/null
      meas tran start find dv_{$side} at=$&w1 > /dev/null
      if top le 0
        echo "cmp: the input of side $side never crosses the rail at code $&k ($load load)"
        quit 1
      end
      if start ge 0
        echo "cmp: the input of side $side is above the rail when its half-cycle starts, code $&k ($load load)"
        quit 1
      end
      let toff_start = -1
      let toff_low = 10
      let toff_end = -1
      meas tran toff_start find v(toff_{$side}) at=$&w1 > /dev/null
      meas tran toff_low min v(toff_{$side}) from=$&w1 to=$&w2 > /dev/null
      meas tran toff_end find v(toff_{$side}) at=$&w2 > /dev/null
      if toff_start lt half | toff_low gt half
        echo "cmp: side $side does not close from open at code $&k ($load load)"
        quit 1
      end
      if toff_end lt half
        echo "cmp: side $side is still closed at the end of its half-cycle, code $&k ($load load)"
        quit 1
      end
      let t_up = -1
      let t_on = -1
      let t_off = -1
      meas tran t_up when dv_{$side}=0 rise=1 from=$&w1 to=$&w2 > /dev/null
      meas tran t_on when v(toff_{$side})=$&half fall=1 from=$&w1 to=$&w2 > /dev/null
      meas tran t_off when v(toff_{$side})=$&half rise=1 from=$&t_on to=$&w2 > /dev/null
      let t_look = max(w1, t_on - 1e-9)
      let c_high = -1
      let c_low = 10
      meas tran c_high max v(xp{$side}.c) from=$&t_look to=$&t_off > /dev/null
      meas tran c_low min v(xp{$side}.c) from=$&t_look to=$&t_off > /dev/null
      if c_high lt half | c_low gt half
        echo "cmp: no turn-off decision of side $side before it opens at code $&k ($load load)"
        quit 1
      end
      let t_cross = -1
      meas tran t_cross when v(xp{$side}.c)=$&half cross=last from=$&t_look to=$&t_off > /dev/null
      let t_probe = (t_cross + t_off)/2
      meas tran c_probe find v(xp{$side}.c) at=$&t_probe > /dev/null
      let t_decision = t_cross

      * the opening turns the dac off and can lift c just before the gate
      * edge, so the decision is then the fall before that rise
      if c_probe gt half
        let c_before = -1
        meas tran c_before max v(xp{$side}.c) from=$&t_look to=$&t_cross > /dev/null
        if c_before lt half
          echo "cmp: no turn-off decision of side $side before it opens at code $&k ($load load)"
          quit 1
        end
        meas tran t_decision when v(xp{$side}.c)=$&half fall=last from=$&t_look to=$&t_cross > /dev/null
      end
      let t_after = t_off + 0.5e-9
      let t_slew1 = t_off - 1.2e-9
      let t_slew2 = t_off - 0.2e-9
      meas tran v_after find dv_{$side} at=$&t_after > /dev/null
      meas tran v_decision find dv_{$side} at=$&t_decision > /dev/null
      meas tran v_slew1 find dv_{$side} at=$&t_slew1 > /dev/null
      meas tran v_slew2 find dv_{$side} at=$&t_slew2 > /dev/null
      meas tran i_top max i(vsw_{$side}) from=$&w1 to=$&w2 > /dev/null
      let threshold_{$side}[k] = 1000*v_decision
      let after_{$side}[k] = 1000*v_after
      let delay_{$side}[k] = 1e9*(t_off - t_decision)
      let lead_{$side}[k] = 1e9*(t_decision - t_on)
      let ton_{$side}[k] = 1e9*(t_on - t_up)
      let current_{$side}[k] = 1000*i_top
      let slew_{$side}[k] = 1000*(v_slew1 - v_slew2)
      let k = k + 1
    end
    let offset = period/2
  end

  * a decision inside the blanking time comes within 0.5 ns of the closure
  * or opens the switch over 1 ns later than the driver delay of the other
  * codes; such a switch leaves charge in the tank for the next humps, so a
  * code counts only if neither side was blanked in its cycle or the one
  * before (code k + 1)
  let delay_base = 1e9
  let k = 0
  while k lt 16
    if lead_a[k] ge 0.5
      let delay_base = min(delay_base, delay_a[k])
    end
    if lead_b[k] ge 0.5
      let delay_base = min(delay_base, delay_b[k])
    end
    let k = k + 1
  end
  let blanked = vector(17)
  let k = 0
  while k lt 16
    let blanked[k] = (lead_a[k] lt 0.5) | (lead_b[k] lt 0.5) | (delay_a[k] gt delay_base + 1) | (delay_b[k] gt delay_base + 1)
    let k = k + 1
  end
  let blanked[16] = 0
  let counted = vector(16)
  let blanked_codes = 0
  let counted_codes = 0
  let k = 0
  while k lt 16
    let counted[k] = 1 - (blanked[k] | blanked[k+1])
    let blanked_codes = blanked_codes + blanked[k]
    let counted_codes = counted_codes + counted[k]
    let k = k + 1
  end

  echo "code threshold_a_mv threshold_b_mv after_a_mv after_b_mv delay_a_ns delay_b_ns ton_a_ns ton_b_ns peak_a_ma peak_b_ma slew_a_mv_ns slew_b_mv_ns counted ($load load)"
  let k = 0
  while k lt 16
    let x1 = threshold_a[k]
    let x2 = threshold_b[k]
    let x3 = after_a[k]
    let x4 = after_b[k]
    let x5 = delay_a[k]
    let x6 = delay_b[k]
    let x7 = ton_a[k]
    let x8 = ton_b[k]
    let x9 = current_a[k]
    let x10 = current_b[k]
    let x11 = slew_a[k]
    let x12 = slew_b[k]
    let x13 = counted[k]
    echo "$&k $&x1 $&x2 $&x3 $&x4 $&x5 $&x6 $&x7 $&x8 $&x9 $&x10 $&x11 $&x12 $&x13"
    let k = k + 1
  end

  * step and delay over counted codes
  let step_min = 1e6
  let step_max = -1e6
  let delay_a_max = -1
  let delay_b_max = -1
  let pairs = 0
  let k = 0
  while k lt 16
    if counted[k] gt 0
      let delay_a_max = max(delay_a_max, delay_a[k])
      let delay_b_max = max(delay_b_max, delay_b[k])
    end
    if k lt 15
      if (counted[k] gt 0) & (counted[k+1] gt 0)
        let step_min = min(step_min, min(threshold_a[k] - threshold_a[k+1], threshold_b[k] - threshold_b[k+1]))
        let step_max = max(step_max, max(threshold_a[k] - threshold_a[k+1], threshold_b[k] - threshold_b[k+1]))
        let pairs = pairs + 1
      end
    end
    let k = k + 1
  end

  * code at which each switch opens at zero current, interpolated between
  * adjacent counted codes; with no sign change it is the end of the
  * counted codes on the side that the signs point to (15 when even code 15
  * opens with forward current left)
  let lowest = 16
  let highest = -1
  let k = 0
  while k lt 16
    if counted[k] gt 0
      let lowest = min(lowest, k)
      let highest = max(highest, k)
    end
    let k = k + 1
  end
  foreach side a b
    let after = after_{$side}
    let zero = -1
    let k = 0
    while k lt 15
      if zero lt 0 & counted[k] gt 0 & counted[k+1] gt 0 & after[k] gt 0 & after[k+1] le 0
        let zero = k + after[k]/(after[k] - after[k+1])
      end
      let k = k + 1
    end
    let nearest = 0
    if counted_codes gt 0
      if zero lt 0
        let zero = lowest
        if after[highest] gt 0
          let zero = highest
        end
      end
      let nearest = max(lowest, min(highest, floor(zero + 0.5)))
    end
    let zero_{$side} = zero
    let peak_{$side} = current_{$side}[nearest]
    let slew_zero_{$side} = slew_{$side}[nearest]
  end

  let zero_min = min(zero_a, zero_b)
  let zero_max = max(zero_a, zero_b)
  let mid = max(abs(threshold_a[0]), abs(threshold_b[0]))
  let ton_min = min(vecmin(ton_a), vecmin(ton_b))
  let ton_max = max(vecmax(ton_a), vecmax(ton_b))
  meas tran rail_mean avg v(rail) from=$&t_sweep to=$&t_stop > /dev/null
  meas tran field_trim avg v(field) from=$&t_sweep to=$&t_stop > /dev/null
  let emf_ratio = emf_start_value*(1 + field_trim)/emf_steady_value

  echo "vin_pk_v_$load = $&vin_pk"
  echo "vin_pk_min_v_$load = $&peak_low"
  echo "vin_pk_max_v_$load = $&peak_high"
  echo "rail_v_$load = $&rail_mean"
  echo "emf_ratio_$load = $&emf_ratio"
  echo "threshold_mid_mv_$load = $&mid"
  echo "ton_error_min_ns_$load = $&ton_min"
  echo "ton_error_max_ns_$load = $&ton_max"
  echo "blanked_codes_$load = $&blanked_codes"
  echo "counted_codes_$load = $&counted_codes"
  if counted_codes gt 0
    echo "code_zero_a_$load = $&zero_a"
    echo "code_zero_b_$load = $&zero_b"
    echo "peak_a_ma_$load = $&peak_a"
    echo "peak_b_ma_$load = $&peak_b"
    echo "slew_a_mv_ns_$load = $&slew_zero_a"
    echo "slew_b_mv_ns_$load = $&slew_zero_b"
    echo "delay_a_ns_$load = $&delay_a_max"
    echo "delay_b_ns_$load = $&delay_b_max"
  else
    echo "cmp: every code at the $load load decides inside the blanking time or follows such a code, so its zero-current code, delay and hump are not measured"
  end
  if pairs gt 0
    echo "step_min_mv_$load = $&step_min"
    echo "step_max_mv_$load = $&step_max"
  else
    echo "cmp: no two adjacent codes at the $load load are counted, so its step is not measured"
  end
  if counted_codes gt 0
    set load_measured = 1
  else
    set load_measured = 0
  end
  if pairs gt 0
    set load_stepped = 1
  else
    set load_stepped = 0
  end

  setplot const
  if $load_measured gt 0
    let all_zero_min = min(all_zero_min, {$runplot}.zero_min)
    let all_zero_max = max(all_zero_max, {$runplot}.zero_max)
    let all_delay = max(all_delay, max({$runplot}.delay_a_max, {$runplot}.delay_b_max))
    let measured = measured + 1
  end
  if $load_stepped gt 0
    let all_step_min = min(all_step_min, {$runplot}.step_min)
    let all_step_max = max(all_step_max, {$runplot}.step_max)
    let stepped = stepped + 1
  end
  let all_mid = max(all_mid, {$runplot}.mid)
  let all_ton_min = min(all_ton_min, {$runplot}.ton_min)
  if section eq 0
    let heavy_ton_max = {$runplot}.ton_max
  end
  let section = section + 1
  setplot $runplot
end

setplot const
echo "threshold_mid_mv = $&all_mid"
echo "ton_error_min_ns = $&all_ton_min"
echo "ton_error_max_ns = $&heavy_ton_max"
if measured lt 1
  echo "cmp: at no load does a code decide outside the blanking time"
  quit 1
end
echo "code_zero_min = $&all_zero_min"
echo "code_zero_max = $&all_zero_max"
echo "driver_delay_ns = $&all_delay"
if stepped gt 0
  echo "step_min_mv = $&all_step_min"
  echo "step_max_mv = $&all_step_max"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
