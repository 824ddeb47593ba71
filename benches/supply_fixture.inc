* supplies, reference, bias and source impedances of the whole-ADC benches
* A deck that includes it drives vinp_src, vinn_src, clk_src, rst_src and pd_src.
.include $ROOT/spice/sar_adc.spice

* Whole-ADC runs use reltol 1e-3. A two-conversion run at tt gave the same code as at 1e-4 in 64 s
* instead of 98 s.
.options reltol=1e-3

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref 10

* 2 uA bias from a bench PMOS mirror, which runs out of headroom when the pin opens
vbench vbench 0 {vdd}
ibias_ref bias_gate 0 2u
xbias_d bias_gate bias_gate vbench vbench sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_o ibias bias_gate vbench vbench sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

rinp vinp_src vinp 200
rinn vinn_src vinn 200
rclk clk_src clk 50
rrst rst_src rst_n 50
rpd pd_src pd 50
