kaolect latch decisions, input offset, decision time and strobe current

* rail behind its source resistance, with local decoupling
vrail rail 0 {vdd}
rrail rail vbus 0.5
xcdec vbus 0 cap_cmim w=40u l=40u
vmeas vbus vdd 0

* switch nodes: the rail plus an offset, through 20 ohm of routing
* (the tuning capacitor holds the real node, so only the route is left)
voffset_a offset_a rail pwl(0 0 1n 0)
rin_a offset_a vina 20
voffset_b offset_b rail pwl(0 0 1n 0)
rin_b offset_b vinb 20

* turn-off edges through the driver's output resistance
vtoff_a toff_a_source 0 pwl(0 0 1n 0)
rtoff_a toff_a_source toff_a 2k
vtoff_b toff_b_source 0 pwl(0 0 1n 0)
rtoff_b toff_b_source toff_b 2k

* search levels
vside side_source 0 0
rside side_source side 2k
vsample_en sample_en_source 0 {vdd}
rsample_en sample_en_source sample_en 2k

* bias from the reference mirror
ibias 0 ibias 250n

xdut vdd 0 vina vinb toff_a toff_b side sample_en ibias reversed latch

* next stage, the level shifter to vlogic
vlogic vlogic_source 0 1.2
rlogic vlogic_source vlogic 10
xshift vlogic 0 reversed reversed_logic 0 shift_down

.csparam rail_level = {vdd}

* the nodes inside the gate stacks float at the operating point, and without
* a path to ground it falls back to source stepping, which costs 0.8 s a
* trial; 1 tohm adds under 2 pa a node
.option rshunt=1e12

.control
save v(toff_a) v(toff_b) v(reversed) v(xdut.sample_a) v(xdut.sample_b) i(vmeas)

* A trial strobes the selected side at 1 ns (precondition), lets that toff
* fall at 7 ns, gives the other side an edge at 10 ns and strobes the
* selected side again at 15 ns. The other node holds the level that would
* undo the precondition, so a strobe on the wrong side shows up as an early
* change of reversed.
let vdd_level = rail_level
let half = vdd_level / 2
let ground_offset = 0 - vdd_level
let frequency = 13.56e6

* sign trials: the node steps from +D to -D at the first edge and from -D
* to +D at the second, so each trial decides both signs, each just after a
* step through the rail; the signs of D alternate so that both output edges
* are timed
let sign_d = vector(6)
let sign_d[0] = 2e-3
let sign_d[1] = -5e-3
let sign_d[2] = 20e-3
let sign_d[3] = -2e-3
let sign_d[4] = 5e-3
let sign_d[5] = -20e-3

set wrong = 0
set timed = 0
set decision_worst = 0
set strobe_worst = 0
set charge_worst = 0
set lower = 0
set upper = 0
set offset_a = 0
set offset_b = 0
set idle_charge = -1
set idle_leakage = -1
set k = 0

* trials 0 to 5 sign, 6 to 15 bisection (five on each side), 16 idle
foreach kind sign sign sign sign sign sign bisect bisect bisect bisect bisect bisect bisect bisect bisect bisect idle

  * trial set-up, kept in shell variables because every tran opens a new plot
  if $k lt 6
    let value = $k gt 2
    set side_value = "$&value"
    let value = sign_d[$k]
    set start = "$&value"
    set final = "$&value"
    let value = 0 - $final
    set precondition = "$&value"
    set before = "$&value"
    set enable = 1
  end

  * bisection between -2 and +2 mV, which the sign trials have decided
  if $k ge 6 and $k lt 16
    let value = $k gt 10
    set side_value = "$&value"
    let value = $k - 6 - 5 * $side_value
    set step = "$&value"
    if $step eq 0
      set lower = -2e-3
      set upper = 2e-3
    end
    let value = ($lower + $upper) / 2
    set final = "$&value"
    set before = "$&value"
    set start = 20e-3
    set precondition = 20e-3
    set enable = 1
  end

  if $k eq 16
    set side_value = 0
    set start = -20e-3
    set precondition = -20e-3
    set before = -20e-3
    set final = 20e-3
    set enable = 0
  end
  let other = 0 - $precondition
  let side_level = $side_value * vdd_level

  * selected node: the precondition step, down to ground after its toff
  * falls, back near the rail before the decision edge, then the final step
  * other node: at ground except around its own edge
  set wave_selected = "0 $start 1n $start 1.1n $precondition 7.5n $precondition 8.5n $&ground_offset 12n $&ground_offset 14n $before 15n $before 15.1n $final 20n $final"
  set wave_other = "0 $&ground_offset 8.5n $&ground_offset 9.5n $&other 11.5n $&other 12.5n $&ground_offset 20n $&ground_offset"
  set toff_wave_selected = "0 0 1n 0 1.1n $&vdd_level 7n $&vdd_level 7.1n 0 15n 0 15.1n $&vdd_level 20n $&vdd_level"
  set toff_wave_other = "0 0 10n 0 10.1n $&vdd_level 13n $&vdd_level 13.1n 0 20n 0"
  set enable_wave = "0 $&vdd_level 20n $&vdd_level"
  set stop = 20n

  * idle: sample_en falls after the first strobe, then both toffs and nodes
  * go through two whole cycles, the first from 8.5 ns and the second from
  * 20 ns; the second starts and ends in the same state, so the charge drawn
  * over the 73.7 ns from 20 ns is what the latch takes in a disabled cycle
  if $enable eq 0
    set wave_selected = "0 $start 1n $start 1.1n $precondition 7.5n $precondition 8.5n $&ground_offset 13n $&ground_offset 14n $before 15n $before 15.1n $final 18n $final 19n $&ground_offset 25n $&ground_offset 26n $before 27n $before 27.1n $final 30n $final 31n $&ground_offset 94n $&ground_offset"
    set wave_other = "0 $&ground_offset 8.5n $&ground_offset 9.5n $&other 11.5n $&other 12.5n $&ground_offset 20.5n $&ground_offset 21.5n $&other 23.5n $&other 24.5n $&ground_offset 94n $&ground_offset"
    set toff_wave_selected = "0 0 1n 0 1.1n $&vdd_level 7n $&vdd_level 7.1n 0 15n 0 15.1n $&vdd_level 18.5n $&vdd_level 18.6n 0 27n 0 27.1n $&vdd_level 30.5n $&vdd_level 30.6n 0 94n 0"
    set toff_wave_other = "0 0 10n 0 10.1n $&vdd_level 13n $&vdd_level 13.1n 0 22n 0 22.1n $&vdd_level 25n $&vdd_level 25.1n 0 94n 0"
    set enable_wave = "0 $&vdd_level 8n $&vdd_level 8.5n 0 94n 0"
    set stop = 94n
  end

  if $side_value eq 0
    alter @voffset_a[pwl] = [ $wave_selected ]
    alter @voffset_b[pwl] = [ $wave_other ]
    alter @vtoff_a[pwl] = [ $toff_wave_selected ]
    alter @vtoff_b[pwl] = [ $toff_wave_other ]
    set toff_selected = toff_a
    set sample_selected = xdut.sample_a
  else
    alter @voffset_b[pwl] = [ $wave_selected ]
    alter @voffset_a[pwl] = [ $wave_other ]
    alter @vtoff_b[pwl] = [ $toff_wave_selected ]
    alter @vtoff_a[pwl] = [ $toff_wave_other ]
    set toff_selected = toff_b
    set sample_selected = xdut.sample_b
  end
  alter @vsample_en[pwl] = [ $enable_wave ]
  alter vside dc = $&side_level

  if $enable eq 0
    tran 1n $stop
  else
    tran 0.25n $stop
  end

  * held output after each edge; -999 stays if a measurement fails
  let held_precondition = -999
  let held_before = -999
  let held_final = -999
  meas tran held_precondition find v(reversed) at=9.5n
  meas tran held_before find v(reversed) at=14.8n
  let check_time = $stop - 0.2n
  meas tran held_final find v(reversed) at=$&check_time
  if held_precondition lt -900 or held_before lt -900 or held_final lt -900
    echo "latch: a held output was not measured in trial $k"
    quit 1
  end
  let expected_precondition = $precondition lt 0
  let expected_final = $final lt 0
  if $enable eq 0
    let expected_final = expected_precondition
  end
  let bit_precondition = held_precondition gt half
  let bit_before = held_before gt half
  let bit_final = held_final gt half
  let setup_ok = (bit_precondition eq expected_precondition) and (bit_before eq expected_precondition)

  if $k lt 6
    if setup_ok eq 0 or bit_final ne expected_final
      let count = $wrong + 1
      set wrong = "$&count"
      echo "latch: side $side_value, d = $precondition then $final V, decided wrong"
    else

      * timing of the strobe that flipped the output, charge of one cycle
      let decision_time = -1
      let strobe_time = -1
      let cycle_charge = -1
      meas tran decision_time trig v($toff_selected) val=$&half td=14n rise=1 targ v(reversed) val=$&half td=14n cross=1
      meas tran strobe_time trig v($toff_selected) val=$&half td=14n rise=1 targ v($sample_selected) val=$&half td=14n rise=1
      meas tran cycle_charge integ i(vmeas) from=0.5n to=14.5n
      if decision_time le 0 or strobe_time le 0 or cycle_charge le 0
        echo "latch: timing or charge not measured in trial $k"
        quit 1
      end
      if decision_time gt $decision_worst
        set decision_worst = "$&decision_time"
      end
      if strobe_time gt $strobe_worst
        set strobe_worst = "$&strobe_time"
      end
      if cycle_charge gt $charge_worst
        set charge_worst = "$&cycle_charge"
      end
      let count = $timed + 1
      set timed = "$&count"
    end
  end

  if $k ge 6 and $k lt 16
    if setup_ok eq 0
      echo "latch: precondition or side isolation failed in bisection trial $k"
      quit 1
    end
    if bit_final eq 1
      set lower = $final
    else
      set upper = $final
    end
    if $step eq 4
      if $lower le -2e-3 or $upper ge 2e-3
        echo "latch: the offset of side $side_value lies outside +-2 mV without a step"
        quit 1
      end
      let found = ($lower + $upper) / 2
      if $side_value eq 0
        set offset_a = "$&found"
      else
        set offset_b = "$&found"
      end
    end
  end

  if $k eq 16
    if setup_ok eq 0 or bit_final ne expected_final
      let count = $wrong + 1
      set wrong = "$&count"
      echo "latch: strobed while sample_en was low"
    end
    let quiet_charge = -999
    let leakage = -999
    meas tran quiet_charge integ i(vmeas) from=20n to=93.7n
    meas tran leakage avg i(vmeas) from=88n to=93.7n
    if quiet_charge lt -900 or leakage lt -900
      echo "latch: idle charge not measured"
      quit 1
    end
    set idle_charge = "$&quiet_charge"
    set idle_leakage = "$&leakage"
  end

  let next = $k + 1
  set k = "$&next"
end

* figures
let decisions_ok = $wrong eq 0
echo "decisions_ok = $&decisions_ok"
if $timed eq 0
  echo "latch: no strobe flipped the output, so nothing was timed"
  quit 1
end
let offset_a_mv = $offset_a * 1e3
let offset_b_mv = $offset_b * 1e3
let offset_mv = abs(offset_a_mv)
if abs(offset_b_mv) gt offset_mv
  let offset_mv = abs(offset_b_mv)
end
let decision_ns = $decision_worst * 1e9
let strobe_ns = $strobe_worst * 1e9
* a strobing cycle's charge at 13.56 MHz, with leakage for the rest of it
let cycle = 1 / frequency
let strobe_current = $charge_worst / cycle + $idle_leakage * (cycle - 14e-9) / cycle
let idle_current = $idle_charge / cycle
let strobe_charge_fc = $charge_worst * 1e15
let i_strobing_ua = strobe_current * 1e6
let i_idle_na = idle_current * 1e9
echo "offset_mv = $&offset_mv"
echo "offset_a_mv = $&offset_a_mv"
echo "offset_b_mv = $&offset_b_mv"
echo "decision_ns = $&decision_ns"
echo "strobe_ns = $&strobe_ns"
echo "strobe_charge_fc = $&strobe_charge_fc"
echo "i_strobing_ua = $&i_strobing_ua"
echo "i_idle_na = $&i_idle_na"
.endc

.end
