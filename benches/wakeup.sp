* wakeup: release from a long power-down and from a short one, just after and just before a clock edge
.include $ROOT/benches/adc_fixture.inc

.param tclk=15.625n tedge=39.0625n vd=0.95
.param offset1=0.5n offset2=-0.5n
.param trel1={tedge+offset1} tpd2={trel1+1.3u}
.param trel2={tedge+(ceil((tpd2+0.3u-tedge)/tclk))*tclk+offset2}

* A long power-down leaves vcm, the tops and the LSB nodes discharged, so the run starts there.
* The second power-down lasts about 0.3 us, after a conversion at the same input.
.ic v(xadc.vcm)=0 v(xadc.topp)=0 v(xadc.topn)=0 v(xadc.xcdac.lsbp)=0 v(xadc.xcdac.lsbn)=0

vinp vinp_src 0 {0.5+vd/2}
vinn vinn_src 0 {0.5-vd/2}
vclk clk_src 0 pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
vpd pd_src 0 pwl(0 {vdd} {trel1} {vdd} {trel1+0.2n} 0 {tpd2} 0 {tpd2+0.2n} {vdd} {trel2} {vdd} {trel2+0.2n} 0)

.control
save v(code) v(drdy) v(vdda) v(xadc.vcm)
set worst_wake = 0
set flagged_bad = 0

* the first run releases the long power-down after the edge and the short one before it,
* the second run the other way round
foreach phase 1 -1
  let first = 0.5e-9*$phase
  alterparam offset1 = $&first
  alterparam offset2 = $&first*(-1)
  reset
  tran 100p 2.75u 0 250p
  let half = v(vdda)[0]/2
  let tr1 = 39.0625e-9 + first
  let tp2 = tr1 + 1.3e-6
  let tr2 = 39.0625e-9 + ceil((tp2 + 0.3e-6 - 39.0625e-9)/15.625e-9)*15.625e-9 - first

  * steady code, the last one flagged before the second power-down, 1.3 us after the first release
  meas tran reference_code find v(code) at=$&tp2
  let reference = reference_code

  * each release: DRDY times and codes of the first three flagged conversions
  foreach release 1 2
    if $release = 1
      let start = tr1
    else
      let start = tr2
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
      echo "phase $phase release $release conversion $k: DRDY at $&t_k s, code $&c_k, steady $&reference"
    end
    let settled_us = settled*1e6
    echo "phase $phase release $release: within 1 LSB from $&settled_us us"
    if settled_us > $worst_wake
      set worst_wake = "$&settled_us"
    end
  end
  meas tran vcm_min_pd min v(xadc.vcm) from=$&tp2 to=$&tr2
end

echo "wakeup_us = $worst_wake"
echo "flagged_bad_codes = $flagged_bad"
.endc
.end
