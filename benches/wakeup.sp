* wakeup: a +FS conversion, power-down, release early and late in a clock period
.include $ROOT/benches/adc_fixture.inc

.param tclk=15.625n t0=39.0625n tconv=250n vd=0.95
* first power-down right after the second conversion, released 0.5 ns after a rising edge
.param tpd1={t0+2*tconv+40n} trel1={tclk/2+ceil((tpd1+2u-tclk/2)/tclk)*tclk+0.5n}
* second one, 1 us long, released 0.5 ns before a rising edge
.param tpd2={trel1+1.2u} trel2={tclk/2+ceil((tpd2+1u-tclk/2)/tclk)*tclk-0.5n}

vinp vinp_src 0 {0.5+vd/2}
vinn vinn_src 0 {0.5-vd/2}
vclk clk_src 0 pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
vpd pd_src 0 pwl(0 0 {tpd1} 0 {tpd1+0.2n} {vdd} {trel1} {vdd} {trel1+0.2n} 0
+ {tpd2} 0 {tpd2+0.2n} {vdd} {trel2} {vdd} {trel2+0.2n} 0)

* A 250 ps step limit keeps the 5.6 us run short; the reference code comes from the same run.
.tran 100p {trel2+1.1u} 0 250p

* steady state (the first conversion after reset is a warm-up), then the first four conversions after each release
.meas tran code_ref find v(code) when v(drdy)={vdd/2} fall=2
.meas tran early1 find v(code) when v(drdy)={vdd/2} fall=1 td={trel1}
.meas tran early2 find v(code) when v(drdy)={vdd/2} fall=2 td={trel1}
.meas tran early3 find v(code) when v(drdy)={vdd/2} fall=3 td={trel1}
.meas tran early4 find v(code) when v(drdy)={vdd/2} fall=4 td={trel1}
.meas tran tearly1 when v(drdy)={vdd/2} rise=1 td={trel1}
.meas tran tearly2 when v(drdy)={vdd/2} rise=2 td={trel1}
.meas tran tearly3 when v(drdy)={vdd/2} rise=3 td={trel1}
.meas tran tearly4 when v(drdy)={vdd/2} rise=4 td={trel1}
.meas tran late1 find v(code) when v(drdy)={vdd/2} fall=1 td={trel2}
.meas tran late2 find v(code) when v(drdy)={vdd/2} fall=2 td={trel2}
.meas tran late3 find v(code) when v(drdy)={vdd/2} fall=3 td={trel2}
.meas tran late4 find v(code) when v(drdy)={vdd/2} fall=4 td={trel2}
.meas tran tlate1 when v(drdy)={vdd/2} rise=1 td={trel2}
.meas tran tlate2 when v(drdy)={vdd/2} rise=2 td={trel2}
.meas tran tlate3 when v(drdy)={vdd/2} rise=3 td={trel2}
.meas tran tlate4 when v(drdy)={vdd/2} rise=4 td={trel2}

* time from release to the DRDY of the first conversion from which every later one is within 1 LSB,
* worse of the two phases; none within 1 LSB counts as 10 us
.meas tran ok_early4 param='abs(early4-code_ref)<=1'
.meas tran ok_early3 param='ok_early4*(abs(early3-code_ref)<=1)'
.meas tran ok_early2 param='ok_early3*(abs(early2-code_ref)<=1)'
.meas tran ok_early1 param='ok_early2*(abs(early1-code_ref)<=1)'
.meas tran ok_late4 param='abs(late4-code_ref)<=1'
.meas tran ok_late3 param='ok_late4*(abs(late3-code_ref)<=1)'
.meas tran ok_late2 param='ok_late3*(abs(late2-code_ref)<=1)'
.meas tran ok_late1 param='ok_late2*(abs(late1-code_ref)<=1)'
.meas tran wake_early param='1e6*(ok_early1 ? tearly1-trel1 : ok_early2 ? tearly2-trel1 : ok_early3 ? tearly3-trel1 : ok_early4 ? tearly4-trel1 : 10e-6)'
.meas tran wake_late param='1e6*(ok_late1 ? tlate1-trel2 : ok_late2 ? tlate2-trel2 : ok_late3 ? tlate3-trel2 : ok_late4 ? tlate4-trel2 : 10e-6)'
.meas tran wakeup_us param='max(wake_early,wake_late)'

* node minima while entering power-down, design-review finding 3
.meas tran topp_min_pd min v(xadc.topp) from={tpd1} to={tpd1+100n}
.meas tran vcm_min_pd min v(xadc.vcm) from={tpd1} to={trel1+1u}
.end
