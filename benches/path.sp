kaolect path: both paths at fixed codes on the steady coil field, with rect_nmos, the reference and the rail

.include ip/kaolect.spice
.include benches/field.inc

.param code=7 vcode=2.0 tstop=1.0u twin=0.3u
.csparam rload_value={rload}
.csparam tstop_value={tstop}
.csparam twin_value={twin}

* coil at its steady field, started from rest
bemf emf_p emf_n v={emf_steady}*sin(2*pi*13.56e6*time)
lcoil emf_p coil 2.7u
rcoil coil vina 11.5
rfloat emf_n 0 1g
xct vina emf_n cap_cmim w=181u l=181u
vcoil emf_n vinb 0
xn vina vinb 0 rect_nmos

* reference with its other loads
xref rref 0 ibias_a ibias_b ibias_l ibias_p ibias_s vref ready bias_ref
xdl ibias_l ibias_l 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp ibias_p ibias_p 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xds ibias_s ibias_s 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsref rail rref 0

* fixed codes through a source resistance
vc3 c3s 0 {vcode*(floor(code/8) - 2*floor(code/16))}
vc2 c2s 0 {vcode*(floor(code/4) - 2*floor(code/8))}
vc1 c1s 0 {vcode*(floor(code/2) - 2*floor(code/4))}
vc0 c0s 0 {vcode*(code - 2*floor(code/2))}
rc3 c3s c3 2k
rc2 c2s c2 2k
rc1 c1s c1 2k
rc0 c0s c0 2k

* paths, each supply and switch current through its own ammeter
xpa vina outa vdda 0 ibias_a ready c3 c2 c1 c0 toff_a path
xpb vinb outb vddb 0 ibias_b ready c3 c2 c1 c0 toff_b path
vsa outa rail 0
vsb outb rail 0
vda rail vdda 0
vdb rail vddb 0

* rail started near its steady value for the load; the capacitor's own
* series node gets the same initial voltage, or the first step fails
.param vrail0={vpk - (rload > 50000 ? 0.17 : 0.35)}
xcrail rail 0 cap_cmim w=365u l=365u ic={vrail0}
.ic v(rail)={vrail0} v(xcrail.1)={vrail0}
rl rail 0 {rload}

.save v(vina) v(vinb) v(rail) v(xpa.gate) v(xpb.gate) i(vsa) i(vsb) i(vda) i(vdb) i(vsref) i(vcoil)
.tran 0.05n {tstop} 0 0.2n uic

.control
run
let t2 = tstop_value
let t1 = tstop_value - twin_value
meas tran rail_v avg v(rail) from=$&t1 to=$&t2
meas tran idd_a avg i(vda) from=$&t1 to=$&t2
meas tran idd_b avg i(vdb) from=$&t1 to=$&t2
meas tran iref avg i(vsref) from=$&t1 to=$&t2
let pin = -(v(vina) - v(vinb))*i(vcoil)
meas tran pin_w avg pin from=$&t1 to=$&t2
let pload = v(rail)*v(rail)/rload_value
meas tran pload_w avg pload from=$&t1 to=$&t2
if pin_w le 0
  echo "path: no input power in the window"
  quit 1
end
let pce_pct = 100*pload_w/pin_w
let idd_a_ua = 1e6*idd_a
let idd_b_ua = 1e6*idd_b
let iref_ua = 1e6*iref

* the last closure of each switch against its input's rail crossing
let dva = v(vina) - v(rail)
let dvb = v(vinb) - v(rail)
let t_on_a = -1
let t_up_a = -1
let t_on_b = -1
let t_up_b = -1
meas tran t_on_a when v(xpa.gate)=0.9 fall=last from=$&t1 to=$&t2
meas tran t_on_b when v(xpb.gate)=0.9 fall=last from=$&t1 to=$&t2
if t_on_a lt 0 | t_on_b lt 0
  echo "path: a switch did not close in the window"
  quit 1
end
let w_a = t_on_a - 40e-9
let w_b = t_on_b - 40e-9
meas tran t_up_a when dva=0 rise=last from=$&w_a to=$&t_on_a
meas tran t_up_b when dvb=0 rise=last from=$&w_b to=$&t_on_b
if t_up_a lt 0 | t_up_b lt 0
  echo "path: no rail crossing before a closure"
  quit 1
end
let ton_a_ns = 1e9*(t_on_a - t_up_a)
let ton_b_ns = 1e9*(t_on_b - t_up_b)
meas tran peak_a max i(vsa) from=$&t1 to=$&t2
meas tran peak_b max i(vsb) from=$&t1 to=$&t2
let peak_a_ma = 1e3*peak_a
let peak_b_ma = 1e3*peak_b
echo "rail_v = $&rail_v"
echo "pce_pct = $&pce_pct"
echo "idd_a_ua = $&idd_a_ua"
echo "idd_b_ua = $&idd_b_ua"
echo "iref_ua = $&iref_ua"
echo "ton_a_ns = $&ton_a_ns"
echo "ton_b_ns = $&ton_b_ns"
echo "peak_a_ma = $&peak_a_ma"
echo "peak_b_ma = $&peak_b_ma"
.endc
.end
