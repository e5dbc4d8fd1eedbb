* a made-up extraction: a two-finger device drawn with its drain strip shared,
* one finger of it entered with source and drain the other way round, and a
* lone device beside it
.subckt pair a b g vss
X0 a g b vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X2 a g vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Cw0 a vss 1e-15
.ends pair
