* a made-up extraction: a two-finger device drawn with its drain strip shared,
* one finger of it entered with source and drain the other way round, and a
* lone device beside it
.subckt pair a b g vss
Cw0 a vss 1e-15
.ends pair
