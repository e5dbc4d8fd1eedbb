* shift_down: rail-level input to vlogic, also the clock slicer on vinp
* off high stops the input stage and holds out low, so the slicer draws no
* current once the search is done; tie off to vss where the bit always runs

.subckt shift_down vlogic vss in out off
xin_p mid in vlogic vlogic sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; long, so crossover current stays low on slow edges
xin_n mid in foot vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; as xin_p, small load on vinp
xen_n foot onb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; footer, three times xin_n so the trip point barely moves
xen_p mid onb vlogic vlogic sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; holds mid high while off
xoff_p onb off vlogic vlogic sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum
xoff_n onb off vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum
xout_p out mid vlogic vlogic sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u ; about 5 ff of kit inputs
xout_n out mid vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; minimum
xcw_in in vss cparasitic c=4f ; estimated wire load
xcw_out out vss cparasitic c=4f ; estimated wire load
.ends shift_down
