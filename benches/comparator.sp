comparator decision time and sign

.param period=15.625n
.param spacing={6*period}
.param start=10n
.param rin=3k
.param small=0.4m

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clock, one evaluation every six cycles
.param edge=200p
.param high=7.6n
vclk clksrc 0 pwl(0 0
+ {start} 0 {start+edge} {vdd} {start+edge+high} {vdd} {start+2*edge+high} 0
+ {start+1*spacing} 0 {start+1*spacing+edge} {vdd} {start+1*spacing+edge+high} {vdd} {start+1*spacing+2*edge+high} 0
+ {start+2*spacing} 0 {start+2*spacing+edge} {vdd} {start+2*spacing+edge+high} {vdd} {start+2*spacing+2*edge+high} 0
+ {start+3*spacing} 0 {start+3*spacing+edge} {vdd} {start+3*spacing+edge+high} {vdd} {start+3*spacing+2*edge+high} 0
+ {start+4*spacing} 0 {start+4*spacing+edge} {vdd} {start+4*spacing+edge+high} {vdd} {start+4*spacing+2*edge+high} 0
+ {start+5*spacing} 0 {start+5*spacing+edge} {vdd} {start+5*spacing+edge+high} {vdd} {start+5*spacing+2*edge+high} 0
+ {start+6*spacing} 0 {start+6*spacing+edge} {vdd} {start+6*spacing+edge+high} {vdd} {start+6*spacing+2*edge+high} 0
+ {start+7*spacing} 0 {start+7*spacing+edge} {vdd} {start+7*spacing+edge+high} {vdd} {start+7*spacing+2*edge+high} 0
+ {start+8*spacing} 0 {start+8*spacing+edge} {vdd} {start+8*spacing+edge+high} {vdd} {start+8*spacing+2*edge+high} 0
+ {start+9*spacing} 0 {start+9*spacing+edge} {vdd} {start+9*spacing+edge+high} {vdd} {start+9*spacing+2*edge+high} 0
+ {start+10*spacing} 0 {start+10*spacing+edge} {vdd} {start+10*spacing+edge+high} {vdd} {start+10*spacing+2*edge+high} 0)
rclk clksrc clk 50

* inputs, changed just after each evaluation
.param c0p={0.38-small} c0n={0.38+small}
.param c1p={0.38+small} c1n={0.38-small}
.param c2p={0.38-small} c2n={0.38+small}
.param c3p={0.48+small} c3n={0.48-small}
.param c4p={0.48-small} c4n={0.48+small}
.param c5p=0   c5n=0.9
.param c6p=0.9 c6n=0
.param c7p=0.1 c7n=0.8
.param c8p=0.8 c8n=0.1
.param c9p=0.5 c9n=0.9
.param c10p=0.9 c10n=0.5
.param tch={start+9n}
.param ramp=200p

vinp srcp 0 pwl(0 {c0p}
+ {tch} {c0p} {tch+ramp} {c1p}
+ {tch+spacing} {c1p} {tch+spacing+ramp} {c2p}
+ {tch+2*spacing} {c2p} {tch+2*spacing+ramp} {c3p}
+ {tch+3*spacing} {c3p} {tch+3*spacing+ramp} {c4p}
+ {tch+4*spacing} {c4p} {tch+4*spacing+ramp} {c5p}
+ {tch+5*spacing} {c5p} {tch+5*spacing+ramp} {c6p}
+ {tch+6*spacing} {c6p} {tch+6*spacing+ramp} {c7p}
+ {tch+7*spacing} {c7p} {tch+7*spacing+ramp} {c8p}
+ {tch+8*spacing} {c8p} {tch+8*spacing+ramp} {c9p}
+ {tch+9*spacing} {c9p} {tch+9*spacing+ramp} {c10p})
vinn srcn 0 pwl(0 {c0n}
+ {tch} {c0n} {tch+ramp} {c1n}
+ {tch+spacing} {c1n} {tch+spacing+ramp} {c2n}
+ {tch+2*spacing} {c2n} {tch+2*spacing+ramp} {c3n}
+ {tch+3*spacing} {c3n} {tch+3*spacing+ramp} {c4n}
+ {tch+4*spacing} {c4n} {tch+4*spacing+ramp} {c5n}
+ {tch+5*spacing} {c5n} {tch+5*spacing+ramp} {c6n}
+ {tch+6*spacing} {c6n} {tch+6*spacing+ramp} {c7n}
+ {tch+7*spacing} {c7n} {tch+7*spacing+ramp} {c8n}
+ {tch+8*spacing} {c8n} {tch+8*spacing+ramp} {c9n}
+ {tch+9*spacing} {c9n} {tch+9*spacing+ramp} {c10n})

* top nodes of the array
rinp srcp inp {rin}
rinn srcn inn {rin}
xcinp inp 0 cap_cmim w=62u l=62u
xcinn inn 0 cap_cmim w=62u l=62u

xdut vdda 0 inp inn clk outp outn cbias comparator
.include $ROOT/benches/bias_fixture.inc

* logic inputs
xloadp outbuf outp vddd 0 sg13g2_buf_1
xloadn outbufn outn vddd 0 sg13g2_buf_1

.csparam vdd={vdd}
.csparam start={start}
.csparam spacing={spacing}

.control
save i(vdda) v(clk) v(outp) v(outn) v(inp) v(inn) v(xdut.latp) v(xdut.latn) v(xdut.dp) v(xdut.dn)
tran 10p 1000n
let half = vdd/2

* decision time, small inputs (cases 1 to 4)
* A failed measure keeps the one-second preset, so a missing decision fails the limit.
let worst = 0
let k = 1
while k < 5
  let tfrom = start + k*spacing - 1n
  let dt = 1
  if k % 2 = 1
    meas tran dt trig v(clk) val=$&half rise=1 td=$&tfrom targ v(outp) val=$&half rise=1 td=$&tfrom
  else
    meas tran dt trig v(clk) val=$&half rise=1 td=$&tfrom targ v(outn) val=$&half rise=1 td=$&tfrom
  end
  if dt gt worst
    let worst = dt
  end
  let k = k + 1
end
let decision_ns = worst*1e9

* sign at the falling edge and at the end of reset
let errors = 0
let k = 0
while k < 11
  let tfall = start + k*spacing + 7.9n
  let tlate = tfall + 15n
  let pf = 0
  let nf = 0
  let pl = 0
  let nl = 0
  meas tran pf find v(outp) at=$&tfall
  meas tran nf find v(outn) at=$&tfall
  meas tran pl find v(outp) at=$&tlate
  meas tran nl find v(outn) at=$&tlate
  let expect = k % 2
  if k gt 4
    let expect = (k + 1) % 2
  end
  let polarity = 2*expect - 1
  let margin = polarity*(pf - nf)
  let held = polarity*(pl - nl)
  if margin lt half
    let errors = errors + 1
  else
    if held lt half
      let errors = errors + 1
    end
  end
  let k = k + 1
end
let sign_errors = errors

* energy per conversion
* One period of the bench holds one strobe, and the quiet current before the first strobe is the bias
* diode's and the bench's own 2 uA reference, which is taken off. A conversion strobes ten times.
let tquiet = start - 1n
meas tran iquiet avg i(vdda) from=2n to=$&tquiet
let tperiod = start + spacing - 1n
let tperiod_end = tperiod + spacing
meas tran qperiod integ i(vdda) from=$&tperiod to=$&tperiod_end
let strobe_fc = -(qperiod - iquiet*spacing)*1e15
let static_ua = -iquiet*1e6 - 2
let comparator_pj = (10*strobe_fc*1e-15 + static_ua*1e-6*250e-9)*vdd*1e12
let comparator_uw = comparator_pj*4
print decision_ns sign_errors strobe_fc static_ua comparator_pj comparator_uw
.endc

.end
