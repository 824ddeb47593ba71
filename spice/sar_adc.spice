* sar_adc: top level with the co-simulated logic, its standard-cell interface and estimated wiring

* logic interface on VDDD
* Input buffers, the array decode and the output buffers between the logic and the analog blocks.
* The N array takes the complement of the code only while the lift is up, so every LSB plate
* sits at VSS while tracking and every plate goes to VSS in idle. Its MSB PMOS gate also
* takes en, so that releasing en alone floats both arrays without a race.
.subckt sar_io vddd vss clk_pin rst_pin pd_pin outp
+ clk_in rst_in pd_in cmp_in
+ sample_l idle_b strobe_l sleep_l en_b dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 lift
+ sample idle strobe sleep
+ pgp9 pgp8 pgp7 pgp6 pgp5 ngp9 ngp8 ngp7 ngp6 ngp5 gp4 gp3 gp2 gp1 gp0
+ pgn9 pgn8 pgn7 pgn6 pgn5 ngn9 ngn8 ngn7 ngn6 ngn5 gn4 gn3 gn2 gn1 gn0
+ glift hold

xclk clk_in clk_pin vddd vss sg13g2_buf_2
xrst rst_in rst_pin vddd vss sg13g2_buf_1
xpd pd_in pd_pin vddd vss sg13g2_buf_1
xcmp cmp_in outp vddd vss sg13g2_buf_1

xsample sample sample_l vddd vss sg13g2_buf_1
xidle idle idle_b vddd vss sg13g2_inv_1
xstrobe strobe strobe_l vddd vss sg13g2_buf_2
xsleep sleep sleep_l vddd vss sg13g2_buf_1
xen en en_b vddd vss sg13g2_inv_1

* MSB split-gate drives
xpgp9 pgp9 en dac9 vddd vss sg13g2_nand2_1
xngp9 ngp9 dac9 en vddd vss sg13g2_nor2b_1
xpgn9 pgn9 dac9 lift en vddd vss sg13g2_nand3b_1
xngn9 ngn9 en pgn9 vddd vss sg13g2_and2_1
xpgp8 pgp8 en dac8 vddd vss sg13g2_nand2_1
xngp8 ngp8 dac8 en vddd vss sg13g2_nor2b_1
xpgn8 pgn8 dac8 lift en vddd vss sg13g2_nand3b_1
xngn8 ngn8 en pgn8 vddd vss sg13g2_and2_1
xpgp7 pgp7 en dac7 vddd vss sg13g2_nand2_1
xngp7 ngp7 dac7 en vddd vss sg13g2_nor2b_1
xpgn7 pgn7 dac7 lift en vddd vss sg13g2_nand3b_1
xngn7 ngn7 en pgn7 vddd vss sg13g2_and2_1
xpgp6 pgp6 en dac6 vddd vss sg13g2_nand2_1
xngp6 ngp6 dac6 en vddd vss sg13g2_nor2b_1
xpgn6 pgn6 dac6 lift en vddd vss sg13g2_nand3b_1
xngn6 ngn6 en pgn6 vddd vss sg13g2_and2_1
xpgp5 pgp5 en dac5 vddd vss sg13g2_nand2_1
xngp5 ngp5 dac5 en vddd vss sg13g2_nor2b_1
xpgn5 pgn5 dac5 lift en vddd vss sg13g2_nand3b_1
xngn5 ngn5 en pgn5 vddd vss sg13g2_and2_1

* LSB inverter inputs
xgp4 gp4 dac4 vddd vss sg13g2_inv_1
xgn4 gn4 dac4 lift vddd vss sg13g2_nand2b_1
xgp3 gp3 dac3 vddd vss sg13g2_inv_1
xgn3 gn3 dac3 lift vddd vss sg13g2_nand2b_1
xgp2 gp2 dac2 vddd vss sg13g2_inv_1
xgn2 gn2 dac2 lift vddd vss sg13g2_nand2b_1
xgp1 gp1 dac1 vddd vss sg13g2_inv_1
xgn1 gn1 dac1 lift vddd vss sg13g2_nand2b_1
xgp0 gp0 dac0 vddd vss sg13g2_inv_1
xgn0 gn0 dac0 lift vddd vss sg13g2_nand2b_1

xglift glift lift vddd vss sg13g2_inv_1
xhold hold en vddd vss sg13g2_buf_1
.ends sar_io

* analog core with its logic interface, driven by the logic's outputs
.subckt sar_core vdda vddd vref vss vinp vinn ibias clk rst_n pd
+ clk_in rst_in pd_in cmp_in
+ sample_l idle_b strobe_l sleep_l en_b lift dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0

xio vddd vss clk rst_n pd outp clk_in rst_in pd_in cmp_in
+ sample_l idle_b strobe_l sleep_l en_b dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 lift
+ sample idle strobe sleep
+ pgp9 pgp8 pgp7 pgp6 pgp5 ngp9 ngp8 ngp7 ngp6 ngp5 gp4 gp3 gp2 gp1 gp0
+ pgn9 pgn8 pgn7 pgn6 pgn5 ngn9 ngn8 ngn7 ngn6 ngn5 gn4 gn3 gn2 gn1 gn0
+ glift hold sar_io

* analog blocks
xpg vdda vss sample idle strobe ts trk cclk phase_gen
xbsp vdda vss vinp trk p9 p8 p7 p6 p5 ps bootstrap
xbsn vdda vss vinn trk n9 n8 n7 n6 n5 ns bootstrap
xcdac vref vss vcm ts topp topn
+ p9 p8 p7 p6 p5 ps n9 n8 n7 n6 n5 ns
+ pgp9 pgp8 pgp7 pgp6 pgp5 ngp9 ngp8 ngp7 ngp6 ngp5 gp4 gp3 gp2 gp1 gp0
+ pgn9 pgn8 pgn7 pgn6 pgn5 ngn9 ngn8 ngn7 ngn6 ngn5 gn4 gn3 gn2 gn1 gn0
+ glift hold cdac
xcmp vdda vss topp topn cclk outp outn cbias comparator
xvcm vdda vss vref ibias sleep vcm cbias vcm_gen
xdecap vref vss vref_decap

* estimated wiring
cw_vcm vcm vss 30f
cw_topp topp vss 8f
cw_topn topn vss 8f
cw_ts ts vss 25f
cw_trk trk vss 25f
cw_cclk cclk vss 10f
cw_p9 p9 vss 10f
cw_p8 p8 vss 8f
cw_p7 p7 vss 6f
cw_p6 p6 vss 5f
cw_p5 p5 vss 5f
cw_ps ps vss 5f
cw_n9 n9 vss 10f
cw_n8 n8 vss 8f
cw_n7 n7 vss 6f
cw_n6 n6 vss 5f
cw_n5 n5 vss 5f
cw_ns ns vss 5f
cw_outp outp vss 5f
* outn is a pin of the comparator like outp and gets the same estimate, although nothing takes it.
* Bare, it was pushed to 1.17 V by outp's rising edge at every decision (ss_cold).
cw_outn outn vss 5f
.ends sar_core

.subckt sar_adc vdda vddd vref vss vinp vinn ibias clk rst_n pd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy

* logic, co-simulated
* Verilator runs the SystemVerilog through d_cosim. Bridges switch at mid-supply with 10 ps
* of delay, and the model's own output delay stands for a clock-to-output time.
abridge_in [clk_in rst_in pd_in cmp_in] [dclk drst dpd dcmp] bridge_in
adut [dclk drst dpd dcmp]
+ [dsample didle dstrobe dsleep den dlift dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+  dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 ddrdy] sar_cosim
abridge_out [dsample didle dstrobe dsleep den dlift dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+  dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 ddrdy]
+ [sample_l idle_b strobe_l sleep_l en_b lift dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy] bridge_out
.model sar_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=100p
.model bridge_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

xcore vdda vddd vref vss vinp vinn ibias clk rst_n pd
+ clk_in rst_in pd_in cmp_in
+ sample_l idle_b strobe_l sleep_l en_b lift dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 sar_core

* the decision's route to the logic and its input flop, which the bridge does not load
cw_cmp_in cmp_in vss 5f
.ends sar_adc
