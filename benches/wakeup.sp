* wakeup: release from a discharged power-down just after a clock edge, and from a short one just before
.include $ROOT/benches/adc_fixture.inc

.param tclk=15.625n tedge=39.0625n vd=0.95
.param trel1={tedge+0.5n} tpd2={trel1+1.5u}
.param trel2={tedge+(ceil((tpd2+0.3u-tedge)/tclk))*tclk-0.5n}
.csparam trel1={trel1} tpd2={tpd2} trel2={trel2} tclk={tclk}

* A long power-down leaves vcm, the tops and the LSB nodes discharged, so the run starts there. The
* steady code and vcm are those of the third flagged conversion, the last before the second
* power-down at 1.5 us, which lasts 0.3 us.
.ic v(xadc.xcore.vcm)=0 v(xadc.xcore.topp)=0 v(xadc.xcore.topn)=0 v(xadc.xcore.xcdac.lsbp)=0 v(xadc.xcore.xcdac.lsbn)=0

vinp vinp_src 0 {0.5+vd/2}
vinn vinn_src 0 {0.5-vd/2}
vclk clk_src 0 pulse(0 {vdd} {tclk/2-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
vpd pd_src 0 pwl(0 {vdd} {trel1} {vdd} {trel1+0.2n} 0 {tpd2} 0 {tpd2+0.2n} {vdd} {trel2} {vdd} {trel2+0.2n} 0)

.tran 100p {trel2+1.05u} 0 250p
.csparam tstop={trel2+1.05u}

.control
save v(code) v(drdy) v(vdda) v(xadc.xcore.vcm) v(xadc.xcore.ts)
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
set worst_shift = 0
set shift_ok = 1

* A conversion samples as the top switches open, eleven and a half cycles before its DRDY.
meas tran t_steady when v(drdy)=$&half rise=3 td=$&trel1
meas tran reference find v(code) when v(drdy)=$&half fall=3 td=$&trel1
let frame_start = t_steady - 11.5*tclk
meas tran s_steady when v(xadc.xcore.ts)=$&half fall=1 td=$&frame_start
meas tran vcm_steady find v(xadc.xcore.vcm) at=$&s_steady
meas tran vcm_min_pd min v(xadc.xcore.vcm) from=$&tpd2 to=$&trel2

* each release: DRDY times and codes of the two flagged conversions within about 1 us, and vcm at
* the first one's sampling instant
foreach release 1 2
  if $release = 1
    let start = trel1
  else
    let start = trel2
  end
  let settled = 10e-6
  let ok = 1
  foreach k 2 1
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

  * t_k holds the first conversion's DRDY here. A failed measure keeps its old value, so the
  * sample must lie between the release and that DRDY, or no figure is printed.
  let frame_start = t_k - 11.5*tclk
  meas tran s_first when v(xadc.xcore.ts)=$&half fall=1 td=$&frame_start
  meas tran vcm_first find v(xadc.xcore.vcm) at=$&s_first
  let shift_mv = (vcm_first - vcm_steady)*1e3
  echo "release $release: first flagged sample at $&s_first s, vcm $&vcm_first V, $&shift_mv mV from steady"
  let inside = (s_first gt start) and (s_first lt t_k)
  if not inside
    set shift_ok = 0
  end
  let shift_mv = abs(shift_mv)
  if shift_mv gt $worst_shift
    set worst_shift = "$&shift_mv"
  end
end

echo "wakeup_us = $worst_wake"
echo "flagged_bad_codes = $flagged_bad"
if $shift_ok
  echo "vcm_first_shift_mv = $worst_shift"
else
  echo "a first flagged sample lies outside its frame, so vcm_first_shift_mv is not printed"
end
.endc
.end
