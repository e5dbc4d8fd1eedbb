* start-up search logic: kaolect_cal through d_cosim, with kit cells at its pins

.subckt cal_logic vlogic vss clk rst_n reversed code_a3 code_a2 code_a1 code_a0
+ code_b3 code_b2 code_b1 code_b0 side sample_en done

* input pins
* Every input is received by a kit buffer on vlogic, so the driving stage sees a
* real thin-oxide gate and the bridge sees a full logic swing.
xr_clk clk_r clk vlogic vss sg13g2_buf_1
xr_rst_n rst_n_r rst_n vlogic vss sg13g2_buf_1
xr_reversed reversed_r reversed vlogic vss sg13g2_buf_1
ain [clk_r rst_n_r reversed_r] [dclk drst_n dreversed] cal_in

* logic
* Vector bits are listed most significant first: din = {reversed, rst_n, clk},
* dout = {gated clock, done, sample_en, side, code_b[3:0], code_a[3:0]}.
acal [dreversed drst_n dclk]
+ [dgclk ddone dsample_en dside dcode_b3 dcode_b2 dcode_b1 dcode_b0
+ dcode_a3 dcode_a2 dcode_a1 dcode_a0] cal_core

* output pins
aout [dcode_a3 dcode_a2 dcode_a1 dcode_a0 dcode_b3 dcode_b2 dcode_b1 dcode_b0
+ dside dsample_en ddone dgclk]
+ [code_a3_d code_a2_d code_a1_d code_a0_d code_b3_d code_b2_d code_b1_d code_b0_d
+ side_d sample_en_d done_d gclk_d] cal_out
xb_code_a3 code_a3 code_a3_d vlogic vss sg13g2_buf_1
xb_code_a2 code_a2 code_a2_d vlogic vss sg13g2_buf_1
xb_code_a1 code_a1 code_a1_d vlogic vss sg13g2_buf_1
xb_code_a0 code_a0 code_a0_d vlogic vss sg13g2_buf_1
xb_code_b3 code_b3 code_b3_d vlogic vss sg13g2_buf_1
xb_code_b2 code_b2 code_b2_d vlogic vss sg13g2_buf_1
xb_code_b1 code_b1 code_b1_d vlogic vss sg13g2_buf_1
xb_code_b0 code_b0 code_b0_d vlogic vss sg13g2_buf_1
xb_side side side_d vlogic vss sg13g2_buf_1
xb_sample_en sample_en sample_en_d vlogic vss sg13g2_buf_1
xb_done done done_d vlogic vss sg13g2_buf_1
xcw_code_a3 code_a3 vss cparasitic c=4f
xcw_code_a2 code_a2 vss cparasitic c=4f
xcw_code_a1 code_a1 vss cparasitic c=4f
xcw_code_a0 code_a0 vss cparasitic c=4f
xcw_code_b3 code_b3 vss cparasitic c=4f
xcw_code_b2 code_b2 vss cparasitic c=4f
xcw_code_b1 code_b1 vss cparasitic c=4f
xcw_code_b0 code_b0 vss cparasitic c=4f
xcw_side side vss cparasitic c=4f
xcw_sample_en sample_en vss cparasitic c=4f
xcw_done done vss cparasitic c=4f

* core supply load
* Four buffers with 50 fF each switch about 220 fF a cycle from the gated clock,
* which stands for the clock pins and internal energy of the 24 flops and their
* clock net. The load stops with the gated clock once done is set.
xk1 gclk1 gclk_d vlogic vss sg13g2_buf_1
xk2 gclk2 gclk1 vlogic vss sg13g2_buf_1
xk3 gclk3 gclk2 vlogic vss sg13g2_buf_1
xk4 gclk4 gclk3 vlogic vss sg13g2_buf_1
xck1 gclk1 vss cparasitic c=50f
xck2 gclk2 vss cparasitic c=50f
xck3 gclk3 vss cparasitic c=50f
xck4 gclk4 vss cparasitic c=50f

* bridges
* XSPICE defaults every delay and edge to 1 ns, so each is set. The core delay
* stands for a kit flop's clock-to-output time at 1.2 V.
.model cal_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model cal_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+ t_rise=100p t_fall=100p
.model cal_core d_cosim simulation="$ROOT/build/kaolect_cal_cosim.so" delay=200p

.ends cal_logic
