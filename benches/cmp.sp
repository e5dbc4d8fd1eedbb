kaolect cmp: reference and both paths, each switch node driven through whole conduction humps into C_t

.include ip/kaolect.spice

.param emf={0.11*vdd}
.csparam vdd_value={vdd}

* rail at the corner supply through a real source resistance
vrail rail_src 0 pwl(0 0 0.3u {vdd})
rrail rail_src rail 2
xcrail rail 0 cap_cmim w=365u l=365u

* reference with its other loads
xref rail 0 ibias_a ibias_b ibias_l ibias_p ibias_s vref ready bias_ref
xdl ibias_l ibias_l 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp ibias_p ibias_p 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xds ibias_s ibias_s 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim codes step once a cycle from 0 to 15, between the end of the a hump and
* the start of the b hump, through a source resistance with real edges
bk kk 0 v=max(0, min(15, floor((time - 50e-9)*13.56e6) - 12))
bc3 c3s 0 v={vdd}*(floor(v(kk)/8) - 2*floor(v(kk)/16))
bc2 c2s 0 v={vdd}*(floor(v(kk)/4) - 2*floor(v(kk)/8))
bc1 c1s 0 v={vdd}*(floor(v(kk)/2) - 2*floor(v(kk)/4))
bc0 c0s 0 v={vdd}*(v(kk) - 2*floor(v(kk)/2))
rc3 c3s c3 2k
rc2 c2s c2 2k
rc1 c1s c1 2k
rc0 c0s c0 2k

* receiving coil and tuning capacitor as in the whole circuit; the rail is
* held at the corner supply, so each hump is fixed by the field alone
bemf emf_p emf_n v={emf}*v(detune)*sin(2*pi*13.56e6*time)
lcoil emf_p coil 2.7u
rcoil coil vina 11.5
xct vina emf_n cap_cmim w=181u l=181u
rfloat emf_n 0 1g
vcoil emf_n vinb 0
xn vina vinb 0 rect_nmos

* paths, the switch current through an ammeter each
xpa vina outa rail 0 ibias_a ready c3 c2 c1 c0 toff_a path
xpb vinb outb rail 0 ibias_b ready c3 c2 c1 c0 toff_b path
vsa outa rail 0
vsb outb rail 0

* field scaled for the corner's tuning: the tank is tuned at tt, where the
* capacitor alone is 49.17 pF at 13.56 MHz and the pins make up the rest of
* the resonant value; the emf keeps the coil current of the tuned tank at the
* corner's capacitance, found from a copy driven by a known current (the
* copy's peak is about 1.2 V; the field starts at its tt value until then)
.param omega=8.51999927e7 c_tuned_tt=49.17p i_probe=5m
.param c_pins={1/(omega*omega*2.7u) - c_tuned_tt}
iprobe 0 cprobe sin(0 {i_probe} 13.56meg 0 0 90)
xcprobe cprobe 0 cap_cmim w=181u l=181u
rprobe cprobe 0 1g
bprobe 0 probe_peak i=1m*max(v(cprobe) - v(probe_peak), 0)
cprobe_peak probe_peak 0 1p
bdetune detune 0 v=v(probe_peak) < 0.8 ? 1 : sqrt(11.5^2 + ({omega}*2.7u - 1/({omega}*({i_probe}/({omega}*v(probe_peak)) + {c_pins})))^2)/11.5

.save v(detune) v(vina) v(vinb) v(rail) v(xpa.gate) v(xpb.gate) v(xpa.c) v(xpb.c) v(ready) v(kk)
.tran 0.05n 2.12u 0 0.5n uic

.control
run
let half = vdd_value/2
meas tran field_scale find v(detune) at=0.9u
let period = 1/13.56e6
let t_sweep = 50e-9 + 12*period
let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=1
if ready_at lt 0 | ready_at gt 0.8e-6
  echo "cmp: the reference did not enable the paths in time"
  quit 1
end
let dva = v(vina) - v(rail)
let dvb = v(vinb) - v(rail)

* per code and path: sign of the switch node just after turn-off (positive:
* forward current was left), the decision threshold and the turn-on error;
* a switch that stays closed to the end of the cycle counts as late (stuck);
* the decision is the last fall of c before turn-off, because an early code can
* trip c inside the blanking time right after closure
let sa = vector(16)
let sb = vector(16)
let tha = vector(16)
let thb = vector(16)
let ona = vector(16)
let onb = vector(16)
let drva = vector(16)
let drvb = vector(16)
let blanka = vector(16)
let blankb = vector(16)
let stucka = vector(16)
let stuckb = vector(16)
let k = 0
while k lt 16
  let w1 = t_sweep + k*period
  let w2 = w1 + period
    let t_off = -1
    let t_dec = -1
    let t_on = -1
    let t_up = -1
    let dv_top = -1
    let gate_low = 10
    meas tran dv_top max dva from=$&w1 to=$&w2
    meas tran gate_low min v(xpa.gate) from=$&w1 to=$&w2
    if dv_top le 0 | gate_low ge half
      echo "cmp: path a found no complete hump at code $&k"
      quit 1
    end
    meas tran t_on when v(xpa.gate)=$&half fall=1 from=$&w1 to=$&w2
    meas tran t_up when dva=0 rise=1 from=$&w1 to=$&w2
    let t_rest = t_on + 1e-9
    let gate_after = -1
    meas tran gate_after max v(xpa.gate) from=$&t_rest to=$&w2
    let ona[k] = 1e9*(t_on - t_up)
    let blanka[k] = 0
    let stucka[k] = 0
    if gate_after gt half
      meas tran t_off when v(xpa.gate)=$&half rise=1 from=$&t_on to=$&w2
      meas tran t_dec when v(xpa.c)=$&half fall=last from=$&w1 to=$&t_off
      let t_after = t_off + 0.5e-9
      meas tran s_k find dva at=$&t_after
      meas tran th_k find dva at=$&t_dec
      let sa[k] = s_k
      let tha[k] = 1000*th_k
      let drva[k] = 1e9*(t_off - t_dec)
      if t_dec - t_on lt 1.5e-9
        let blanka[k] = 1
      end
    else
      let sa[k] = -1
      let tha[k] = 0
      let drva[k] = 0
      let stucka[k] = 1
    end
    let t_off = -1
    let t_dec = -1
    let t_on = -1
    let t_up = -1
    let dv_top = -1
    let gate_low = 10
    meas tran dv_top max dvb from=$&w1 to=$&w2
    meas tran gate_low min v(xpb.gate) from=$&w1 to=$&w2
    if dv_top le 0 | gate_low ge half
      echo "cmp: path b found no complete hump at code $&k"
      quit 1
    end
    meas tran t_on when v(xpb.gate)=$&half fall=1 from=$&w1 to=$&w2
    meas tran t_up when dvb=0 rise=1 from=$&w1 to=$&w2
    let t_rest = t_on + 1e-9
    let gate_after = -1
    meas tran gate_after max v(xpb.gate) from=$&t_rest to=$&w2
    let onb[k] = 1e9*(t_on - t_up)
    let blankb[k] = 0
    let stuckb[k] = 0
    if gate_after gt half
      meas tran t_off when v(xpb.gate)=$&half rise=1 from=$&t_on to=$&w2
      meas tran t_dec when v(xpb.c)=$&half fall=last from=$&w1 to=$&t_off
      let t_after = t_off + 0.5e-9
      meas tran s_k find dvb at=$&t_after
      meas tran th_k find dvb at=$&t_dec
      let sb[k] = s_k
      let thb[k] = 1000*th_k
      let drvb[k] = 1e9*(t_off - t_dec)
      if t_dec - t_on lt 1.5e-9
        let blankb[k] = 1
      end
    else
      let sb[k] = -1
      let thb[k] = 0
      let drvb[k] = 0
      let stuckb[k] = 1
    end
  let k = k + 1
end

* code at which the switch opens at zero current, by interpolation
let zero_a = -1
if sa[0] le 0
  let zero_a = 0
end
if sa[15] gt 0
  let zero_a = 15
end
let k = 0
while k lt 15
  if zero_a lt 0 & sa[k] gt 0 & sa[k+1] le 0
    let zero_a = k + sa[k]/(sa[k] - sa[k+1])
  end
  let k = k + 1
end
let zero_b = -1
if sb[0] le 0
  let zero_b = 0
end
if sb[15] gt 0
  let zero_b = 15
end
let k = 0
while k lt 15
  if zero_b lt 0 & sb[k] gt 0 & sb[k+1] le 0
    let zero_b = k + sb[k]/(sb[k] - sb[k+1])
  end
  let k = k + 1
end
let code_zero_min = min(zero_a, zero_b)
let code_zero_max = max(zero_a, zero_b)
let threshold_mid_mv = max(abs(tha[0]), abs(thb[0]))

* a code whose decision falls inside the blanking time opens the switch at
* the end of it, so its threshold is not the dac's; such a switch also leaves
* its charge in the tank and enlarges the humps of the next cycle, so a code
* counts only if neither switch was blanked or stuck in its cycle or the one
* before
let blanked_codes = 0
let stuck_codes = 0
let counted = vector(16)
let k = 0
while k lt 16
  let blanked_codes = blanked_codes + blanka[k] + blankb[k]
  let stuck_codes = stuck_codes + stucka[k] + stuckb[k]
  let counted[k] = 1
  if (blanka[k] gt 0) | (blankb[k] gt 0) | (stucka[k] gt 0) | (stuckb[k] gt 0)
    let counted[k] = 0
  end
  if k gt 0
    if (blanka[k-1] gt 0) | (blankb[k-1] gt 0) | (stucka[k-1] gt 0) | (stuckb[k-1] gt 0)
      let counted[k] = 0
    end
  end
  let k = k + 1
end
let step_min_mv = 1e6
let step_max_mv = -1e6
let driver_delay_ns = -1
let k = 0
while k lt 16
  if counted[k] gt 0
    let driver_delay_ns = max(driver_delay_ns, max(drva[k], drvb[k]))
  end
  if k lt 15
    if (counted[k] gt 0) & (counted[k+1] gt 0)
      let step_min_mv = min(step_min_mv, min(tha[k] - tha[k+1], thb[k] - thb[k+1]))
      let step_max_mv = max(step_max_mv, max(tha[k] - tha[k+1], thb[k] - thb[k+1]))
    end
  end
  let k = k + 1
end
if step_max_mv lt -1e5 | driver_delay_ns lt 0
  echo "cmp: fewer than two adjacent codes decide outside the blanking time"
  quit 1
end
let ton_error_min_ns = min(vecmin(ona), vecmin(onb))
echo "code_zero_min = $&code_zero_min"
echo "code_zero_max = $&code_zero_max"
echo "threshold_mid_mv = $&threshold_mid_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "ton_error_min_ns = $&ton_error_min_ns"
echo "driver_delay_ns = $&driver_delay_ns"
echo "blanked_codes = $&blanked_codes"
echo "stuck_codes = $&stuck_codes"
print tha thb
.endc
.end
