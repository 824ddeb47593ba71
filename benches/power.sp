* power: analog and reference power of the whole ADC converting at 4 MS/s
.include $ROOT/benches/adc_fixture.inc

.param tclk=15.625n t0=39.0625n tconv=250n vd=0.3127 tstop={t0+2*tconv+1n}
.csparam tstop={tstop}

vinp vinp_src 0 {0.5+vd/2}
vinn vinn_src 0 {0.5-vd/2}
vclk clk_src 0 pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
vpd pd_src 0 0

.tran 100p {tstop}

* the second frame, track to DRDY, at the sources
.meas tran idda avg i(vdda) from={t0+tconv} to={t0+2*tconv}
.meas tran iref avg i(vrefs) from={t0+tconv} to={t0+2*tconv}
.meas tran iddd avg i(vddd) from={t0+tconv} to={t0+2*tconv}
.meas tran power_uw param='-(idda*vdd+iref*vref)*1e6'
.meas tran vref_uw param='-iref*vref*1e6'
.meas tran logic_io_uw param='-iddd*vdd*1e6'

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
