* powerdown: supply current with PD raised and the clock stopped right after a +FS conversion
.include $ROOT/benches/adc_fixture.inc

.param tclk=15.625n t0=39.0625n tconv=250n vd=0.95
.param tpd={t0+tconv+40n} tstop={tpd+2.5u}
.csparam tstop={tstop}

vinp vinp_src 0 {0.5+vd/2}
vinn vinn_src 0 {0.5-vd/2}

* The clock stops in its low phase at the moment PD rises, as a microcontroller gates it.
vclkgen clk_run 0 pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
bclk clk_src 0 v=v(clk_run)*(time<tpd)
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
vpd pd_src 0 pwl(0 0 {tpd} 0 {tpd+0.2n} {vdd})

.tran 1n {tstop}

* current from VDDA and VREF, once the charge left on the array has settled
.meas tran idda avg i(vdda) from={tpd+2u} to={tpd+2.5u}
.meas tran iref avg i(vrefs) from={tpd+2u} to={tpd+2.5u}
.meas tran current_ua param='-(idda+iref)*1e6'
.meas tran vcm_end find v(xadc.xcore.vcm) at={tpd+2.4u}
.meas tran topp_min min v(xadc.xcore.topp) from={tpd} to={tpd+100n}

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
