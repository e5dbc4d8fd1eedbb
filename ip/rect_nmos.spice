* cross-coupled low-side pair of the full-wave rectifier
.subckt rect_nmos vinp vinn vss
* 60 um each: about 35 ohm at a 2.1 V gate, a fifth of the loop resistance
xm1 vinp vinn vss vss sg13_hv_nmos w=60u l=0.45u ng=12 as=9.6p ad=10.8p ps=54.6u pd=62.2u
xm2 vinn vinp vss vss sg13_hv_nmos w=60u l=0.45u ng=12 as=9.6p ad=10.8p ps=54.6u pd=62.2u
* estimated wire load
xcw_vinp vinp vss cparasitic c=20f
xcw_vinn vinn vss cparasitic c=20f
.ends rect_nmos
