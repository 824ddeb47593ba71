* convert: whole ADC with its co-simulated logic converting DC points, the last three in steady running
.include $ROOT/benches/adc_fixture.inc

.param vd0=0.95 vd1=-0.95 vd2=0.3127 vd3=-0.0411 vd4=0.95 vd5=-0.95 vd6=0
.param tclk=15.625n t0=39.0625n tconv=250n tstop={t0+9*tconv+10n}
.csparam tstop={tstop}

* input, 200 ohm a side, stepped while the previous conversion decides its bits
* The two warm-up frames after reset, one tracking and one converting, see mid-scale. The first four
* points follow them, and the input moves by up to 1.9 V from frame to frame. The last three are read
* after 1.5 us of running.
vinp vinp_src 0 pwl(0 0.5
+ {t0+2*tconv-150n} 0.5 {t0+2*tconv-149n} {0.5+vd0/2}
+ {t0+3*tconv-150n} {0.5+vd0/2} {t0+3*tconv-149n} {0.5+vd1/2}
+ {t0+4*tconv-150n} {0.5+vd1/2} {t0+4*tconv-149n} {0.5+vd2/2}
+ {t0+5*tconv-150n} {0.5+vd2/2} {t0+5*tconv-149n} {0.5+vd3/2}
+ {t0+6*tconv-150n} {0.5+vd3/2} {t0+6*tconv-149n} {0.5+vd4/2}
+ {t0+7*tconv-150n} {0.5+vd4/2} {t0+7*tconv-149n} {0.5+vd5/2}
+ {t0+8*tconv-150n} {0.5+vd5/2} {t0+8*tconv-149n} {0.5+vd6/2})
vinn vinn_src 0 pwl(0 0.5
+ {t0+2*tconv-150n} 0.5 {t0+2*tconv-149n} {0.5-vd0/2}
+ {t0+3*tconv-150n} {0.5-vd0/2} {t0+3*tconv-149n} {0.5-vd1/2}
+ {t0+4*tconv-150n} {0.5-vd1/2} {t0+4*tconv-149n} {0.5-vd2/2}
+ {t0+5*tconv-150n} {0.5-vd2/2} {t0+5*tconv-149n} {0.5-vd3/2}
+ {t0+6*tconv-150n} {0.5-vd3/2} {t0+6*tconv-149n} {0.5-vd4/2}
+ {t0+7*tconv-150n} {0.5-vd4/2} {t0+7*tconv-149n} {0.5-vd5/2}
+ {t0+8*tconv-150n} {0.5-vd5/2} {t0+8*tconv-149n} {0.5-vd6/2})

* clock, reset released before the second edge, power-down low
vclk clk_src 0 pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
vpd pd_src 0 0

* A 200 ps step limit reads the same codes as 100 ps for less CPU; edges still get their own steps.
.tran 200p {tstop}

* codes, read as DRDY falls (the warm-up frames raise none), against the transfer that the
* transistors follow, code = floor(p - 0.5) with p = (vd/vref + 1)*512, whose code centres sit at p - 1
.meas tran code0 find v(code) when v(drdy)={vdd/2} fall=1
.meas tran code1 find v(code) when v(drdy)={vdd/2} fall=2
.meas tran code2 find v(code) when v(drdy)={vdd/2} fall=3
.meas tran code3 find v(code) when v(drdy)={vdd/2} fall=4
.meas tran code4 find v(code) when v(drdy)={vdd/2} fall=5
.meas tran code5 find v(code) when v(drdy)={vdd/2} fall=6
.meas tran code6 find v(code) when v(drdy)={vdd/2} fall=7
.meas tran err0 param='abs(code0+0.5-(vd0*1024/vref+1023)/2)'
.meas tran err1 param='abs(code1+0.5-(vd1*1024/vref+1023)/2)'
.meas tran err2 param='abs(code2+0.5-(vd2*1024/vref+1023)/2)'
.meas tran err3 param='abs(code3+0.5-(vd3*1024/vref+1023)/2)'
.meas tran err4 param='abs(code4+0.5-(vd4*1024/vref+1023)/2)'
.meas tran err5 param='abs(code5+0.5-(vd5*1024/vref+1023)/2)'
.meas tran err6 param='abs(code6+0.5-(vd6*1024/vref+1023)/2)'
.meas tran code_error_lsb param='max(max(max(max(max(max(err0,err1),err2),err3),err4),err5),err6)'

* the same inputs just after reset and in steady running
.meas tran steady_shift_lsb param='max(abs(code4-code0),abs(code5-code1))'

* top nodes over the measured conversions, design-review findings 1 and 2
.meas tran lsbp_min min v(xadc.xcore.xcdac.lsbp) from={t0+2*tconv} to={t0+9*tconv}
.meas tran lsbp_max max v(xadc.xcore.xcdac.lsbp) from={t0+2*tconv} to={t0+9*tconv}
.meas tran lsbn_min min v(xadc.xcore.xcdac.lsbn) from={t0+2*tconv} to={t0+9*tconv}
.meas tran lsbn_max max v(xadc.xcore.xcdac.lsbn) from={t0+2*tconv} to={t0+9*tconv}
.meas tran topp_min min v(xadc.xcore.topp) from={t0+2*tconv} to={t0+9*tconv}
.meas tran topn_min min v(xadc.xcore.topn) from={t0+2*tconv} to={t0+9*tconv}

* top switch off to the first driver edge, design-review finding 6
.meas tran t_open when v(xadc.xcore.ts)={vdd/2} fall=1 td={t0+2*tconv}
.meas tran t_drive when v(xadc.xcore.hold)={vdd/2} rise=1 td={t0+2*tconv}
.meas tran drive_gap_ns param='(t_drive-t_open)*1e9'

.control
run

* the transient must reach its stop time
* A run that stops early prints no measures after the stop, or keeps their last values in a script.
let reached = time[length(time) - 1]
if reached lt tstop - 1p
  echo "error: the transient stopped at $&reached s, short of its stop time of $&tstop s"
  quit 1
end

* Quit here, because ngspice in batch mode would run the netlist's .tran again for its .meas lines.
quit 0
.endc
.end
