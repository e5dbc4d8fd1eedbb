* kaolect top level: active rectifier with start-up trim, logic outside
.subckt kaolect vinp vinn vout vdd vss vlogic clk rst_n reversed
+ code_a3 code_a2 code_a1 code_a0 code_b3 code_b2 code_b1 code_b0 side sample_en done

* power stage
xn vinp vinn vss rect_nmos
xpa vinp vout vdd vss ibias_a ready ca3 ca2 ca1 ca0 toff_a path
xpb vinn vout vdd vss ibias_b ready cb3 cb2 cb1 cb0 toff_b path

* bias, power-on and logic supply
xref vdd vss ibias_a ibias_b ibias_l ibias_p ibias_s vref ready bias_ref
xpor vdd vss ibias_p vlogic por_n por
xsup vdd vss vref ibias_s vlogic logic_supply

* decision latch
xlat vdd vss vinp vinn toff_a toff_b side_h sample_en_h ibias_l reversed_h latch

* logic to rail; every output is held low while por_n is low, which makes
* the power-on code zero
xua3 vdd vlogic vss code_a3 ca3 ca3b por_n shift_up
xua2 vdd vlogic vss code_a2 ca2 ca2b por_n shift_up
xua1 vdd vlogic vss code_a1 ca1 ca1b por_n shift_up
xua0 vdd vlogic vss code_a0 ca0 ca0b por_n shift_up
xub3 vdd vlogic vss code_b3 cb3 cb3b por_n shift_up
xub2 vdd vlogic vss code_b2 cb2 cb2b por_n shift_up
xub1 vdd vlogic vss code_b1 cb1 cb1b por_n shift_up
xub0 vdd vlogic vss code_b0 cb0 cb0b por_n shift_up
xus vdd vlogic vss side side_h side_hb por_n shift_up
xue vdd vlogic vss sample_en sample_en_h sample_en_hb por_n shift_up

* rail to logic; the clock slicer stops once the search is done
xdr vlogic vss reversed_h reversed vss shift_down
xdp vlogic vss por_n rst_n vss shift_down
xdc vlogic vss vinp clk done shift_down

* estimated wire loads
xcw_toff_a toff_a vss cparasitic c=8f
xcw_toff_b toff_b vss cparasitic c=8f
xcw_ready ready vss cparasitic c=10f
xcw_por_n por_n vss cparasitic c=10f
xcw_reversed_h reversed_h vss cparasitic c=4f
xcw_ibias_a ibias_a vss cparasitic c=5f
xcw_ibias_b ibias_b vss cparasitic c=5f
.ends kaolect
