* whole-ADC fixture: the macro with its co-simulated logic, and a code readout
* A deck that includes it drives vinp_src, vinn_src, clk_src, rst_src and pd_src.
.include $ROOT/benches/supply_fixture.inc

xadc vdda vddd vref 0 vinp vinn ibias clk rst_n pd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy sar_adc

* output code, for the bench only
bcode code 0 v=(v(dout9)>{vdd/2})*512+(v(dout8)>{vdd/2})*256+(v(dout7)>{vdd/2})*128+(v(dout6)>{vdd/2})*64
+ +(v(dout5)>{vdd/2})*32+(v(dout4)>{vdd/2})*16+(v(dout3)>{vdd/2})*8+(v(dout2)>{vdd/2})*4
+ +(v(dout1)>{vdd/2})*2+(v(dout0)>{vdd/2})
