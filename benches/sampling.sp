* sampling: both bootstraps into the CDAC, each input tracked from the opposite code
.param vinp=1.0 prev=0
.param trel=4n ton=11.8n tclear=19.6n ttrack=62.5n tedge=150p

.include $ROOT/benches/array_fixture.inc

* clocks
* The run starts at the end of a conversion. The top switches open at 0.3 ns and the lift
* rises at 0.5 ns, which leaves the top nodes near 0.43 V as a finished conversion does.
* The top switches close again at ton and the bootstraps 0.5 ns later, and both open in the
* same order after 62.5 ns.
vts ts_src 0 pwl(0 {vdd} 0.3n {vdd} {0.3n+tedge} 0 {ton} 0 {ton+tedge} {vdd}
+ {ton+ttrack} {vdd} {ton+ttrack+tedge} 0)
rts ts_src ts 50
vtrk trk_src 0 pulse(0 {vdd} {ton+0.5n} {tedge} {tedge} {ttrack-tedge} 1u)
rtrk trk_src trk 50
vcclk cclk_src 0 0
rcclk cclk_src cclk 50

* driver gates, in the order the logic sets them
* prev = 0 leaves the P plates at VSS and the N plates at VREF (code 0), prev = 1 the reverse
* (code 1023). Half a cycle before tracking the MSB drivers and hold let go of their plates, and
* half a cycle into tracking the LSB and lift plates return to VSS.
vpgp pgp_src 0 pulse({vdd*(1-prev)} {vdd} {trel} {tedge} {tedge} 1u 2u)
vngp ngp_src 0 pulse({vdd*(1-prev)} 0 {trel} {tedge} {tedge} 1u 2u)
vpgn pgn_src 0 pulse({vdd*prev} {vdd} {trel} {tedge} {tedge} 1u 2u)
vngn ngn_src 0 pulse({vdd*prev} 0 {trel} {tedge} {tedge} 1u 2u)
vhold hold_src 0 pulse({vdd} 0 {trel} {tedge} {tedge} 1u 2u)
vgp gp_src 0 pulse({vdd*(1-prev)} {vdd} {tclear} {tedge} {tedge} 1u 2u)
vgn gn_src 0 pulse({vdd*prev} {vdd} {tclear} {tedge} {tedge} 1u 2u)
vglift glift_src 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+tedge} 0 {tclear} 0 {tclear+tedge} {vdd})
rpgp pgp_src pgp 50
rngp ngp_src ngp 50
rpgn pgn_src pgn 50
rngn ngn_src ngn 50
rhold hold_src hold 50
rgp gp_src gp 50
rgn gn_src gn 50
rglift glift_src glift 50

* on-resistance at 0, 0.5 and 1.0 V
* Each copy has its fingers joined and 50 mV across its two 200 ohm sources, so the
* current and the drop are read from node voltages alone.
vtrkr trkr_src 0 pulse(0 {vdd} {ton+0.5n} {tedge} {tedge} {ttrack-tedge} 1u)
rtrkr trkr_src trkr 50
va0 a0_src 0 -0.025
vb0 b0_src 0 0.025
ra0 a0_src a0 200
rb0 b0_src b0 200
xr0 vdda 0 a0 trkr b0 b0 b0 b0 b0 b0 bootstrap
va5 a5_src 0 0.475
vb5 b5_src 0 0.525
ra5 a5_src a5 200
rb5 b5_src b5 200
xr5 vdda 0 a5 trkr b5 b5 b5 b5 b5 b5 bootstrap
va10 a10_src 0 0.975
vb10 b10_src 0 1.025
ra10 a10_src a10 200
rb10 b10_src b10 200
xr10 vdda 0 a10 trkr b10 b10 b10 b10 b10 b10 bootstrap

.control
save v(ts) v(trk) v(vdda) v(vinp) v(vinn) v(topp) v(topn)
+ v(p9) v(p8) v(p7) v(p6) v(p5) v(ps) v(n9) v(n8) v(n7) v(n6) v(n5) v(ns)
+ v(xbsp.gate) v(xbsp.top) v(xbsp.bottom) v(xbsp.trkb) v(xbsp.release) v(xbsp.cascode) v(xbsp.transfer)
+ v(xbsn.gate) v(xbsn.top) v(xbsn.bottom) v(xbsn.trkb) v(xbsn.release) v(xbsn.cascode) v(xbsn.transfer)
+ v(a0) v(b0) v(a5) v(b5) v(a10) v(b10)
set wr_vecnames
set wr_singlescale
set lsb = 1.953e-3
set worst_error = 0

* input sweep, each point from the opposite code
foreach vin 0 0.25 0.5 0.75 1.0
  alterparam vinp = $vin
  if $vin < 0.5
    alterparam prev = 1
  else
    alterparam prev = 0
  end
  reset
  tran 20p 79n

  * sampled value at the top-switch opening
  let ts_share = v(ts)/v(vdda)
  meas tran t_sample when ts_share=0.5 fall=2
  let across = (v(topp) - v(p9)) - (v(topn) - v(n9))
  meas tran d_sample find across at=t_sample
  let point_error = (d_sample + 2*$vin - 1)/$lsb
  let point_magnitude = abs(point_error)
  if point_magnitude > $worst_error
    set worst_error = "$&point_magnitude"
  end
  echo "input $vin V: sampled error $&point_error LSB"

  * every terminal of both bootstraps, for benches/stress.py
  wrdata stress_$vin v(vdda) v(trk) v(vinp) v(vinn)
  + v(p9) v(p8) v(p7) v(p6) v(p5) v(ps) v(n9) v(n8) v(n7) v(n6) v(n5) v(ns)
  + v(xbsp.gate) v(xbsp.top) v(xbsp.bottom) v(xbsp.trkb) v(xbsp.release) v(xbsp.cascode) v(xbsp.transfer)
  + v(xbsn.gate) v(xbsn.top) v(xbsn.bottom) v(xbsn.trkb) v(xbsn.release) v(xbsn.cascode) v(xbsn.transfer)
end

* on-resistance from the last run, late in the track phase
let r_0 = 200*(v(b0) - v(a0))/(0.025 - v(b0))
let r_05 = 200*(v(b5) - v(a5))/(0.525 - v(b5))
let r_10 = 200*(v(b10) - v(a10))/(1.025 - v(b10))
meas tran ron_0 find r_0 at=70n
meas tran ron_05 find r_05 at=70n
meas tran ron_10 find r_10 at=70n

echo "settle_error_lsb = $worst_error"
.endc
.end
