* vcm_gen: 0.3 V top-plate common mode from VREF

* The OTA's feedback input is a pin of the core so that a testbench can open
* the loop there. vcm_gen at the end of this file closes it.
.subckt vcm_gen_core vdda vss vref ibias sleep vcm fb cbias

* sleep inverter on VDDA
* long devices, 0.2 nA off at ff_hot
mslp_p sleepb sleep vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
mslp_n sleepb sleep vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias input, 2 uA
* The series switch opens the pin in power-down, so no IBIAS current flows. It
* has minimum length because longer NMOS have a lower threshold here and leak up
* to 7x more at ff_hot. 2 um keeps the pin at 0.48 V at ss_cold.
mbias_sw ibias sleepb nbias vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Self-cascoded diode and copy. The 8/1 upper devices keep the 1/2 lower ones at
* nearly equal drain voltages, so the copy stays within 3 % although its drain
* sits 0.1 to 0.6 V above the diode's.
mbias_n nbias nbias nmid_n vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=13.4u pd=8.76u
mbias_nb nmid_n nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
mbias_m bias_stack nbias nmid_m vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=13.4u pd=8.76u
mbias_mb nmid_m nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* stacked on the copy to cut its leakage in power-down
mbias_msw pbias sleepb bias_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second copy, 2 uA for the comparator's tail bias
mbias_c cbias_stack nbias nmid_c vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=13.4u pd=8.76u
mbias_cb nmid_c nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
mbias_csw cbias sleepb cbias_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
mbias_off nbias sleep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tail mirror, 1:30
* 2/0.5 unit, saturated above 0.12 V at ss_cold
mbias_p pbias pbias vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
mbias_pu pbias sleepb vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 30 unit fingers, 60 uA
* The tops come back to vcm at every tracking phase still holding the last sample's vcm plus the
* code's charge, and the loop has 62.5 ns to remove it. At 30 uA that was one time constant, so
* vcm carried 40 % of each frame's error into the next and took 1 us to settle after a release.
mtail tail pbias vdda vdda sg13_lv_pmos w=60u l=0.5u ng=30 as=12p ad=12p ps=76u pd=76u

* input pair
* Lengths from 0.25 um up have the lowest threshold here, and 0.5 um leaves the
* tail 0.3 V at ss_cold without the bandwidth loss of longer pairs. 160 um in
* 5 um fingers runs near weak inversion (gm/Id of 23 to 34) for a 2.6 MHz loop
* with the full load. The bulk goes to VDDA because a well on the tail node
* costs 16 degrees of phase margin with the decap alone.
min_p mirror ref tail vdda sg13_lv_pmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=183u pd=172u
min_n vcm fb tail vdda sg13_lv_pmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=183u pd=172u

* load mirror
* 10/1 runs at 0.25 to 0.39 V of gate voltage, so the output device stays
* saturated at vcm = 0.3 V in every corner. Longer loads gain a few dB but
* lower the mirror pole and cost phase margin with the decap alone.
mload_d mirror mirror vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
mload_o vcm mirror vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
mload_off mirror sleep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* divider, ten 20 kohm units, 3 of 10 below the tap
xrdiv1 divtop div1 vss rppd w=0.5u l=39u b=0
xrdiv2 div1 div2 vss rppd w=0.5u l=39u b=0
xrdiv3 div2 div3 vss rppd w=0.5u l=39u b=0
xrdiv4 div3 div4 vss rppd w=0.5u l=39u b=0
xrdiv5 div4 div5 vss rppd w=0.5u l=39u b=0
xrdiv6 div5 div6 vss rppd w=0.5u l=39u b=0
xrdiv7 div6 ref vss rppd w=0.5u l=39u b=0
xrdiv8 ref div8 vss rppd w=0.5u l=39u b=0
xrdiv9 div8 div9 vss rppd w=0.5u l=39u b=0
xrdiv10 div9 vss vss rppd w=0.5u l=39u b=0
* The switch sits on top and takes sleep directly. In power-down its gate is at
* VDDD, above VREF, so it is reverse-biased and leaks picoamperes. It has
* 650 ohm on, which moves the tap by 1 mV.
mdiv_sw divtop sleep vref vref sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* vcm held at VSS in power-down
* Left floating, vcm drifted with the length of the power-down and came back anywhere up to
* 0.43 V. Held low, every release starts from the same discharged state.
mvcm_off vcm sleep vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output decap, 3 pF
xdecap vcm vss cap_cmim w=44.7u l=44.7u
.ends vcm_gen_core

.subckt vcm_gen vdda vss vref ibias sleep vcm cbias
xcore vdda vss vref ibias sleep vcm vcm cbias vcm_gen_core
.ends vcm_gen
