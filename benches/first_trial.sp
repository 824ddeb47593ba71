* first_trial: charge lost from the top nodes during the first trial at VinP = 1.0 V, VinN = 0
.include $ROOT/benches/adc_fixture.inc

.param tclk=15.625n t0=39.0625n tconv=250n
* top node capacitance of one side, for the charge
.param ctop=5.8p

vinp vinp_src 0 1.0
vinn vinn_src 0 0
vclk clk_src 0 pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
vpd pd_src 0 0

.tran 100p {t0+2*tconv+10n}

* second conversion, after a warm-up at the same input
* The trial starts at the falling edge of cycle 4; the window ends before the strobe's kickback.
.param ttrial={t0+tconv+4*tclk+tclk/2}
.meas tran vp_start find v(xadc.topp) at={ttrial+2.5n}
.meas tran vp_end find v(xadc.topp) at={ttrial+7.5n}
.meas tran vn_start find v(xadc.topn) at={ttrial+2.5n}
.meas tran vn_end find v(xadc.topn) at={ttrial+7.5n}
* charge lost over a whole 15.6 ns trial, scaled from the 5 ns window
.meas tran charge_lost_p_fc param='(vp_start-vp_end)*ctop*1e15*15.625/5'
.meas tran charge_lost_n_fc param='(vn_start-vn_end)*ctop*1e15*15.625/5'
.meas tran charge_lost_lsb param='max(abs(charge_lost_p_fc),abs(charge_lost_n_fc))*1e-15/ctop/1.953e-3/0.83'
.meas tran topp_trial find v(xadc.topp) at={ttrial+7.5n}
.meas tran code find v(code) when v(drdy)={vdd/2} fall=2
.end
