kaolect shift_up and shift_down at 1.08 v logic supply

* supplies: logic at the foot of its range, rails at both ends of the working range
vlogic_src vlogic 0 pwl(0 0 0.25u 0 0.5u 1.08)
vhigh rail_high 0 2.8
vlow rail_low 0 1.45
vmeas_high rail_high supply_high 0
vmeas_low rail_low supply_low 0
vmeas_slicer vlogic slicer_supply 0

* power-on reset, rail level with 2 ns edges, released at 1.3 us
vpor_high por_high_src 0 pwl(0 0 1.3u 0 1.302u 2.8)
rpor_high por_high_src por_high 1k
vpor_low por_low_src 0 pwl(0 0 1.3u 0 1.302u 1.45)
rpor_low por_low_src por_low 1k

* logic input through a kit buffer on vlogic: high from the start, then toggled
vdata data_src 0 pwl(0 0 0.5u 0 0.502u 1.08 2u 1.08 2.002u 0 3u 0 3.002u 1.08 4u 1.08 4.002u 0)
rdata data_src data 1k
xbuffer data_buf data vlogic 0 sg13g2_buf_1

xup_high supply_high vlogic 0 data_buf out_high outb_high por_high shift_up
xup_low supply_low vlogic 0 data_buf out_low outb_low por_low shift_up
xload_out_high out_high 0 cap_cmim w=3.2u l=3.2u
xload_outb_high outb_high 0 cap_cmim w=3.2u l=3.2u
xload_out_low out_low 0 cap_cmim w=3.2u l=3.2u
xload_outb_low outb_low 0 cap_cmim w=3.2u l=3.2u

* slicer: the coil node, 0 v for half a cycle and a 2.3 v sine hump for the other
bcoil coil_src 0 v = max(0, 2.3 * sin(2 * pi * 13.56e6 * time))
rcoil coil_src coil 100
xslicer slicer_supply 0 coil clk 0 shift_down
xclk_load clk_n clk vlogic 0 sg13g2_inv_1

* stopped slicer: off from 2 us, as once the search is done
vmeas_stopped vlogic stopped_supply 0
voff off_src 0 pwl(0 0 2u 0 2.002u 1.08)
roff off_src off 1k
xstopped stopped_supply 0 coil clk_stopped off shift_down
xstopped_load clk_stopped_n clk_stopped vlogic 0 sg13g2_inv_1

.control
save v(data_buf) v(out_high) v(outb_high) v(out_low) v(outb_low) v(por_high) v(por_low)
+ v(clk) v(coil) i(vmeas_high) i(vmeas_low) i(vmeas_slicer) v(vlogic) v(clk_stopped) i(vmeas_stopped)
tran 0.2n 5u

* sentinels: a failed measure leaves them below zero
let forced_out_high = -1
let forced_outb_high = -1
let forced_out_low = -1
let forced_outb_low = -1
let forced_dark_out = -1
let forced_dark_outb = -1
meas tran forced_out_high find v(out_high) at=1.2u
meas tran forced_outb_high find v(outb_high) at=1.2u
meas tran forced_out_low find v(out_low) at=1.2u
meas tran forced_outb_low find v(outb_low) at=1.2u
meas tran forced_dark_out find v(out_high) at=0.2u
meas tran forced_dark_outb find v(outb_high) at=0.2u

let set_high = -1
let set_low = -1
let clear_high = -1
let clear_low = -1
let again_high = -1
let again_low = -1
let last_high = -1
let last_low = -1
meas tran set_high find v(out_high) at=1.95u
meas tran set_low find v(out_low) at=1.95u
meas tran clear_high find v(out_high) at=2.95u
meas tran clear_low find v(out_low) at=2.95u
meas tran again_high find v(out_high) at=3.95u
meas tran again_low find v(out_low) at=3.95u
meas tran last_high find v(out_high) at=4.95u
meas tran last_low find v(out_low) at=4.95u
let levels = vector(14)
let levels[0] = forced_out_high
let levels[1] = forced_outb_high
let levels[2] = forced_out_low
let levels[3] = forced_outb_low
let levels[4] = forced_dark_out
let levels[5] = forced_dark_outb
let levels[6] = set_high
let levels[7] = set_low
let levels[8] = clear_high
let levels[9] = clear_low
let levels[10] = again_high
let levels[11] = again_low
let levels[12] = last_high
let levels[13] = last_low
if vecmin(levels) < -0.5
  echo "shift: a level measurement failed"
  quit 1
end

* every level within 10% of its rail
let flip_ok = 1
if forced_out_high > 0.28 | forced_outb_high < 2.52 | forced_out_low > 0.145 | forced_outb_low < 1.305
  let flip_ok = 0
end
if forced_dark_out > 0.28 | forced_dark_outb < 2.52
  let flip_ok = 0
end
if set_high < 2.52 | set_low < 1.305 | clear_high > 0.28 | clear_low > 0.145
  let flip_ok = 0
end
if again_high < 2.52 | again_low < 1.305 | last_high > 0.28 | last_low > 0.145
  let flip_ok = 0
end

* delays from the shifter input at 0.54 v to the output at half its rail
let in_fall_1 = -1
let in_rise_2 = -1
let out_high_fall = -1
let out_high_rise = -1
let outb_high_rise = -1
let outb_high_fall = -1
let out_low_fall = -1
let out_low_rise = -1
let outb_low_rise = -1
let outb_low_fall = -1
meas tran in_fall_1 when v(data_buf)=0.54 fall=1
meas tran in_rise_2 when v(data_buf)=0.54 rise=2
meas tran out_high_fall when v(out_high)=1.4 fall=1
meas tran out_high_rise when v(out_high)=1.4 rise=2
meas tran outb_high_rise when v(outb_high)=1.4 rise=1 from=1.9u
meas tran outb_high_fall when v(outb_high)=1.4 fall=1 from=2.9u
meas tran out_low_fall when v(out_low)=0.725 fall=1
meas tran out_low_rise when v(out_low)=0.725 rise=2
meas tran outb_low_rise when v(outb_low)=0.725 rise=1 from=1.9u
meas tran outb_low_fall when v(outb_low)=0.725 fall=1 from=2.9u
let delays = vector(8)
let delays[0] = out_high_fall - in_fall_1
let delays[1] = out_high_rise - in_rise_2
let delays[2] = outb_high_rise - in_fall_1
let delays[3] = outb_high_fall - in_rise_2
let delays[4] = out_low_fall - in_fall_1
let delays[5] = out_low_rise - in_rise_2
let delays[6] = outb_low_rise - in_fall_1
let delays[7] = outb_low_fall - in_rise_2
if vecmin(delays) <= 0 | in_fall_1 < 1.95u | in_rise_2 < 2.95u
  echo "shift: an edge was not found"
  quit 1
end
let shift_delay_ns = vecmax(delays) * 1e9

* no static current once settled, read with out high and with out low
let static_set_high = -1
let static_clear_high = -1
let static_set_low = -1
let static_clear_low = -1
meas tran static_set_high avg i(vmeas_high) from=1.7u to=1.95u
meas tran static_clear_high avg i(vmeas_high) from=2.7u to=2.95u
meas tran static_set_low avg i(vmeas_low) from=1.7u to=1.95u
meas tran static_clear_low avg i(vmeas_low) from=2.7u to=2.95u
let statics = vector(4)
let statics[0] = static_set_high
let statics[1] = static_clear_high
let statics[2] = static_set_low
let statics[3] = static_clear_low
if vecmin(statics) < -0.5
  echo "shift: a static current measurement failed"
  quit 1
end
let shift_static_na = vecmax(statics) * 1e9

* slicer: duty cycle and supply current over ten cycles from 2.5 us
let period = 1 / 13.56e6
let slice_rise = -1
let slice_fall = -1
let slice_next = -1
let slicer_i = -1
meas tran slice_rise when v(clk)=0.54 rise=1 from=2.5u
meas tran slice_fall when v(clk)=0.54 fall=1 from=slice_rise
meas tran slice_next when v(clk)=0.54 rise=11 from=2.5u
meas tran slicer_i avg i(vmeas_slicer) from=slice_rise to=slice_next
if slice_rise < 2.5u | slice_fall <= slice_rise | slice_next <= slice_fall | slicer_i < 0
  echo "shift: the slicer edges were not found"
  quit 1
end
let slicer_period_ns = (slice_next - slice_rise) / 10 * 1e9
if abs(slicer_period_ns / (period * 1e9) - 1) > 0.01
  echo "shift: the slicer output does not run at the coil frequency"
  quit 1
end
let slicer_duty_pct = (slice_fall - slice_rise) / (slicer_period_ns * 1e-9) * 100
let slicer_current_na = slicer_i * 1e9

* stopped slicer: runs before off, then holds its output low
let stopped_before = -1
let stopped_high = -1
let stopped_i = -1
meas tran stopped_before max v(clk_stopped) from=1u to=1.9u
meas tran stopped_high max v(clk_stopped) from=2.1u to=5u
meas tran stopped_i avg i(vmeas_stopped) from=2.5u to=5u
if stopped_before < 0 | stopped_high < 0 | stopped_i < -1e-6
  echo "shift: the stopped slicer was not measured"
  quit 1
end
let slicer_stops = 0
if stopped_before > 0.8 & stopped_high < 0.1
  let slicer_stops = 1
end
let slicer_stopped_na = stopped_i * 1e9

echo "flip_ok = $&flip_ok"
echo "shift_delay_ns = $&shift_delay_ns"
echo "shift_static_na = $&shift_static_na"
echo "slicer_duty_pct = $&slicer_duty_pct"
echo "slicer_current_na = $&slicer_current_na"
echo "slicer_stops = $&slicer_stops"
echo "slicer_stopped_na = $&slicer_stopped_na"
.endc

.end
