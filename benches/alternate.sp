* alternate: whole ADC with its input swinging between +0.95 and -0.95 FS from frame to frame
.include $ROOT/benches/adc_fixture.inc

.param vd=0.95 tclk=15.625n t0=39.0625n tconv=250n tedge=1n tstop={t0+9*tconv+10n}
.csparam tstop={tstop}

* input, 200 ohm a side, stepped in the middle of each frame while it decides its bits
* Flagged frames 1 to 4 and 6 follow the other input, and frames 5 and 7 repeat the one before them.
*   frame  tracking  warm-up  1  2  3  4  5  6  7
*   input  +         +        -  +  -  +  +  -  -
.param tmid={t0+3*tconv/2}
vinp vinp_src 0 pwl(0 {0.5+vd/2}
+ {tmid+0*tconv} {0.5+vd/2} {tmid+0*tconv+tedge} {0.5-vd/2}
+ {tmid+1*tconv} {0.5-vd/2} {tmid+1*tconv+tedge} {0.5+vd/2}
+ {tmid+2*tconv} {0.5+vd/2} {tmid+2*tconv+tedge} {0.5-vd/2}
+ {tmid+3*tconv} {0.5-vd/2} {tmid+3*tconv+tedge} {0.5+vd/2}
+ {tmid+5*tconv} {0.5+vd/2} {tmid+5*tconv+tedge} {0.5-vd/2})
vinn vinn_src 0 pwl(0 {0.5-vd/2}
+ {tmid+0*tconv} {0.5-vd/2} {tmid+0*tconv+tedge} {0.5+vd/2}
+ {tmid+1*tconv} {0.5+vd/2} {tmid+1*tconv+tedge} {0.5-vd/2}
+ {tmid+2*tconv} {0.5-vd/2} {tmid+2*tconv+tedge} {0.5+vd/2}
+ {tmid+3*tconv} {0.5+vd/2} {tmid+3*tconv+tedge} {0.5-vd/2}
+ {tmid+5*tconv} {0.5-vd/2} {tmid+5*tconv+tedge} {0.5+vd/2})

* clock, reset released before the second edge, power-down low
vclk clk_src 0 pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
vpd pd_src 0 0

.tran 100p {tstop}

* codes of frames 1 to 7, read as DRDY falls (the warm-up frames raise none)
.meas tran code1 find v(code) when v(drdy)={vdd/2} fall=1
.meas tran code2 find v(code) when v(drdy)={vdd/2} fall=2
.meas tran code3 find v(code) when v(drdy)={vdd/2} fall=3
.meas tran code4 find v(code) when v(drdy)={vdd/2} fall=4
.meas tran code5 find v(code) when v(drdy)={vdd/2} fall=5
.meas tran code6 find v(code) when v(drdy)={vdd/2} fall=6
.meas tran code7 find v(code) when v(drdy)={vdd/2} fall=7

* each alternating code against the repeated one of the same input
.meas tran shift_positive param='max(abs(code2-code5),abs(code4-code5))'
.meas tran shift_negative param='max(max(abs(code1-code7),abs(code3-code7)),abs(code6-code7))'
.meas tran alternate_shift_lsb param='max(shift_positive,shift_negative)'

* the repeated codes against the transfer that the transistors follow, as in the convert bench
.meas tran error_positive param='abs(code5+0.5-(vd*1024/vref+1023)/2)'
.meas tran error_negative param='abs(code7+0.5-(-vd*1024/vref+1023)/2)'
.meas tran alternate_code_error_lsb param='max(error_positive,error_negative)'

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
