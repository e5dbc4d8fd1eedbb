kaolect cmp: reference and both paths on the coil, rail and rectifier of the whole circuit, trim codes stepped at 18 and 180 kOhm

.include ip/kaolect.spice
.include benches/field.inc

* run plan
.param period={1/13.56e6}
.param cycles_settle={rload < 50k ? 6 : 8}
.param t_sweep={cycles_settle*period}
.param t_stop={t_sweep + 16*period + 1n}
.param rload_light=180k code_top=15
.csparam period_value={period}
.csparam t_sweep_value={t_sweep}
.csparam t_stop_value={t_stop}
.csparam vpk_value={vpk}
.csparam rload_light_value={rload_light}
.csparam emf_steady_value={emf_steady}

* start estimates at code 15: rail drop, input power besides the load and
* extra tank capacitance, fitted to settled runs of this testbench at tt,
* ss_cold, ss_hot and ff_hot (both loads, schematic). The fitted capacitance
* still spreads by about 1.3 pF over the corners at 18 kOhm, which the field
* loop takes out.
.param rail_start={vpk - 0.13 - 770*vpk/rload}
.param p_other=110u c_extra=0.4p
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

* paths. They stand right after rect_nmos and before the reference, in the
* order of the whole circuit's top level: ngspice draws each device's mismatch
* in the order of the netlist, so a draw's seed then gives the rectifier, the
* paths and the reference of this testbench the same mismatch as in rect
xpa vinp out_a rail 0 ibias_a ready a3 a2 a1 a0 toff_a path
xpb vinn out_b rail 0 ibias_b ready b3 b2 b1 b0 toff_b path

* input peak of each half-cycle, sampled near its end
btrack 0 track i=10m*max(abs(v(vinp) - v(vinn)) - v(track), 0) - 10m*v(track)*pow(max(cos(2*{omega}*time), 0), 40)
ctrack track 0 1p
bhold 0 held i=10m*(v(track) - v(held))*pow(max(cos(2*{omega}*time - 5.27787566), 0), 40)
chold held 0 1p

* settling: the rail is held through 1 ohm at rail_set, which moves until
* the sampled peak is vpk, while the field moves until the holding source
* delivers no charge over a cycle. A servo from the peak to the field has
* almost no gain while the rail is held. From the sweep on the rail is free
* and a proportional and integral servo of about 2 cycles holds the peak:
* the codes that open early leave energy in the tank, and an integral servo
* of about 8 cycles let the peak climb 3.5% above vpk at the ss corners.
brail_hold 0 rail i=(time < {t_sweep})*(v(rail_set) - v(rail))
brail_set 0 rail_set i=1p*9e6*({vpk} - v(held))*(time < {t_sweep})
crail_set rail_set 0 1p

* the holding current is averaged over each cycle and held for the next, in
* mA, so that the field loop sees no hump ripple. The windows close 0.3 rad
* before each rising zero crossing, away from both humps.
bcharge 0 charge i=1p*1000*(v(rail_set) - v(rail))/{period} - 10m*v(charge)*pow(max(cos({omega}*time + 0.15), 0), 400)
ccharge charge 0 1p
bhold_mean 0 hold_mean i=10m*(v(charge) - v(hold_mean))*pow(max(cos({omega}*time + 0.35), 0), 400)*(time < {t_sweep})
chold_mean hold_mean 0 1p

* field loop: proportional and integral, with its zero on the loaded tank's
* time constant of about 4 cycles. The last average is held through the
* sweep, so that the field does not step when the rail is let go. In the
* sweep the peak servo has the same zero (1.8 = 6e6 x 300 ns).
bfield_int 0 field_int i=1p*((time < {t_sweep}) ? 3.4e6*v(hold_mean) : 6e6*({vpk} - v(held)))
cfield_int field_int 0 1p
bfield field 0 v=v(field_int) + v(hold_mean) + (time >= {t_sweep})*1.8*({vpk} - v(held))

* reference with its other loads
xref rail 0 ibias_a ibias_b ibias_l ibias_p ibias_s vref ready bias_ref
xdl ibias_l ibias_l 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp ibias_p ibias_p 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xds ibias_s ibias_s 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim codes through a source resistance, changed half a cycle away from
* each path's hump; settling at code_top, then one code lower each cycle, so
* every code follows its neighbour
bcode_a code_a 0 v=max(0, min({code_top}, {code_top} - floor((time - {t_sweep})/{period} + 0.25)))
bcode_b code_b 0 v=max(0, min({code_top}, {code_top} - floor((time - {t_sweep})/{period} - 0.25)))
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

* each path's output into the rail through a 0 V sense source
vsw_a out_a rail 0
vsw_b out_b rail 0

* rail: 200 pF of cap_cmim and the load
xcrail rail 0 cap_cmim w=365u l=365u ic={rail_start}
rl rail 0 {rload}

* operating point: the rail capacitor's internal node needs its own .ic,
* and ready is held low, because the operating point can otherwise leave a
* path's state latch closed onto an input at 0 V
.ic v(vinp)=0 v(vinn)=0 v(rail)={rail_start} v(xcrail.1)={rail_start} v(rail_set)={rail_start}
+ v(charge)=0 v(hold_mean)=0 v(held)={vpk} v(track)=0 v(field_int)=0 v(ready)=0

* 0.1 ns maximum step: at 0.5 ns runs stopped with a time step too small
* a few ns after a switch closure
.save v(vinp) v(vinn) v(rail) v(ready) v(xpa.gate) v(xpb.gate) v(xpa.c) v(xpb.c) i(vsw_a) i(vsw_b)
+ v(field) v(held) v(hold_mean) v(rail_set)
.tran 0.05n {t_stop} 0 0.1n
.control
setplot const
let period = period_value
let vpk = vpk_value
let half = vpk/2
let all_zero_min = 100
let all_zero_max = -100
let all_step_min = 1e6
let all_step_max = -1e6
let all_ton_min = 1e6
let all_delay = 0
let all_mid = -1
let heavy_ton_max = -1e6
let light_top = 15
let measured = 0
let timed = 0
let stepped = 0
let light_open = 0
let zeros_off_band = 0
let steps_off_band = 0
let tons_off_band = 0
let delays_off_band = 0
let mid_placed = 0
let mid_off_band = 0

let section = 0
foreach load heavy light
  if section gt 0
    alterparam rload = $&rload_light_value
    alterparam code_top = $&light_top
    reset
  end
  setplot const
  let t_sweep = t_sweep_value
  let t_stop = t_stop_value

  * heavy load: all 16 codes. Light load: the sweep starts 8 codes above
  * the heavy load's zero-current code (the light one lay 3 to 6 codes above
  * it at tt, ss_hot and ff_hot), and the run is paused after each code and
  * ends at the first code at which both sides open with forward current
  * left, since lower codes only move further from the zero.
  if section eq 0
    run
    let code_high = 15
    let first = 0
  else
    let code_high = light_top
    let first = -1
    let cycle = 0
    let early_run = 0
    let t_check = t_sweep + period + 1e-9
    stop when time > $&t_check
    run
    while first lt 0
      let early_both = 1
      let offset = 0
      foreach side a b
        let w1 = t_sweep + cycle*period + offset
        let w2 = w1 + period/2
        let rail_w1 = 0
        meas tran rail_w1 find v(rail) at=$&w1 > /dev/null
        let gate_half = rail_w1/2
        let t_open = -1
        meas tran t_open when v(xp{$side}.gate)=$&gate_half rise=1 from=$&w1 to=$&w2 > /dev/null
        if t_open gt 0
          let t_after = t_open + 0.5e-9
          let in_after = -10
          let rail_after = 10
          if offset eq 0
            meas tran in_after find v(vinp) at=$&t_after > /dev/null
          else
            meas tran in_after find v(vinn) at=$&t_after > /dev/null
          end
          meas tran rail_after find v(rail) at=$&t_after > /dev/null
          if in_after le rail_after
            let early_both = 0
          end
        else
          let early_both = 0
        end
        let offset = period/2
      end
      if early_both gt 0
        let early_run = early_run + 1
      else
        let early_run = 0
      end
      if early_run ge 1 | cycle ge code_high
        let first = code_high - cycle
      else
        let cycle = cycle + 1
        delete all
        if cycle lt code_high
          let t_check = t_sweep + (cycle + 1)*period + 1e-9
          stop when time > $&t_check
        end
        resume
      end
    end
    delete all
    let t_stop = t_sweep + (code_high - first + 1)*period + 1e-9
    * the 180 kOhm load then gives no figure, but the 18 kOhm sweep was
    * measured in full: its own figures are printed, those over both loads not
    if first eq code_high & code_high lt 15
      echo "cmp: both sides open with forward current left at the first light-load code $&code_high, so the zero-current code lies above the sweep; the light load is not measured, and the figures over both loads are not printed"
      let light_open = 1
      break
    end
  end
  set runplot = $curplot
  let cycles = code_high - first + 1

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
  let sw_a = v(xpa.gate) - v(rail)/2
  let sw_b = v(xpb.gate) - v(rail)/2
  let dec_a = v(xpa.c) - v(rail)/2
  let dec_b = v(xpb.c) - v(rail)/2
  let sw_a_start = -1
  let sw_b_start = -1
  meas tran sw_a_start find sw_a at=1n > /dev/null
  meas tran sw_b_start find sw_b at=1n > /dev/null
  if sw_a_start le 0 | sw_b_start le 0
    echo "cmp: a switch is closed at the start of the run ($load load)"
    quit 1
  end

  * input peak per half-cycle over the sweep. The mean must lie within 1%
  * of vpk. The 3% band is judged on each code, and a figure is printed
  * only if every code that sets it lies in the band: a code far from the
  * zero-current code can lift the tank out of the band while the codes
  * near the zero stay in it (ss_cold draw 9, code 0 at 2.270 V).
  let vd = v(vinp) - v(vinn)
  let peaks = vector(2*cycles)
  let k = 0
  while k lt cycles
    let w1 = t_sweep + k*period
    let w2 = w1 + period/2
    let w3 = w2 + period/2
    let top = -1
    let bottom = 1
    meas tran top max vd from=$&w1 to=$&w2 > /dev/null
    meas tran bottom min vd from=$&w2 to=$&w3 > /dev/null
    if top le 0 | bottom ge 0
      echo "cmp: no input peak in sweep cycle $&k ($load load)"
      quit 1
    end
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
  let in_band = vector(17)
  let k = 0
  while k lt 17
    let in_band[k] = 1
    if k ge first & k le code_high
      let peak_first = peaks[2*(code_high - k)]
      let peak_second = peaks[2*(code_high - k) + 1]
      let in_band[k] = (abs(peak_first/vpk - 1) le 0.03) & (abs(peak_second/vpk - 1) le 0.03)
      if in_band[k] eq 0
        echo "cmp: input peaks $&peak_first and $&peak_second V at code $&k are not within 3% of vpk = $&vpk V, so no figure set by this code is printed ($load load)"
      end
    end
    let k = k + 1
  end

  * per code and side; code k runs in sweep cycle code_high - k, and 0.5 ns after
  * the opening the switch voltage is positive while forward current was left
  let dv_a = v(vinp) - v(rail)
  let dv_b = v(vinn) - v(rail)
  let offset = 0
  foreach side a b
    let threshold_{$side} = vector(16)
    let after_{$side} = vector(16)
    let delay_{$side} = vector(16)
    let lead_{$side} = vector(16)
    let ton_{$side} = vector(16)
    let current_{$side} = vector(16)
    let slew_{$side} = vector(16)
    let margin_{$side} = vector(16)
    let k = first
    while k le code_high
      let w1 = t_sweep + (code_high - k)*period + offset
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
      let sw_start = -1
      let sw_low = 1
      let sw_end = -1
      meas tran sw_start find sw_{$side} at=$&w1 > /dev/null
      meas tran sw_low min sw_{$side} from=$&w1 to=$&w2 > /dev/null
      meas tran sw_end find sw_{$side} at=$&w2 > /dev/null
      if sw_start le 0 | sw_low ge 0
        echo "cmp: side $side does not close from open at code $&k ($load load)"
        quit 1
      end
      if sw_end le 0
        echo "cmp: side $side is still closed at the end of its half-cycle, code $&k ($load load)"
        quit 1
      end
      let t_up = -1
      let t_on = -1
      let t_off = -1
      meas tran t_up when dv_{$side}=0 rise=1 from=$&w1 to=$&w2 > /dev/null
      meas tran t_on when sw_{$side}=0 fall=1 from=$&w1 to=$&w2 > /dev/null
      if t_up lt 0 | t_on lt 0
        echo "cmp: no rail crossing or closure of side $side at code $&k ($load load)"
        quit 1
      end
      meas tran t_off when sw_{$side}=0 rise=1 from=$&t_on to=$&w2 > /dev/null
      if t_off lt t_on
        echo "cmp: side $side does not open after its closure at code $&k ($load load)"
        quit 1
      end
      let t_look = max(w1, t_on - 1e-9)
      let c_high = -1
      let c_low = 1
      meas tran c_high max dec_{$side} from=$&t_look to=$&t_off > /dev/null
      meas tran c_low min dec_{$side} from=$&t_look to=$&t_off > /dev/null
      if c_high le 0 | c_low ge 0
        echo "cmp: no turn-off decision of side $side before it opens at code $&k ($load load)"
        quit 1
      end
      let t_cross = -1
      meas tran t_cross when dec_{$side}=0 cross=last from=$&t_look to=$&t_off > /dev/null
      if t_cross lt 0
        echo "cmp: no turn-off decision of side $side before it opens at code $&k ($load load)"
        quit 1
      end
      let t_probe = (t_cross + t_off)/2
      let c_probe = -1
      meas tran c_probe find dec_{$side} at=$&t_probe > /dev/null
      let t_decision = t_cross

      * the opening turns the dac off and can lift c just before the gate
      * edge, so the decision is then the fall before that rise
      if c_probe gt 0
        let c_before = -1
        meas tran c_before max dec_{$side} from=$&t_look to=$&t_cross > /dev/null
        if c_before le 0
          echo "cmp: no turn-off decision of side $side before it opens at code $&k ($load load)"
          quit 1
        end
        let t_decision = -1
        meas tran t_decision when dec_{$side}=0 fall=last from=$&t_look to=$&t_cross > /dev/null
        if t_decision lt 0
          echo "cmp: no turn-off decision of side $side before it opens at code $&k ($load load)"
          quit 1
        end
      end
      let t_after = t_off + 0.5e-9
      let t_slew1 = t_off - 1.2e-9
      let t_slew2 = t_off - 0.2e-9
      let v_after = 1e3
      let v_decision = 1e3
      let v_top = 1e3
      let v_slew1 = 1e3
      let v_slew2 = 1e3
      let i_top = 1e3
      meas tran v_after find dv_{$side} at=$&t_after > /dev/null
      meas tran v_decision find dv_{$side} at=$&t_decision > /dev/null
      meas tran v_top max dv_{$side} from=$&t_on to=$&t_decision > /dev/null
      meas tran v_slew1 find dv_{$side} at=$&t_slew1 > /dev/null
      meas tran v_slew2 find dv_{$side} at=$&t_slew2 > /dev/null
      meas tran i_top max i(vsw_{$side}) from=$&w1 to=$&w2 > /dev/null
      if v_after gt 1e2 | v_decision gt 1e2 | v_top gt 1e2 | v_slew1 gt 1e2 | v_slew2 gt 1e2 | i_top gt 1e2
        echo "cmp: a switch voltage or current of side $side was not measured at code $&k ($load load)"
        quit 1
      end
      let threshold_{$side}[k] = 1000*v_decision
      let margin_{$side}[k] = 1000*(v_top - v_decision)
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
  * codes. A code whose threshold lies within 10 mV of the switch voltage's
  * top since closure decides on the flat top of the hump, where the
  * threshold no longer follows the code. Either switch leaves charge in the
  * tank for the next humps, so a code counts only if neither side was
  * blanked or topped in its cycle or the one before (code k + 1).
  * A decision read less than 0.5 ns before the opening cannot have opened
  * the switch (the driver alone takes about 1.4 ns): that code is not
  * measured, counts as blanked, and stays out of the delay base.
  let delay_base = 1e9
  let k = first
  while k le code_high
    if lead_a[k] ge 0.5 & delay_a[k] ge 0.5
      let delay_base = min(delay_base, delay_a[k])
    end
    if lead_b[k] ge 0.5 & delay_b[k] ge 0.5
      let delay_base = min(delay_base, delay_b[k])
    end
    let k = k + 1
  end
  let blanked = vector(17)
  let topped = vector(17)
  let k = 0
  while k lt 17
    let blanked[k] = 0
    let topped[k] = 0
    if k ge first & k le code_high
      let blanked[k] = (lead_a[k] lt 0.5) | (lead_b[k] lt 0.5) | (delay_a[k] lt 0.5) | (delay_b[k] lt 0.5) | (delay_a[k] gt delay_base + 1) | (delay_b[k] gt delay_base + 1)
      let topped[k] = (margin_a[k] lt 10) | (margin_b[k] lt 10)
    end
    let k = k + 1
  end
  let valid = vector(16)
  let counted = vector(16)
  let blanked_codes = 0
  let topped_codes = 0
  let counted_codes = 0
  let valid_codes = 0
  let k = 0
  while k lt 16
    let valid[k] = 0
    let counted[k] = 0
    if k ge first & k le code_high
      let valid[k] = 1 - (blanked[k] | blanked[k+1] | topped[k+1])
      let counted[k] = valid[k] & (1 - topped[k])
    end
    let valid_codes = valid_codes + valid[k]
    let blanked_codes = blanked_codes + blanked[k]
    let topped_codes = topped_codes + topped[k]
    let counted_codes = counted_codes + counted[k]
    let k = k + 1
  end

  echo "code threshold_a_mv threshold_b_mv after_a_mv after_b_mv delay_a_ns delay_b_ns ton_a_ns ton_b_ns peak_a_ma peak_b_ma slew_a_mv_ns slew_b_mv_ns margin_a_mv margin_b_mv input_peak_v valid counted in_band ($load load)"
  let k = first
  while k le code_high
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
    let x13 = margin_a[k]
    let x14 = margin_b[k]
    let x15 = peaks[2*(code_high - k)]
    let x16 = valid[k]
    let x17 = counted[k]
    let x18 = in_band[k]
    echo "$&k $&x1 $&x2 $&x3 $&x4 $&x5 $&x6 $&x7 $&x8 $&x9 $&x10 $&x11 $&x12 $&x13 $&x14 $&x15 $&x16 $&x17 $&x18"
    let k = k + 1
  end

  * step and delay over counted codes. A code that decides on the top of
  * its hump reads within 10 mV of that top, so its threshold is at least
  * its reading; neighbouring topped codes read within 21 mV of each other
  * over the 52 runs of the configuration. A code below it (decided in its
  * own cycle, not blanked) whose threshold lies more than 50 mV under that
  * reading can only come from a dac out of order: the step between them is
  * then at most the difference, and that bound enters step_min.
  let step_min = 1e6
  let step_max = -1e6
  let delay_a_max = -1
  let delay_b_max = -1
  let pairs = 0
  let reversed = 0
  let step_band = 1
  let delay_band = 1
  let k = first
  while k le code_high
    if counted[k] gt 0
      let delay_a_max = max(delay_a_max, delay_a[k])
      let delay_b_max = max(delay_b_max, delay_b[k])
      let delay_band = delay_band & in_band[k]
    end
    if k lt code_high
      if (counted[k] gt 0) & (counted[k+1] gt 0)
        let step_min = min(step_min, min(threshold_a[k] - threshold_a[k+1], threshold_b[k] - threshold_b[k+1]))
        let step_max = max(step_max, max(threshold_a[k] - threshold_a[k+1], threshold_b[k] - threshold_b[k+1]))
        let pairs = pairs + 1
        let step_band = step_band & in_band[k] & in_band[k+1]
      end
      if (blanked[k] eq 0) & (topped[k] eq 0) & (blanked[k+1] eq 0) & (topped[k+1] gt 0)
        let bound = min(threshold_a[k] - threshold_a[k+1], threshold_b[k] - threshold_b[k+1])
        if bound lt -50
          let step_min = min(step_min, bound)
          let reversed = reversed + 1
          let step_band = step_band & in_band[k] & in_band[k+1]
          let k1 = k + 1
          echo "cmp: code $&k1 decides on the top of its hump and code $&k does not, so the step from code $&k to $&k1 is at most $&bound mV"
        end
      end
    end
    let k = k + 1
  end

  * code at which each switch opens at zero current, interpolated between
  * adjacent valid codes; with no sign change at all it is the end of the
  * sweep that the signs point to (0 when even code 0 opens with the current
  * reversed). The hump is reported at the valid code nearest below the
  * zero, the one that the start-up search keeps.
  let lowest = 16
  let highest = -1
  let k = first
  while k le code_high
    if valid[k] gt 0
      let lowest = min(lowest, k)
      let highest = max(highest, k)
    end
    let k = k + 1
  end
  foreach side a b
    let after = after_{$side}
    let zero = -1
    let zero_band = 1
    let k = first
    while k lt code_high
      if zero lt 0 & valid[k] gt 0 & valid[k+1] gt 0 & after[k] gt 0 & after[k+1] le 0
        let zero = k + after[k]/(after[k] - after[k+1])
        let zero_band = in_band[k] & in_band[k+1]
      end
      let k = k + 1
    end

    * a path whose sign change falls among codes that are not valid, or
    * outside the sweep, takes its zero from every code it ran, so that the
    * end of the valid codes never stands in for it
    if zero lt 0
      let k = first
      while k lt code_high
        if zero lt 0 & after[k] gt 0 & after[k+1] le 0
          let zero = k + after[k]/(after[k] - after[k+1])
          let zero_band = in_band[k] & in_band[k+1]
        end
        let k = k + 1
      end
      if zero lt 0
        let zero = first
        if after[code_high] gt 0
          let zero = code_high
        end
        let zero_band = in_band[zero]
      end
      echo "cmp: path $side changes sign between no two valid codes at the $load load, so its zero-current code comes from every code run"
    end
    let kept = 0
    if valid_codes gt 0
      let kept = max(lowest, min(highest, floor(zero)))
    end
    let zero_{$side} = zero
    let zero_band_{$side} = zero_band
    let kept_{$side} = kept
    let kept_band_{$side} = in_band[kept]
    let peak_{$side} = current_{$side}[kept]
    let slew_kept_{$side} = slew_{$side}[kept]
  end

  let zero_min = min(zero_a, zero_b)
  let zero_max = max(zero_a, zero_b)
  let zeros_band = zero_band_a & zero_band_b
  let mid = -1
  if first eq 0 & in_band[0] gt 0
    let mid = max(abs(threshold_a[0]), abs(threshold_b[0]))
  end
  let ton_min = 1e6
  let ton_max = -1e6
  let ton_band = 1
  let k = first
  while k le code_high
    let ton_min = min(ton_min, min(ton_a[k], ton_b[k]))
    let ton_max = max(ton_max, max(ton_a[k], ton_b[k]))
    let ton_band = ton_band & in_band[k]
    let k = k + 1
  end
  let rail_v = -1
  let field_trim = -10
  meas tran rail_v avg v(rail) from=$&t_sweep to=$&t_stop > /dev/null
  meas tran field_trim avg v(field) from=$&t_sweep to=$&t_stop > /dev/null
  if rail_v lt 0 | field_trim lt -1
    echo "cmp: rail or field not measured over the sweep ($load load)"
    quit 1
  end
  let emf_ratio = emf_start_value*(1 + field_trim)/emf_steady_value

  echo "sweep_cycles_$load = $&cycles"
  echo "vin_pk_v_$load = $&vin_pk"
  echo "vin_pk_min_v_$load = $&peak_low"
  echo "vin_pk_max_v_$load = $&peak_high"
  echo "rail_v_$load = $&rail_v"
  echo "emf_ratio_$load = $&emf_ratio"
  if mid ge 0
    echo "threshold_mid_mv_$load = $&mid"
  end
  if first eq 0 & in_band[0] eq 0
    set load_mid_off = 1
  else
    set load_mid_off = 0
  end
  if ton_band gt 0
    echo "ton_error_min_ns_$load = $&ton_min"
    echo "ton_error_max_ns_$load = $&ton_max"
  else
    echo "cmp: a code at the $load load lies outside the band, so its closure figures are not measured"
  end
  echo "blanked_codes_$load = $&blanked_codes"
  echo "topped_codes_$load = $&topped_codes"
  echo "valid_codes_$load = $&valid_codes"
  echo "counted_codes_$load = $&counted_codes"
  if valid_codes gt 0
    if zero_band_a gt 0
      echo "code_zero_a_$load = $&zero_a"
    end
    if zero_band_b gt 0
      echo "code_zero_b_$load = $&zero_b"
    end
    if kept_band_a gt 0
      echo "code_kept_a_$load = $&kept_a"
      echo "peak_a_ma_$load = $&peak_a"
      echo "slew_a_mv_ns_$load = $&slew_kept_a"
    end
    if kept_band_b gt 0
      echo "code_kept_b_$load = $&kept_b"
      echo "peak_b_ma_$load = $&peak_b"
      echo "slew_b_mv_ns_$load = $&slew_kept_b"
    end
  else
    echo "cmp: every code at the $load load decides inside the blanking time or follows such a code or a code decided on the top of its hump, so its zero-current code and hump are not measured"
  end
  if counted_codes gt 0
    if delay_band gt 0
      echo "delay_a_ns_$load = $&delay_a_max"
      echo "delay_b_ns_$load = $&delay_b_max"
    else
      echo "cmp: a counted code at the $load load lies outside the band, so its driver delay is not measured"
    end
  else
    echo "cmp: no code at the $load load is counted, so its driver delay is not measured"
  end
  if step_band eq 0
    echo "cmp: a code of the step at the $load load lies outside the band, so its step is not measured"
  else
    if pairs gt 0
      echo "step_min_mv_$load = $&step_min"
      echo "step_max_mv_$load = $&step_max"
    else
      if reversed gt 0
        echo "step_min_mv_$load = $&step_min"
        echo "cmp: no two adjacent codes at the $load load are counted, so its largest step is not measured"
      else
        echo "cmp: no two adjacent codes at the $load load are counted, so its step is not measured"
      end
    end
  end
  if valid_codes gt 0
    set load_measured = 1
  else
    set load_measured = 0
  end
  if valid_codes gt 0 & zeros_band eq 0
    set load_zeros_off = 1
  else
    set load_zeros_off = 0
  end
  if counted_codes gt 0 & delay_band gt 0
    set load_timed = 1
  else
    set load_timed = 0
  end
  if counted_codes gt 0 & delay_band eq 0
    set load_delay_off = 1
  else
    set load_delay_off = 0
  end
  if (pairs gt 0 | reversed gt 0) & step_band gt 0
    set load_stepped = 1
  else
    set load_stepped = 0
  end
  if step_band eq 0
    set load_step_off = 1
  else
    set load_step_off = 0
  end
  if ton_band eq 0
    set load_ton_off = 1
  else
    set load_ton_off = 0
  end

  setplot const
  if $load_measured gt 0
    let all_zero_min = min(all_zero_min, {$runplot}.zero_min)
    let all_zero_max = max(all_zero_max, {$runplot}.zero_max)
    let measured = measured + 1
    if section eq 0
      let light_top = min(15, floor({$runplot}.zero_max) + 8)
    end
  end
  if $load_zeros_off gt 0
    let zeros_off_band = 1
  end
  if $load_timed gt 0
    let all_delay = max(all_delay, max({$runplot}.delay_a_max, {$runplot}.delay_b_max))
    let timed = timed + 1
  end
  if $load_delay_off gt 0
    let delays_off_band = 1
  end
  if $load_stepped gt 0
    let all_step_min = min(all_step_min, {$runplot}.step_min)
    let all_step_max = max(all_step_max, {$runplot}.step_max)
    let stepped = stepped + 1
  end
  if $load_step_off gt 0
    let steps_off_band = 1
  end
  let mid_here = {$runplot}.mid
  if mid_here ge 0
    let all_mid = max(all_mid, mid_here)
    let mid_placed = 1
  end
  if $load_mid_off gt 0
    let mid_off_band = 1
  end
  if $load_ton_off gt 0
    let tons_off_band = 1
  else
    let all_ton_min = min(all_ton_min, {$runplot}.ton_min)
    if section eq 0
      let heavy_ton_max = {$runplot}.ton_max
    end
  end
  let section = section + 1
  setplot $runplot
end

setplot const
if heavy_ton_max gt -1e5
  echo "ton_error_max_ns = $&heavy_ton_max"
end
* the step over the loads measured (the 18 kOhm sweep alone when the
* 180 kOhm one failed)
if steps_off_band gt 0
  echo "cmp: a code of the step lies outside the band, so step_min_mv and step_max_mv are not printed"
else
  if stepped gt 0
    echo "step_min_mv = $&all_step_min"
    if all_step_max gt -1e5
      echo "step_max_mv = $&all_step_max"
    else
      echo "cmp: no two adjacent codes are counted at the loads measured, so step_max_mv is not printed"
    end
  else
    echo "cmp: no two adjacent codes are counted at the loads measured, so step_min_mv and step_max_mv are not printed"
  end
end
if light_open gt 0
  * only the 18 kOhm sweep was measured: the figures defined over both
  * loads are not printed
  echo "cmp: the 180 kOhm sweep was not measured, so threshold_mid_mv, ton_error_min_ns, code_zero_min, code_zero_max and driver_delay_ns are not printed"
  shell sh $ROOT/benches/cpu_time.sh
  quit 0
end
if mid_placed gt 0 & mid_off_band eq 0
  echo "threshold_mid_mv = $&all_mid"
else
  echo "cmp: code 0 lies outside the band, so threshold_mid_mv is not printed"
end
if tons_off_band gt 0
  echo "cmp: a code lies outside the band, so ton_error_min_ns is not printed"
else
  echo "ton_error_min_ns = $&all_ton_min"
end
if measured lt 1
  echo "cmp: at no load does a code decide outside the blanking time and follow such a code"
  quit 1
end
if zeros_off_band gt 0
  echo "cmp: a code that sets a zero-current code lies outside the band, so code_zero_min and code_zero_max are not printed"
else
  echo "code_zero_min = $&all_zero_min"
  echo "code_zero_max = $&all_zero_max"
end
if delays_off_band gt 0
  echo "cmp: a counted code lies outside the band, so driver_delay_ns is not printed"
else
  if timed gt 0
    echo "driver_delay_ns = $&all_delay"
  else
    echo "cmp: no code is timed at either load, so driver_delay_ns is not printed"
  end
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
