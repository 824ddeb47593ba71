* convert: whole ADC with its co-simulated logic converting four DC points
.include $ROOT/spice/sar_adc.spice

.param vd0=0.95 vd1=-0.95 vd2=0.3127 vd3=-0.0411
.param tclk=15.625n t0=39.0625n tconv=250n

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref 10
ibias 0 ibias 2u

* input, 200 ohm a side, stepped while the previous conversion decides its bits
vinp vinp_src 0 pwl(0 {0.5+vd0/2} {t0+1*tconv-150n} {0.5+vd0/2} {t0+1*tconv-149n} {0.5+vd1/2}
+ {t0+2*tconv-150n} {0.5+vd1/2} {t0+2*tconv-149n} {0.5+vd2/2}
+ {t0+3*tconv-150n} {0.5+vd2/2} {t0+3*tconv-149n} {0.5+vd3/2})
vinn vinn_src 0 pwl(0 {0.5-vd0/2} {t0+1*tconv-150n} {0.5-vd0/2} {t0+1*tconv-149n} {0.5-vd1/2}
+ {t0+2*tconv-150n} {0.5-vd1/2} {t0+2*tconv-149n} {0.5-vd2/2}
+ {t0+3*tconv-150n} {0.5-vd2/2} {t0+3*tconv-149n} {0.5-vd3/2})
rinp vinp_src vinp 200
rinn vinn_src vinn 200

* clock, reset released before the second edge, power-down low
vclk clk_src 0 pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
rrst rst_src rst_n 50
vpd pd_src 0 0
rpd pd_src pd 50

xadc vdda vddd vref 0 vinp vinn ibias clk rst_n pd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy sar_adc

* output code, for the bench only
bcode code 0 v=(v(dout9)>{vdd/2})*512+(v(dout8)>{vdd/2})*256+(v(dout7)>{vdd/2})*128+(v(dout6)>{vdd/2})*64
+ +(v(dout5)>{vdd/2})*32+(v(dout4)>{vdd/2})*16+(v(dout3)>{vdd/2})*8+(v(dout2)>{vdd/2})*4
+ +(v(dout1)>{vdd/2})*2+(v(dout0)>{vdd/2})

* The step limit of 100 ps keeps the run near a minute a conversion; edges still get their own steps.
.tran 100p {t0+4*tconv+10n}

* codes, read as DRDY falls, against the ideal transfer code = floor((vd*1024/vref + 1023)/2)
.meas tran code0 find v(code) when v(drdy)={vdd/2} fall=1
.meas tran code1 find v(code) when v(drdy)={vdd/2} fall=2
.meas tran code2 find v(code) when v(drdy)={vdd/2} fall=3
.meas tran code3 find v(code) when v(drdy)={vdd/2} fall=4
.meas tran err0 param='abs(code0+0.5-(vd0*1024/vref+1023)/2)'
.meas tran err1 param='abs(code1+0.5-(vd1*1024/vref+1023)/2)'
.meas tran err2 param='abs(code2+0.5-(vd2*1024/vref+1023)/2)'
.meas tran err3 param='abs(code3+0.5-(vd3*1024/vref+1023)/2)'
.meas tran code_error_lsb param='max(max(err0,err1),max(err2,err3))'

* top nodes over the four conversions, design-review findings 1 and 2
.meas tran lsbp_min min v(xadc.xcdac.lsbp) from={t0} to={t0+4*tconv}
.meas tran lsbp_max max v(xadc.xcdac.lsbp) from={t0} to={t0+4*tconv}
.meas tran lsbn_min min v(xadc.xcdac.lsbn) from={t0} to={t0+4*tconv}
.meas tran lsbn_max max v(xadc.xcdac.lsbn) from={t0} to={t0+4*tconv}
.meas tran topp_min min v(xadc.topp) from={t0} to={t0+4*tconv}
.meas tran topn_min min v(xadc.topn) from={t0} to={t0+4*tconv}

* top switch off to the first driver edge, design-review finding 6
.meas tran t_open when v(xadc.ts)={vdd/2} fall=1 td={t0+tconv}
.meas tran t_drive when v(xadc.hold)={vdd/2} rise=1 td={t0+tconv}
.meas tran drive_gap_ns param='(t_drive-t_open)*1e9'
.end
