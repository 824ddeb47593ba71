* wakeup: release from a discharged power-down just after a clock edge, and from a short one just before
.include $ROOT/benches/adc_fixture.inc

.param tclk=15.625n tedge=39.0625n vd=0.95
.param trel1={tedge+0.5n} tpd2={trel1+1.5u}
.param trel2={tedge+(ceil((tpd2+0.3u-tedge)/tclk))*tclk-0.5n}
.csparam trel1={trel1} tpd2={tpd2} trel2={trel2}

* A long power-down leaves vcm, the tops and the LSB nodes discharged, so the run starts there. The
* steady code is the last one flagged after 1.5 us of running, and the second power-down lasts 0.3 us.
.ic v(xadc.xcore.vcm)=0 v(xadc.xcore.topp)=0 v(xadc.xcore.topn)=0 v(xadc.xcore.xcdac.lsbp)=0 v(xadc.xcore.xcdac.lsbn)=0

vinp vinp_src 0 {0.5+vd/2}
vinn vinn_src 0 {0.5-vd/2}
vclk clk_src 0 pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
vpd pd_src 0 pwl(0 {vdd} {trel1} {vdd} {trel1+0.2n} 0 {tpd2} 0 {tpd2+0.2n} {vdd} {trel2} {vdd} {trel2+0.2n} 0)

.tran 100p {trel2+1.05u} 0 250p
.csparam tstop={trel2+1.05u}

.control
save v(code) v(drdy) v(vdda) v(xadc.xcore.vcm)
run

* the transient must reach its stop time
* A run that stops early prints no measures after the stop, or keeps their last values in a script.
let reached = time[length(time) - 1]
if reached lt tstop - 1p
  echo "error: the transient stopped at $&reached s, short of its stop time of $&tstop s"
  quit 1
end

let half = v(vdda)[0]/2
set worst_wake = 0
set flagged_bad = 0

meas tran reference find v(code) at=$&tpd2
meas tran vcm_steady find v(xadc.xcore.vcm) at=$&tpd2
meas tran vcm_min_pd min v(xadc.xcore.vcm) from=$&tpd2 to=$&trel2

* each release: DRDY times and codes of the first three flagged conversions
foreach release 1 2
  if $release = 1
    let start = trel1
  else
    let start = trel2
  end
  let settled = 10e-6
  let ok = 1
  foreach k 3 2 1
    meas tran t_k when v(drdy)=$&half rise=$k td=$&start
    meas tran c_k find v(code) when v(drdy)=$&half fall=$k td=$&start
    * gt, because a bare > would redirect the command's output to a file
    let miss = abs(c_k - reference) gt 1
    if miss
      let ok = 0
      let bad = $flagged_bad + 1
      set flagged_bad = "$&bad"
    end
    if ok
      let settled = t_k - start
    end
    echo "release $release conversion $k: DRDY at $&t_k s, code $&c_k, steady $&reference"
  end
  let settled_us = settled*1e6
  echo "release $release: within 1 LSB from $&settled_us us"
  if settled_us > $worst_wake
    set worst_wake = "$&settled_us"
  end
end

echo "wakeup_us = $worst_wake"
echo "flagged_bad_codes = $flagged_bad"
.endc
.end
