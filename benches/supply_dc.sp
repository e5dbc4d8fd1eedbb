kaolect logic supply with its reference at dc, one mismatch draw a run

* One reference and one regulator, so that a draw moves vref and the regulator's own
* offset together, as in a chip. Two operating points of the same draw, which the run
* keeps across alterparam and reset: the lowest working rail at the full logic load
* (15 uA at 1.2 V), and the highest rail at a light load (0.1 uA).
.param vrail=1.45 rlogic=80k

vrail rail 0 {vrail}
xref rail 0 ibias_a ibias_b ibias_l ibias_p ibias_s vref ready bias_ref
xload_a ibias_a ibias_a 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_b ibias_b ibias_b 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_l ibias_l ibias_l 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_p ibias_p ibias_p 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdut rail 0 vref ibias_s vlogic logic_supply
rlogic vlogic 0 {rlogic} ; 15 uA of logic at 1.2 V, a resistor so that a starved pass device gives a low vlogic, not a negative one

* the reference's running state, as after its start-up
.nodeset v(xref.vbn)=0.55 v(xref.vbp)={vrail-0.65} v(xref.sense)=0

.control
* a failed operating point is an ngspice error, which voids the run; a reference that
* has not started (ready low) gives a vlogic that means nothing, so it fails too
op
let ready_low = v(ready) - 0.5*v(rail)
if ready_low < 0
  echo "supply_dc: the reference is not running at the low rail (ready low)"
  quit 1
end
echo "vlogic_low_v = $&v(vlogic)"
echo "vref_low_v = $&v(vref)"
alterparam vrail=2.8
alterparam rlogic=12meg
reset
op
let ready_high = v(ready) - 0.5*v(rail)
if ready_high < 0
  echo "supply_dc: the reference is not running at the high rail (ready low)"
  quit 1
end
echo "vlogic_high_v = $&v(vlogic)"
.endc

.end
