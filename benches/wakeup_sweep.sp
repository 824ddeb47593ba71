* wakeup_sweep: release from a discharged state, then from a power-down of pdlen, each at phase from a clock edge
.include $ROOT/benches/adc_fixture.inc

* pdlen, phase and clock_stop are the swept values (signoff sim ... --at pdlen=10u).
* phase is the release time less that of the rising clock edge it belongs to.
.param pdlen=0.3u phase=0.5n clock_stop=0
.param tclk=15.625n tedge=39.0625n vd=0.95

* first release, the power-down after 2.1 us of converting, and the second release
.param trel1={tedge+phase} tpd2={trel1+2.1u}
.param edge2={2+ceil((tpd2+pdlen-tedge)/tclk)}
.param trel2={(edge2+0.5)*tclk+phase} tstop={trel2+1.6u}

* A stopped clock gives its last edge within a cycle of PD rising and starts again four cycles
* ahead of the release edge. The running clock is the same two sources back to back.
.param restart={edge2-4}
.param pulses={clock_stop > 0.5 ? floor(tpd2/tclk)+1 : restart}

.csparam trel1={trel1}
.csparam tpd2={tpd2}
.csparam trel2={trel2}
.csparam tstop={tstop}

* A long power-down leaves vcm, the tops and the LSB nodes discharged, so the run starts there.
.ic v(xadc.xcore.vcm)=0 v(xadc.xcore.topp)=0 v(xadc.xcore.topn)=0 v(xadc.xcore.xcdac.lsbp)=0 v(xadc.xcore.xcdac.lsbn)=0

vinp vinp_src 0 {0.5+vd/2}
vinn vinn_src 0 {0.5-vd/2}

* clock, before and after the power-down
vclka clk_src clk_late pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk} {pulses})
vclkb clk_late 0 pulse(0 {vdd} {(restart+0.5)*tclk-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})

vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
vpd pd_src 0 pwl(0 {vdd} {trel1} {vdd} {trel1+0.2n} 0 {tpd2} 0 {tpd2+0.2n} {vdd} {trel2} {vdd} {trel2+0.2n} 0)

.control
save v(code) v(drdy) v(vdda) v(xadc.xcore.vcm)
tran 100p $&tstop 0 250p

* the transient must reach its stop time
* A run that stops early prints no measures after the stop, or keeps their last values in a script.
* The stop time reached tran as text, rounded, so the check reads it back the same way.
let target = $&tstop
let reached = time[length(time) - 1]
if reached lt target - 1p
  echo "error: the transient stopped at $&reached s, short of its stop time of $&tstop s"
  quit 1
end

let half = v(vdda)[0]/2

* steady code, the sixth after the first release and the last before the power-down
meas tran reference_code find v(code) at=$&tpd2
meas tran vcm_release find v(xadc.xcore.vcm) at=$&trel2
let vcm_release_mv = vcm_release*1e3
echo "vcm_release_mv = $&vcm_release_mv"
let powerdown_us = (trel2 - tpd2)*1e6
echo "powerdown_us = $&powerdown_us"

* each release: DRDY times and codes of the first four flagged conversions
foreach release 1 2
  if $release = 1
    let start = trel1
  else
    let start = trel2
  end
  let ok = 1
  let bad = 0
  let settled = 0
  foreach k 4 3 2 1
    meas tran t_k when v(drdy)=$&half rise=$k td=$&start
    meas tran c_k find v(code) when v(drdy)=$&half fall=$k td=$&start
    * gt, because a bare > would redirect the command's output to a file
    let miss = abs(c_k - reference_code) gt 1
    if miss
      let ok = 0
      let bad = bad + 1
    end
    if ok
      let settled = t_k - start
    end
    echo "release $release conversion $k: DRDY at $&t_k s, code $&c_k, steady $&reference_code"
  end

  * Nothing is printed for a release whose fourth conversion is still off, so the run fails.
  let settled_us = settled*1e6
  if $release = 1
    echo "discharged_bad_codes = $&bad"
    if settled gt 0
      echo "discharged_wakeup_us = $&settled_us"
    else
      echo "release 1 not within 1 LSB by the fourth conversion"
    end
  else
    echo "flagged_bad_codes = $&bad"
    if settled gt 0
      echo "wakeup_us = $&settled_us"
    else
      echo "release 2 not within 1 LSB by the fourth conversion"
    end
  end
end
.endc
.end
