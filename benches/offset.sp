* offset: input-referred comparator offset, by bisection within one mismatch sample
.param vcmin=0.43 vdiff=0 rin=3k
.param start=2n period=15.625n edge=200p high=7.6n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clock, two strobes, the second decides
vclk clksrc 0 pwl(0 0
+ {start} 0 {start+edge} {vdd} {start+edge+high} {vdd} {start+2*edge+high} 0
+ {start+period} 0 {start+period+edge} {vdd} {start+period+edge+high} {vdd} {start+period+2*edge+high} 0)
rclk clksrc clk 50

* inputs about the lifted common mode, into top nodes of the array's size
vinp srcp 0 {vcmin+vdiff/2}
vinn srcn 0 {vcmin-vdiff/2}
rinp srcp inp {rin}
rinn srcn inn {rin}
xcinp inp 0 cap_cmim w=62u l=62u
xcinn inn 0 cap_cmim w=62u l=62u

xdut vdda 0 inp inn clk outp outn cbias comparator
.include $ROOT/benches/bias_fixture.inc

* loads as at the top level
* outp drives the logic's input buffer and its wire, and outn drives nothing.
xloadp outbuf outp vddd 0 sg13g2_buf_1
cw_outp outp 0 5f

.csparam start={start}
.csparam period={period}
.csparam high={high}

.control
save v(outp) v(outn)

* bisection
* A 50 ps step limit moves a draw's offset by 0.06 mV at most against 10 ps (ff_hot and ss_cold), at a
* third of the CPU time.
* Every vector the loop updates must exist before the first transient, so that each update
* lands in the constant plot and not in that transient's own.
let low = -30m
let upper = 30m
let steps = 12
let step = 0
let mid = 0
let margin = 0
let tend = start + period + high
let tread = tend - 0.3n
while step < steps
  let mid = (low + upper)/2
  alterparam vdiff = $&mid
  reset
  tran 50p $&tend
  let pend = 1e9
  let nend = 1e9
  meas tran pend find v(outp) at=$&tread
  meas tran nend find v(outn) at=$&tread
  if pend + nend > 1e8
    echo "error: no decision read"
    quit 1
  end
  let margin = pend - nend
  if margin > 0
    let upper = mid
  else
    let low = mid
  end
  let step = step + 1
end

let offset_mv = 1e3*(low + upper)/2
let offset_abs_mv = abs(offset_mv)
let resolution_mv = 1e3*(upper - low)
print offset_mv offset_abs_mv resolution_mv
.endc

.end
