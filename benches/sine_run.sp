* sine_run: the whole ADC converting a coherent sine from reset and after a power-down, set up by benches/sine.py
.include $ROOT/benches/adc_fixture.inc

.param tclk=15.625n t0=39.0625n tconv=250n warmup=2
.param tpd={t0+(conversions+warmup)*tconv+20n}
.param frame_after={ceil((tpd+0.3u-t0+3*tclk)/tconv)}
.param trel={t0+frame_after*tconv-3*tclk+0.5n}
.param tstop={release ? t0+(frame_after+lead+warmup)*tconv+10n : t0+(conversions+warmup)*tconv+10n}
.csparam conversions={conversions+lead*release} tclk={tclk}
.csparam tstop={tstop}

* differential sine around 0.5 V, 200 ohm a side
vinp vinp_src 0 sin(0.5 {amplitude/2} {frequency} 0 0 {phase_deg})
vinn vinn_src 0 sin(0.5 {amplitude/2} {frequency} 0 0 {phase_deg+180})

* With release set, PD rises after the last conversion of the run from reset, for about 0.3 us. It
* falls just after a clock edge chosen so that the frames after it sample on the same grid as before.
vclk clk_src 0 pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
vpd pd_src 0 pwl(0 0 {tpd} 0 {tpd+0.2n} {vdd*release} {trel} {vdd*release} {trel+0.2n} 0)

* warm-up frames after reset and after the release, and one frame a flagged conversion
* 200 ps as in dc16, which read the same codes as 100 ps; edges still get their own steps
.tran 200p {tstop}

.control
save v(code) v(drdy) v(vdda) v(xadc.xcore.ts) v(xadc.xcore.vcm)
run

* the transient must reach its stop time
* A run that stops early prints no measures after the stop, or keeps their last values in a script.
let reached = time[length(time) - 1]
if reached lt tstop - 1p
  echo "error: the transient stopped at $&reached s, short of its stop time of $&tstop s"
  quit 1
end

let half = v(vdda)[0]/2

* Each flagged code with its own sampling instant, the opening of the top switches eleven cycles
* before its DRDY. Idle also closes them, so counting openings from the start would not do.
let k = 1
while k <= conversions
  meas tran code_k find v(code) when v(drdy)=$&half fall=$&k
  meas tran drdy_k when v(drdy)=$&half rise=$&k
  let frame_start = drdy_k - 11.5*tclk
  meas tran sample_k when v(xadc.xcore.ts)=$&half fall=1 td=$&frame_start
  meas tran vcm_k find v(xadc.xcore.vcm) at=$&sample_k
  echo "conversion $&k code $&code_k drdy $&drdy_k sample $&sample_k vcm $&vcm_k"
  let k = k + 1
end
.endc
.end
