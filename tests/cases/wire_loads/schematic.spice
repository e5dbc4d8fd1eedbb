* two inverters in a row, a stand-in for the path's schematic
.subckt path a y vdd vss
xi1 m a vdd vss path_inv
xi2 y m vdd vss path_inv
.ends path

.subckt path_inv y a vdd vss
xn y a vss vss sg13_hv_nmos w=1u l=0.45u
xp y a vdd vdd sg13_hv_pmos w=2u l=0.4u
.ends path_inv
