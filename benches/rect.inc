.include ip/kaolect.spice
.include benches/cal_logic.inc
.include benches/field.inc

.param twin=2u peak_mean=0.9856
.csparam vpk_target={vpk}
.csparam rload_value={rload}
.csparam tstop_value={tstop}
.csparam twin_value={twin}
.csparam emf_start_value={emf_steady}

* receiving coil: 2.7 uH, Q of 20, tuned by cap_cmim together with the pins
bemf emf_p emf_n v=({emf_steady} + v(trim))*({field_ramp} > 0 ? min(time/{max(field_ramp, 1e-12)}, 1) : 1)
+ *sin(2*pi*13.56e6*time)
lcoil emf_p coil 2.7u
rcoil coil coil_sense 11.5
vcoil coil_sense tank_p 0
rfloat emf_n 0 1g
xct tank_p emf_n cap_cmim w=181u l=181u
vip tank_p vinp 0
vin emf_n vinn 0

* field level
* The field either steps on at time zero or, with field_ramp set, rises
* linearly over that time.
* The emf holds the corner's steady estimate through start-up and the search,
* so that nothing boosts the field while the rail charges. Once done is set a
* proportional and integral servo moves it either way until the input peak
* sits at vpk. The input peak follows the rail, which settles with up to
* about 3.5 us at the detuned corners, so the integral corner is put at 3 us
* (3 meg with 1 pF).
* The detector droops with 1.5 us, 2.4% a half-cycle, so it follows a falling
* peak within a cycle. Its mean over the top of the input is 0.9856 of the
* peak, which the set point allows for, and its ripple is filtered over
* 0.15 us.
bpeak 0 peak i=1m*max(abs(v(vinp) - v(vinn)) - v(peak), 0)
cpeak peak 0 1p
rpeak peak 0 1.5meg
bcopy copy 0 v=v(peak)
rsmooth copy smooth 150k
csmooth smooth 0 1p
bservo 0 trim i=1.67e-7*(v(done) > 0.6)*({peak_mean*vpk} - v(smooth))
rtrim trim trim_int 3meg
ctrim trim_int 0 1p

* rail: 200 pF of cap_cmim and the load; vdd meets vout at the switch sources
xdut vinp vinn out_pin vdd_pin 0 vlogic clk rst_n reversed
+ code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0 side sample_en done kaolect
vso out_pin rail 0
vsd rail vdd_pin 0
xcrail rail 0 cap_cmim w=365u l=365u
rl rail 0 {rload}

* start-up search logic
xcal vlogic 0 clk rst_n reversed code_a3 code_a2 code_a1 code_a0
+ code_b3 code_b2 code_b1 code_b0 side sample_en done cal_logic

.save v(vinp) v(vinn) v(rail) v(trim) v(peak) v(vlogic) v(done) v(rst_n) v(sample_en)
+ v(xdut.xref.nres) i(vip) i(vin) i(vso) i(vsd) i(vcoil) v(xdut.xpa.gate) v(xdut.xpb.gate)
+ v(code_a3) v(code_a2) v(code_a1) v(code_a0) v(code_b3) v(code_b2) v(code_b1) v(code_b0)
* largest step 0.3 ns: at 0.45 ns the ss_cold run stops with a NaN iterate
* during the search (note on the whole-circuit time-step stops)
.tran 0.1n {tstop} 0 0.3n uic

.control
set xtrtol=7
let t2 = tstop_value
let t1 = tstop_value - twin_value
run

* a circuit that never finishes its search has no steady state to measure
let t_release = -1
let t_done = -1
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
if t_done lt 0
  let t_tail = t2 - 4e-6
  meas tran rail_tail_min min v(rail) from=$&t_tail to=$&t2
  meas tran rail_tail_max max v(rail) from=$&t_tail to=$&t2
  if t_release lt 0
    echo "rect: the power-on reset was never released, so the search never ran; the rail lay between $&rail_tail_min and $&rail_tail_max V over the last 4 us"
  else
    echo "rect: the start-up search never finished (done stayed low); the rail lay between $&rail_tail_min and $&rail_tail_max V over the last 4 us"
  end
  quit 1
end

let vd = v(vinp) - v(vinn)
let pk_hi = -1
let pk_lo = 1
meas tran pk_hi max vd from=$&t1 to=$&t2
meas tran pk_lo min vd from=$&t1 to=$&t2
let pk = (pk_hi - pk_lo)/2
if pk_hi le 0 | pk_lo ge 0
  echo "rect: no input peak in the window"
  quit 1
end
if abs(pk/vpk_target - 1) gt 0.01
  echo "rect: input peak $&pk is not within 1% of vpk"
  quit 1
end
let t_end = t2 - 1e-9
let trim_final = -1e3
meas tran trim_final avg v(trim) from=$&t1 to=$&t2
let emf_final = emf_start_value + trim_final
if emf_final le 0
  echo "rect: the servo drove the emf to zero or below"
  quit 1
end
let field_ratio = emf_start_value/emf_final

* start-up figures, from field onset at zero
let t_rail = -1
let rail_end = -1
meas tran t_rail when v(rail)=1.6 cross=last
meas tran rail_end find v(rail) at=$&t_end
if t_rail lt 0 | rail_end lt 1.6
  echo "rect: the rail never settled above 1.6 V"
  quit 1
end
let t_ready_us = 1e6*max(t_done, t_rail)
meas tran nres_final avg v(xdut.xref.nres) from=$&t1 to=$&t2
let ref_lo = 0.9*nres_final
let ref_hi = 1.1*nres_final

* the last entry into the 10% band; the upper edge counts only if the
* reference ever went above it
let t_ref_lo = -1
let t_ref_hi = 0
let nres_max = -1
meas tran t_ref_lo when v(xdut.xref.nres)=$&ref_lo cross=last
meas tran nres_max max v(xdut.xref.nres) from=0 to=$&t2
if nres_max gt ref_hi
  meas tran t_ref_hi when v(xdut.xref.nres)=$&ref_hi cross=last
end
if t_ref_lo lt 0
  echo "rect: the reference never came within 10% of its final value"
  quit 1
end
let t_ref_us = 1e6*max(t_ref_lo, t_ref_hi)
let t_vlogic = -1
meas tran t_vlogic when v(vlogic)=1.08 rise=1
if t_vlogic lt 0 | t_release lt 0
  echo "rect: vlogic or the reset release never appeared"
  quit 1
end

* reset must be held while vlogic is already in range: the time from the
* last rise of vlogic through 1.08 V to the release, if vlogic is still in
* range at the release
let reset_hold_ns = 0
if t_release gt t_vlogic
  let t_hold = -1
  let vlogic_release = -1
  meas tran t_hold when v(vlogic)=1.08 rise=last from=0 to=$&t_release
  meas tran vlogic_release find v(vlogic) at=$&t_release
  if t_hold gt 0 & vlogic_release ge 1.08
    let reset_hold_ns = 1e9*(t_release - t_hold)
  end
end
if t_done le t_release
  echo "rect: the search finished before the reset was released"
  quit 1
end
let t_search = -1
meas tran t_search when v(sample_en)=0.6 rise=1
if t_search le t_release | t_search ge t_done
  echo "rect: the search did not start between the reset release and done"
  quit 1
end
meas tran vrail_search_min_v min v(rail) from=$&t_search to=$&t_done
meas tran vlogic_search_min_v min v(vlogic) from=$&t_release to=$&t_done

* rail at the start and end of the search, each a one-cycle mean, against the
* mean over the window
let period = 1/13.56e6
let t_search_lead = t_search - period
let t_done_lead = t_done - period
meas tran vrail_final_v avg v(rail) from=$&t1 to=$&t2
meas tran vrail_search_start_v avg v(rail) from=$&t_search_lead to=$&t_search
meas tran vrail_search_end_v avg v(rail) from=$&t_done_lead to=$&t_done
let vrail_start_ratio = vrail_search_start_v/vrail_final_v
let vrail_end_ratio = vrail_search_end_v/vrail_final_v

* first entry of the rail into 3% of its final value, for sizing the
* settling count
let rail_band = 0.97*vrail_final_v
let t_rail_band = -1
meas tran t_rail_band when v(rail)=$&rail_band rise=1
if t_rail_band lt 0
  echo "rect: the rail never came within 3% of its final value"
  quit 1
end
let t_rail_band_us = 1e6*t_rail_band
let t_search_us = 1e6*t_search

* codes kept by the search
let code_a = 0
let code_b = 0
let weight = 8
foreach bit 3 2 1 0
  meas tran level_a find v(code_a$bit) at=$&t_end
  meas tran level_b find v(code_b$bit) at=$&t_end
  let code_a = code_a + weight*(level_a gt 0.6)
  let code_b = code_b + weight*(level_b gt 0.6)
  let weight = weight/2
end
echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "t_ready_us = $&t_ready_us"
echo "t_ref_us = $&t_ref_us"
echo "reset_hold_ns = $&reset_hold_ns"
echo "vrail_search_min_v = $&vrail_search_min_v"
echo "vlogic_search_min_v = $&vlogic_search_min_v"
echo "vrail_search_start_v = $&vrail_search_start_v"
echo "vrail_search_end_v = $&vrail_search_end_v"
echo "vrail_start_ratio = $&vrail_start_ratio"
echo "vrail_end_ratio = $&vrail_end_ratio"
echo "t_search_us = $&t_search_us"
echo "t_rail_band_us = $&t_rail_band_us"
echo "emf_v = $&emf_final"
echo "emf_start_v = $&emf_start_value"
echo "field_ratio = $&field_ratio"

* steady-state waveforms for rect_post.py
set runplot = $curplot
let k = floor(length(time) - mean(time ge t1)*length(time))
let last = length(time) - 1
setplot new
let time = {$runplot}.time[{$runplot}.k,{$runplot}.last]
let vinp = {$runplot}.v(vinp)[{$runplot}.k,{$runplot}.last]
let vinn = {$runplot}.v(vinn)[{$runplot}.k,{$runplot}.last]
let vrail = {$runplot}.v(rail)[{$runplot}.k,{$runplot}.last]
let iinp = {$runplot}.i(vip)[{$runplot}.k,{$runplot}.last]
let iinn = {$runplot}.i(vin)[{$runplot}.k,{$runplot}.last]
let iout = {$runplot}.i(vso)[{$runplot}.k,{$runplot}.last]
let ivdd = {$runplot}.i(vsd)[{$runplot}.k,{$runplot}.last]
let gate_a = {$runplot}.v(xdut.xpa.gate)[{$runplot}.k,{$runplot}.last]
let gate_b = {$runplot}.v(xdut.xpb.gate)[{$runplot}.k,{$runplot}.last]
let icoil = {$runplot}.i(vcoil)[{$runplot}.k,{$runplot}.last]
setscale time
set wr_singlescale
set wr_vecnames
wrdata rect_wave.txt vinp vinn vrail iinp iinn iout ivdd gate_a gate_b icoil
echo "rload = $&rload_value" > rect_params.txt
echo "crail = 2e-10" >> rect_params.txt
echo "vpk = $&vpk_target" >> rect_params.txt
echo "window_start = $&t1" >> rect_params.txt
echo "window_end = $&t2" >> rect_params.txt
shell sh $ROOT/benches/cpu_time.sh
.endc
