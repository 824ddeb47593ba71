* track: how far the held input lags the source while tracking, for the model's sampled sine
.include $ROOT/benches/supply_fixture.inc

.param frequency=1.875e6 amplitude=0.944

* differential sine around 0.5 V, 200 ohm a side
vinp vinp_src 0 sin(0.5 {amplitude/2} {frequency} 0 0 0)
vinn vinn_src 0 sin(0.5 {amplitude/2} {frequency} 0 0 180)
vclk clk_src 0 0
vrst rst_src 0 {vdd}
vpd pd_src 0 0

* the logic's outputs: idle with the Vcm generator awake for 50 ns, which charges the boost
* capacitors and holds the tops at vcm, then tracking to the end
vsample_l sample_l 0 pwl(0 0 50n 0 50.05n {vdd})
vidle_b idle_b 0 pwl(0 0 50n 0 50.05n {vdd})
vstrobe_l strobe_l 0 0
vsleep_l sleep_l 0 0
ven_b en_b 0 pwl(0 0 42n 0 42.05n {vdd})
vlift lift 0 0
vdac9 dac9 0 0
vdac8 dac8 0 0
vdac7 dac7 0 0
vdac6 dac6 0 0
vdac5 dac5 0 0
vdac4 dac4 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0

xcore vdda vddd vref 0 vinp vinn ibias clk rst_n pd
+ clk_in rst_in pd_in cmp_in
+ sample_l idle_b strobe_l sleep_l en_b lift dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 sar_core

* The charge that the opening would hold is the one across the sampling plates, the b9 plate to its
* top on each side, so the lag is that difference behind the source's, for the bench only.
bheld held 0 v=(v(xcore.p9)-v(xcore.topp))-(v(xcore.n9)-v(xcore.topn))
bsource source 0 v=v(vinp_src)-v(vinn_src)
.save v(held) v(source)

.tran 50p 1.1u

* at the source's second rising and falling zero crossings, where the slope is steepest
.meas tran held_rise find v(held) when v(source)=0 rise=2
.meas tran held_fall find v(held) when v(source)=0 fall=2
.meas tran track_delay_ns param='(held_fall-held_rise)/2/(2*3.14159265*frequency*amplitude)*1e9'
.end
