* a made-up extraction of the two inverters
.subckt path a y vdd vss
X0 m a vss vss sg13_hv_nmos w=1u l=0.45u
X1 m a vdd vdd sg13_hv_pmos w=2u l=0.4u
X2 y m vss vss sg13_hv_nmos w=1u l=0.45u
X3 y m vdd vdd sg13_hv_pmos w=2u l=0.4u
Cw0 m vss 2e-15
Cw1 m y 1e-15
Cw2 a vss 0.2e-15
Cw3 y vdd 0.26e-15
Cw4 vdd vss 5e-15
Cw5 xi1_x vss 0.4e-15
.ends path
