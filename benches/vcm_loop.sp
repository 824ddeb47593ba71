* vcm_loop: Vcm OTA loop gain with both loads, wake-up and power-down current

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 10
xvref_decap vref 0 vref_decap

* 2 uA bias from a bench PMOS mirror, which runs out of headroom when the pin opens
ibias_ref pbias_bench 0 2u
xbias_ref pbias_bench pbias_bench vbench vbench sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_d ibias_d pbias_bench vbench vbench sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_f ibias_f pbias_bench vbench vbench sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_w ibias_w0 pbias_bench vbench vbench sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sleep from a standard-cell buffer on VDDD, low for the AC run, high until 1 us in the transient
vsleep_src sleep_in 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
rsleep sleep_in sleep_a 50
xsleep_buf sleep sleep_a vddd 0 sg13g2_buf_1

* CDAC gates as in power-down: top switches closed, every bottom plate at VSS
rts vdda ts 1k
rhigh vddd gate_high 1k

* Loop gain by Middlebrook's double injection on the core, whose feedback input
* is a pin of its own. Run 1 injects a voltage between vcm and the input, run 2
* a current into the input, and 1 + 1/T = (1 + 1/Tv)(1 + 1/Ti).
xcore_d vdda 0 vref ibias_d 0 vcm_d fb_d cbias_d vcm_gen_core
vinj_d fb_d vcm_d dc 0 ac 1
iinj_d 0 fb_d dc 0 ac 0

xcore_f vdda 0 vref ibias_f 0 vcm_f fb_f cbias_f vcm_gen_core
vinj_f fb_f vcm_f dc 0 ac 1
iinj_f 0 fb_f dc 0 ac 0
xcdac_f vref 0 vcm_f ts topp_f topn_f
+ p9_f p8_f p7_f p6_f p5_f ps_f n9_f n8_f n7_f n6_f n5_f ns_f
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high cdac

* wake-up with the full load
vsense_a vdda vdda_w 0
vsense_r vref vref_w 0
vsense_b ibias_w0 ibias_w 0
xvcm_w vdda_w 0 vref_w ibias_w sleep vcm_w cbias_w vcm_gen
xcdac_w vref 0 vcm_w ts topp_w topn_w
+ p9_w p8_w p7_w p6_w p5_w ps_w n9_w n8_w n7_w n6_w n5_w ns_w
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high cdac

* vcm discharged, as after a long power-down
.ic v(vcm_w)=0

.control
save vddd vdda vref_w vcm_w vcm_d fb_d vcm_f fb_f vinj_d#branch vinj_f#branch vsense_a#branch vsense_r#branch
op
let vcm_v = v(vcm_w)
let power_uw = (v(vdda)*i(vsense_a) + v(vref_w)*i(vsense_r))/1e-6
print vcm_v power_uw

ac dec 40 1k 1g
alter @vinj_d[acmag]=0
alter @vinj_f[acmag]=0
alter @iinj_d[acmag]=1
alter @iinj_f[acmag]=1
ac dec 40 1k 1g
let tv_d = -ac1.v(vcm_d)/ac1.v(fb_d)
let tv_f = -ac1.v(vcm_f)/ac1.v(fb_f)
let ti_d = i(vinj_d)/(1 - i(vinj_d))
let ti_f = i(vinj_f)/(1 - i(vinj_f))
let t_d = tv_d*ti_d/(tv_d + ti_d + 1)
let t_f = tv_f*ti_f/(tv_f + ti_f + 1)
let tdb_d = db(t_d)
let tdb_f = db(t_f)
let tph_d = 180/pi*cph(t_d)
let tph_f = 180/pi*cph(t_f)
meas ac ugf_decap_hz when tdb_d=0
meas ac ugf_full_hz when tdb_f=0
meas ac phase_decap_deg find tph_d when tdb_d=0
meas ac phase_full_deg find tph_f when tdb_f=0
let pm_decap_deg = 180 + phase_decap_deg
let pm_full_deg = 180 + phase_full_deg
let ugf_decap_mhz = ugf_decap_hz/1e6
let ugf_full_mhz = ugf_full_hz/1e6
let phase_margin_deg = min(pm_decap_deg, pm_full_deg)
let loop_gain_db = tdb_d[0]
print phase_margin_deg pm_decap_deg pm_full_deg ugf_decap_mhz ugf_full_mhz loop_gain_db

* the transient starts in power-down, and ngspice takes its operating point at the DC value
let vdd_level = op1.v(vddd)
alter @vsleep_src[dc] = vdd_level
save vddd sleep vcm_w vsense_a#branch vsense_r#branch vsense_b#branch
tran 1n 2.5u 0 5n
let sleep_diff = v(sleep) - 0.5*v(vddd)
meas tran sleep_fall_s when sleep_diff=0 fall=1
meas tran vcm_final_v find v(vcm_w) at=2.5u
let vcm_error = abs(v(vcm_w) - vcm_final_v)
meas tran settled_s when vcm_error=2m fall=last
let settle_us = (settled_s - sleep_fall_s)/1e-6
* the bias pin counts too, because in the macro its source hangs on VDDA
let supply_pd = i(vsense_a) + i(vsense_r) + i(vsense_b)
meas tran pd_current_a avg supply_pd from=0.5u to=0.95u
let pd_current_ua = pd_current_a/1e-6
print settle_us pd_current_ua
.endc
.end
