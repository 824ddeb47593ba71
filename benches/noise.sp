* noise: comparator and sampled kT/C, estimates from .noise
.param vcmin=0.43 vinp=0.5 atten=0.83 units=32

* comparator
* The pair integrates its differential current on the drains until the latch takes over, so
* its input density is weighted by sinc^2 over that window. The block's own tail and pair, with
* drains held where they sit halfway through the window, give the density. The whole comparator
* below times the window and gives the gains that refer the drains' and the latch's reset kT/C,
* and the latch's own noise, to the input.
vcmin cin 0 {vcmin}
vdiff cip cin dc 0.5m ac 1
xpair vdda 0 cip cin pairp pairn pairbias comparator_input
* the tail's bias diode, on a bench current
ipairbias pairbias 0 2u
xpairbias pairbias pairbias vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vpairp pairp 0 {vdd/6}
vpairn pairn 0 {vdd/6}
hpairp sensep 0 vpairp 1k
hpairn sensen 0 vpairn 1k

vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 3n 10n)
rclk clk_src clk 50
xwindow vdda 0 cip cin clk windowp windown wbias comparator
iwbias_ref vdda wbias_ref 2u
xwbias_ref wbias_ref wbias_ref 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwbias_out wbias wbias_ref 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadp bufp windowp vdda 0 sg13g2_buf_1
xloadn bufn windown vdda 0 sg13g2_buf_1

* array tracking
.include $ROOT/benches/array_fixture.inc

* phases and driver gates in the track phase
* MSB drivers float their plates for the bootstraps, LSB plates, lift and hold sit at VSS.
vhigh high 0 {vdd}
vlow low 0 0
rts high ts 50
rtrk high trk 50
rpgp high pgp 50
rpgn high pgn 50
rngp low ngp 50
rngn low ngn 50
rgp high gp 50
rgn high gn 50
rglift high glift 50
rhold low hold 50
rcclk low cclk 50

* charge that the top switches will freeze, in volts of input
* Every unit on a top node holds C (Vtop - Vbottom). The 32 sampling units carry the input,
* and the lift group, the bridge and the wiring only add top-node charge. The probe loads nothing.
bqp qp 0 v=(38*v(topp) - 16*v(p9) - 8*v(p8) - 4*v(p7) - 2*v(p6) - v(p5) - v(ps) - v(xcdac.lsbp))/{units}
bqn qn 0 v=(38*v(topn) - 16*v(n9) - 8*v(n8) - 4*v(n7) - 2*v(n6) - v(n5) - v(ns) - v(xcdac.lsbn))/{units}

* absolute temperature, read back after the operating point
btemp kelvin 0 v=temper+273.15
.csparam atten={atten}
.csparam vdd={vdd}

.control
* the top switches must be on, or the kT/C estimate means nothing
op
let kt = 1.380649e-23*v(kelvin)
let bottom_gap = abs(v(p9) - v(vinp))
let top_gap = abs(v(topp) - v(vcm))
print bottom_gap top_gap
if bottom_gap > 0.01
  echo "error: the bootstrap is not tracking"
  quit 1
end
if top_gap > 0.01
  echo "error: the top switch is open"
  quit 1
end

* integration window, from the tail turning on to the latch nodes reaching an NMOS threshold
tran 2p 4n
let half = vdd/2
let threshold = vdd/3
let latch_common = (v(xwindow.latp) + v(xwindow.latn))/2
meas tran t_tail when v(xwindow.clkb)=$&half fall=1
meas tran t_latch when latch_common=$&threshold rise=1
let window_ps = (t_latch - t_tail)*1e12
print window_ps

* gains from the input to the drains at their peak, and to the latch where it regenerates
* Each is read as the change between +0.5 mV here and -0.5 mV in a second run after the noise
* analyses, because in a mismatch draw the comparator's own offset of a few millivolts would swamp
* a single 0.5 mV input. The drains' signed peak is the larger of their maximum and minimum.
let drain_difference = v(xwindow.dp) - v(xwindow.dn)
let latch_difference = v(xwindow.latp) - v(xwindow.latn)
meas tran drain_high max drain_difference from=$&t_tail to=$&t_latch
meas tran drain_low min drain_difference from=$&t_tail to=$&t_latch
let drain_plus = drain_high*(abs(drain_high) ge abs(drain_low)) + drain_low*(abs(drain_high) lt abs(drain_low))
meas tran latch_plus find latch_difference at=$&t_latch

* comparator input pair
noise v(sensep,sensen) vdiff dec 20 1k 1t
setplot noise1
let x = pi*frequency*tran1.window_ps*1e-12
let weight = (sin(x)/x)^2
let variance = integ(weight*inoise_spectrum^2)
let pair_noise_mv = 1e3*sqrt(variance[length(variance) - 1])

* reset kT/C of the drains and latch nodes, held by their reset devices at the operating point
noise v(xwindow.dp,xwindow.dn) vdiff dec 20 1k 1t
setplot noise4
let drain_reset_mv = 1e3*onoise_total
noise v(xwindow.latp,xwindow.latn) vdiff dec 20 1k 1t
setplot noise6
let latch_reset_mv = 1e3*onoise_total

* sampled kT/C
noise v(qp,qn) vdiff dec 20 1k 1t
setplot noise8
let ktc_noise_mv = 1e3*onoise_total
let ideal_mv = 1e3*sqrt(2*38*op1.kt/(1024*152e-15))
print ideal_mv

* the same window with -0.5 mV at the input
alter vdiff dc = -0.5m
tran 2p 4n
let drain_difference = v(xwindow.dp) - v(xwindow.dn)
let latch_difference = v(xwindow.latp) - v(xwindow.latn)
meas tran drain_high max drain_difference from=$&tran1.t_tail to=$&tran1.t_latch
meas tran drain_low min drain_difference from=$&tran1.t_tail to=$&tran1.t_latch
let drain_minus = drain_high*(abs(drain_high) ge abs(drain_low)) + drain_low*(abs(drain_high) lt abs(drain_low))
meas tran latch_minus find latch_difference at=$&tran1.t_latch
let drain_gain = abs(tran1.drain_plus - drain_minus)/1m
let latch_gain = abs(tran1.latch_plus - latch_minus)/1m
print drain_gain latch_gain

* comparator total and the latch's share
* The latch's devices add about their nodes' kT/C again as they regenerate, so the latch
* counts its reset twice.
let pair_noise_mv = noise1.pair_noise_mv
let ktc_noise_mv = noise8.ktc_noise_mv
let drain_reset_mv = noise4.drain_reset_mv
let latch_reset_mv = noise6.latch_reset_mv
let integration_reset_mv = drain_reset_mv/drain_gain
let latch_noise_mv = sqrt(2)*latch_reset_mv/latch_gain
let comparator_noise_mv = sqrt(pair_noise_mv^2 + integration_reset_mv^2 + latch_noise_mv^2)
let latch_share = latch_noise_mv^2/comparator_noise_mv^2
let reset_share = integration_reset_mv^2/comparator_noise_mv^2
print drain_reset_mv latch_reset_mv
print pair_noise_mv integration_reset_mv latch_noise_mv latch_share reset_share

* input-referred total
let input_noise_mv = sqrt((comparator_noise_mv/atten)^2 + ktc_noise_mv^2)
print comparator_noise_mv ktc_noise_mv input_noise_mv
.endc
.end
