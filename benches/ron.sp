* ron: bootstrapped switch on-resistance at 0, 0.5 and 1.0 V, late in a track phase
.param ton=20n

vdda vdda 0 {vdd}

* The boost capacitor charges while trk is low, as in the hold phase of a frame.
vtrk trk_src 0 pwl(0 0 {ton} 0 {ton+150p} {vdd})
rtrk trk_src trk 50

* Each copy has its fingers joined and 50 mV across its two 200 ohm sources, so the
* current and the drop are read from node voltages alone.
va0 a0_src 0 -0.025
vb0 b0_src 0 0.025
ra0 a0_src a0 200
rb0 b0_src b0 200
xr0 vdda 0 a0 trk b0 b0 b0 b0 b0 b0 bootstrap
va5 a5_src 0 0.475
vb5 b5_src 0 0.525
ra5 a5_src a5 200
rb5 b5_src b5 200
xr5 vdda 0 a5 trk b5 b5 b5 b5 b5 b5 bootstrap
va10 a10_src 0 0.975
vb10 b10_src 0 1.025
ra10 a10_src a10 200
rb10 b10_src b10 200
xr10 vdda 0 a10 trk b10 b10 b10 b10 b10 b10 bootstrap

.tran 20p {ton+30n}
* node voltages first, because a par() expression inside a find stalls the ss_cold run for minutes
.meas tran a0_v find v(a0) at={ton+25n}
.meas tran b0_v find v(b0) at={ton+25n}
.meas tran a5_v find v(a5) at={ton+25n}
.meas tran b5_v find v(b5) at={ton+25n}
.meas tran a10_v find v(a10) at={ton+25n}
.meas tran b10_v find v(b10) at={ton+25n}
.meas tran ron_0 param='200*(b0_v - a0_v)/(0.025 - b0_v)'
.meas tran ron_05 param='200*(b5_v - a5_v)/(0.525 - b5_v)'
.meas tran ron_10 param='200*(b10_v - a10_v)/(1.025 - b10_v)'
.end
