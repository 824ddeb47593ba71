* dc16 point: two conversions of one DC input after the tracking frame, vd set by benches/dc16.py
.include $ROOT/benches/adc_fixture.inc

.param tclk=15.625n t0=39.0625n tconv=250n tstop={t0+3*tconv+10n}
.csparam tstop={tstop}

vinp vinp_src 0 {0.5+vd/2}
vinn vinn_src 0 {0.5-vd/2}

vclk clk_src 0 pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
vpd pd_src 0 0

* A 200 ps step limit reads the same code and top minima within 0.1 mV as 100 ps (ss_cold, +0.31 V)
* for 17 % less CPU; edges still get their own steps.
.tran 200p {tstop}

* the two warm-up frames raise no DRDY, so the one DRDY is the third frame's
.meas tran code find v(code) when v(drdy)={vdd/2} fall=1
.meas tran lsbp_min min v(xadc.xcore.xcdac.lsbp) from={t0+2*tconv} to={t0+3*tconv}
.meas tran lsbp_max max v(xadc.xcore.xcdac.lsbp) from={t0+2*tconv} to={t0+3*tconv}
.meas tran lsbn_min min v(xadc.xcore.xcdac.lsbn) from={t0+2*tconv} to={t0+3*tconv}
.meas tran lsbn_max max v(xadc.xcore.xcdac.lsbn) from={t0+2*tconv} to={t0+3*tconv}
.meas tran top_min min v(xadc.xcore.topp) from={t0+2*tconv} to={t0+3*tconv}
.meas tran topn_min min v(xadc.xcore.topn) from={t0+2*tconv} to={t0+3*tconv}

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
