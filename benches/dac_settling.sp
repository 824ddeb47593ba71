* dac_settling: residue of each bit's worst transition at the strobe
* Typed out by benches/dac_settling.py, which holds the sequence; edit that and rerun it.
.include $ROOT/benches/supply_fixture.inc

* frame P samples +FS and frame N -FS, with the step after frame P's last reading
.param tstep=149.4375n
vinp vinp_src 0 pwl(0 {0.5+vref/2} {tstep} {0.5+vref/2} {tstep+1n} {0.5-vref/2})
vinn vinn_src 0 pwl(0 {0.5-vref/2} {tstep} {0.5-vref/2} {tstep+1n} {0.5+vref/2})
vclk clk_src 0 0
vrst rst_src 0 {vdd}
vpd pd_src 0 0

* the logic's outputs, as the co-simulation's bridges drive them
vsample_l sample_l 0 pwl(0.0000n {0*vdd} 31.4250n {0*vdd} 31.4750n {1*vdd} 93.9250n {1*vdd} 93.9750n {0*vdd} 156.4250n {0*vdd} 156.4750n {1*vdd} 218.9250n {1*vdd} 218.9750n {0*vdd})
vidle_b idle_b 0 pwl(0.0000n {0*vdd} 31.4250n {0*vdd} 31.4750n {1*vdd})
vstrobe_l strobe_l 0 pwl(0.0000n {0*vdd} 109.5500n {0*vdd} 109.6000n {1*vdd} 117.3625n {1*vdd} 117.4125n {0*vdd} 234.5500n {0*vdd} 234.6000n {1*vdd} 242.3625n {1*vdd} 242.4125n {0*vdd} 281.4250n {0*vdd} 281.4750n {1*vdd} 289.2375n {1*vdd} 289.2875n {0*vdd} 328.3000n {0*vdd} 328.3500n {1*vdd} 336.1125n {1*vdd} 336.1625n {0*vdd} 375.1750n {0*vdd} 375.2250n {1*vdd} 382.9875n {1*vdd} 383.0375n {0*vdd} 422.0500n {0*vdd} 422.1000n {1*vdd} 429.8625n {1*vdd} 429.9125n {0*vdd} 468.9250n {0*vdd} 468.9750n {1*vdd} 476.7375n {1*vdd} 476.7875n {0*vdd} 515.8000n {0*vdd} 515.8500n {1*vdd} 523.6125n {1*vdd} 523.6625n {0*vdd} 562.6750n {0*vdd} 562.7250n {1*vdd} 570.4875n {1*vdd} 570.5375n {0*vdd} 609.5500n {0*vdd} 609.6000n {1*vdd} 617.3625n {1*vdd} 617.4125n {0*vdd} 656.4250n {0*vdd} 656.4750n {1*vdd} 664.2375n {1*vdd} 664.2875n {0*vdd})
vsleep_l sleep_l 0 pwl(0.0000n {0*vdd})
ven_b en_b 0 pwl(0.0000n {0*vdd} 23.6125n {0*vdd} 23.6625n {1*vdd} 101.7375n {1*vdd} 101.7875n {0*vdd} 148.6125n {0*vdd} 148.6625n {1*vdd} 226.7375n {1*vdd} 226.7875n {0*vdd})
vlift lift 0 pwl(0.0000n {0*vdd} 101.7375n {0*vdd} 101.7875n {1*vdd} 164.2375n {1*vdd} 164.2875n {0*vdd} 226.7375n {0*vdd} 226.7875n {1*vdd})
vdac9 dac9 0 pwl(0.0000n {0*vdd} 101.7375n {0*vdd} 101.7875n {1*vdd} 164.2375n {1*vdd} 164.2875n {0*vdd} 226.7375n {0*vdd} 226.7875n {1*vdd} 273.6125n {1*vdd} 273.6625n {0*vdd})
vdac8 dac8 0 pwl(0.0000n {0*vdd} 273.6125n {0*vdd} 273.6625n {1*vdd} 320.4875n {1*vdd} 320.5375n {0*vdd})
vdac7 dac7 0 pwl(0.0000n {0*vdd} 320.4875n {0*vdd} 320.5375n {1*vdd} 367.3625n {1*vdd} 367.4125n {0*vdd})
vdac6 dac6 0 pwl(0.0000n {0*vdd} 367.3625n {0*vdd} 367.4125n {1*vdd} 414.2375n {1*vdd} 414.2875n {0*vdd})
vdac5 dac5 0 pwl(0.0000n {0*vdd} 414.2375n {0*vdd} 414.2875n {1*vdd} 461.1125n {1*vdd} 461.1625n {0*vdd})
vdac4 dac4 0 pwl(0.0000n {0*vdd} 461.1125n {0*vdd} 461.1625n {1*vdd} 507.9875n {1*vdd} 508.0375n {0*vdd})
vdac3 dac3 0 pwl(0.0000n {0*vdd} 507.9875n {0*vdd} 508.0375n {1*vdd} 554.8625n {1*vdd} 554.9125n {0*vdd})
vdac2 dac2 0 pwl(0.0000n {0*vdd} 554.8625n {0*vdd} 554.9125n {1*vdd} 601.7375n {1*vdd} 601.7875n {0*vdd})
vdac1 dac1 0 pwl(0.0000n {0*vdd} 601.7375n {0*vdd} 601.7875n {1*vdd} 648.6125n {1*vdd} 648.6625n {0*vdd})
vdac0 dac0 0 pwl(0.0000n {0*vdd} 648.6125n {0*vdd} 648.6625n {1*vdd})

xcore vdda vddd vref 0 vinp vinn ibias clk rst_n pd
+ clk_in rst_in pd_in cmp_in
+ sample_l idle_b strobe_l sleep_l en_b lift dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 sar_core

* top difference, for the bench only
bdiff diff 0 v=v(xcore.topp)-v(xcore.topn)
.save v(diff) v(strobe_l) v(xcore.topp) v(xcore.topn) v(xcore.pgp9) v(xcore.ngp9) v(xcore.pgn9) v(xcore.ngn9) v(xcore.pgp8) v(xcore.ngp8) v(xcore.pgn8) v(xcore.ngn8) v(xcore.pgp7) v(xcore.ngp7) v(xcore.pgn7) v(xcore.ngn7) v(xcore.pgp6) v(xcore.ngp6) v(xcore.pgn6) v(xcore.ngn6) v(xcore.pgp5) v(xcore.ngp5) v(xcore.pgn5) v(xcore.ngn5) v(xcore.gp4) v(xcore.gn4) v(xcore.gp3) v(xcore.gn3) v(xcore.gp2) v(xcore.gn2) v(xcore.gp1) v(xcore.gn1) v(xcore.gp0) v(xcore.gn0)
.param tstop=704.1250n
.csparam tstop={tstop}
.tran 50p {tstop}

* top difference as the logic's strobe starts to rise, and once settled two cycles later
* The comparator's kick cancellation moves the tops from the clock's first edge, so a reading taken
* on the comparator clock would count part of the kick as residue.
.meas tran vs_first_p find v(diff) when v(strobe_l)={0.1*vdd} rise=1
.meas tran vf_first_p find v(diff) at=140.6250n
.meas tran vs_step9 find v(diff) when v(strobe_l)={0.1*vdd} rise=2
.meas tran vf_step9 find v(diff) at=265.6250n
.meas tran vs_step8 find v(diff) when v(strobe_l)={0.1*vdd} rise=3
.meas tran vf_step8 find v(diff) at=312.5000n
.meas tran vs_step7 find v(diff) when v(strobe_l)={0.1*vdd} rise=4
.meas tran vf_step7 find v(diff) at=359.3750n
.meas tran vs_step6 find v(diff) when v(strobe_l)={0.1*vdd} rise=5
.meas tran vf_step6 find v(diff) at=406.2500n
.meas tran vs_step5 find v(diff) when v(strobe_l)={0.1*vdd} rise=6
.meas tran vf_step5 find v(diff) at=453.1250n
.meas tran vs_step4 find v(diff) when v(strobe_l)={0.1*vdd} rise=7
.meas tran vf_step4 find v(diff) at=500.0000n
.meas tran vs_step3 find v(diff) when v(strobe_l)={0.1*vdd} rise=8
.meas tran vf_step3 find v(diff) at=546.8750n
.meas tran vs_step2 find v(diff) when v(strobe_l)={0.1*vdd} rise=9
.meas tran vf_step2 find v(diff) at=593.7500n
.meas tran vs_step1 find v(diff) when v(strobe_l)={0.1*vdd} rise=10
.meas tran vf_step1 find v(diff) at=640.6250n
.meas tran vs_step0 find v(diff) when v(strobe_l)={0.1*vdd} rise=11
.meas tran vf_step0 find v(diff) at=687.5000n

* top difference per LSB, from the settled codes 512 and 256 of frame N
.meas tran volts_per_lsb param='(vf_step9-vf_step8)/256'
.meas tran lsb_mv param='volts_per_lsb*1000'

* residues in LSB of the converter; step9 is the first trial from -FS, step8 to step0 each
* set a bit and clear the one above it
.meas tran res_first_p param='(vs_first_p-vf_first_p)/volts_per_lsb'
.meas tran res_step9 param='(vs_step9-vf_step9)/volts_per_lsb'
.meas tran res_step8 param='(vs_step8-vf_step8)/volts_per_lsb'
.meas tran res_step7 param='(vs_step7-vf_step7)/volts_per_lsb'
.meas tran res_step6 param='(vs_step6-vf_step6)/volts_per_lsb'
.meas tran res_step5 param='(vs_step5-vf_step5)/volts_per_lsb'
.meas tran res_step4 param='(vs_step4-vf_step4)/volts_per_lsb'
.meas tran res_step3 param='(vs_step3-vf_step3)/volts_per_lsb'
.meas tran res_step2 param='(vs_step2-vf_step2)/volts_per_lsb'
.meas tran res_step1 param='(vs_step1-vf_step1)/volts_per_lsb'
.meas tran res_step0 param='(vs_step0-vf_step0)/volts_per_lsb'
.meas tran residue_lsb param='max(max(max(max(max(max(max(max(max(max(abs(res_first_p),abs(res_step9)),abs(res_step8)),abs(res_step7)),abs(res_step6)),abs(res_step5)),abs(res_step4)),abs(res_step3)),abs(res_step2)),abs(res_step1)),abs(res_step0))'

* decode skew of each step: the set bit's gate edge after the cleared bit's, on both sides
.meas tran t_clear_p8 when v(xcore.ngp9)={vdd/2} rise=1 td=272.4375n
.meas tran t_set_p8 when v(xcore.pgp8)={vdd/2} fall=1 td=272.4375n
.meas tran skew_p8 param='(t_set_p8-t_clear_p8)*1e9'
.meas tran t_clear_n8 when v(xcore.pgn9)={vdd/2} fall=1 td=272.4375n
.meas tran t_set_n8 when v(xcore.ngn8)={vdd/2} rise=1 td=272.4375n
.meas tran skew_n8 param='(t_set_n8-t_clear_n8)*1e9'
.meas tran t_clear_p7 when v(xcore.ngp8)={vdd/2} rise=1 td=319.3125n
.meas tran t_set_p7 when v(xcore.pgp7)={vdd/2} fall=1 td=319.3125n
.meas tran skew_p7 param='(t_set_p7-t_clear_p7)*1e9'
.meas tran t_clear_n7 when v(xcore.pgn8)={vdd/2} fall=1 td=319.3125n
.meas tran t_set_n7 when v(xcore.ngn7)={vdd/2} rise=1 td=319.3125n
.meas tran skew_n7 param='(t_set_n7-t_clear_n7)*1e9'
.meas tran t_clear_p6 when v(xcore.ngp7)={vdd/2} rise=1 td=366.1875n
.meas tran t_set_p6 when v(xcore.pgp6)={vdd/2} fall=1 td=366.1875n
.meas tran skew_p6 param='(t_set_p6-t_clear_p6)*1e9'
.meas tran t_clear_n6 when v(xcore.pgn7)={vdd/2} fall=1 td=366.1875n
.meas tran t_set_n6 when v(xcore.ngn6)={vdd/2} rise=1 td=366.1875n
.meas tran skew_n6 param='(t_set_n6-t_clear_n6)*1e9'
.meas tran t_clear_p5 when v(xcore.ngp6)={vdd/2} rise=1 td=413.0625n
.meas tran t_set_p5 when v(xcore.pgp5)={vdd/2} fall=1 td=413.0625n
.meas tran skew_p5 param='(t_set_p5-t_clear_p5)*1e9'
.meas tran t_clear_n5 when v(xcore.pgn6)={vdd/2} fall=1 td=413.0625n
.meas tran t_set_n5 when v(xcore.ngn5)={vdd/2} rise=1 td=413.0625n
.meas tran skew_n5 param='(t_set_n5-t_clear_n5)*1e9'
.meas tran t_clear_p4 when v(xcore.ngp5)={vdd/2} rise=1 td=459.9375n
.meas tran t_set_p4 when v(xcore.gp4)={vdd/2} fall=1 td=459.9375n
.meas tran skew_p4 param='(t_set_p4-t_clear_p4)*1e9'
.meas tran t_clear_n4 when v(xcore.pgn5)={vdd/2} fall=1 td=459.9375n
.meas tran t_set_n4 when v(xcore.gn4)={vdd/2} rise=1 td=459.9375n
.meas tran skew_n4 param='(t_set_n4-t_clear_n4)*1e9'
.meas tran t_clear_p3 when v(xcore.gp4)={vdd/2} rise=1 td=506.8125n
.meas tran t_set_p3 when v(xcore.gp3)={vdd/2} fall=1 td=506.8125n
.meas tran skew_p3 param='(t_set_p3-t_clear_p3)*1e9'
.meas tran t_clear_n3 when v(xcore.gn4)={vdd/2} fall=1 td=506.8125n
.meas tran t_set_n3 when v(xcore.gn3)={vdd/2} rise=1 td=506.8125n
.meas tran skew_n3 param='(t_set_n3-t_clear_n3)*1e9'
.meas tran t_clear_p2 when v(xcore.gp3)={vdd/2} rise=1 td=553.6875n
.meas tran t_set_p2 when v(xcore.gp2)={vdd/2} fall=1 td=553.6875n
.meas tran skew_p2 param='(t_set_p2-t_clear_p2)*1e9'
.meas tran t_clear_n2 when v(xcore.gn3)={vdd/2} fall=1 td=553.6875n
.meas tran t_set_n2 when v(xcore.gn2)={vdd/2} rise=1 td=553.6875n
.meas tran skew_n2 param='(t_set_n2-t_clear_n2)*1e9'
.meas tran t_clear_p1 when v(xcore.gp2)={vdd/2} rise=1 td=600.5625n
.meas tran t_set_p1 when v(xcore.gp1)={vdd/2} fall=1 td=600.5625n
.meas tran skew_p1 param='(t_set_p1-t_clear_p1)*1e9'
.meas tran t_clear_n1 when v(xcore.gn2)={vdd/2} fall=1 td=600.5625n
.meas tran t_set_n1 when v(xcore.gn1)={vdd/2} rise=1 td=600.5625n
.meas tran skew_n1 param='(t_set_n1-t_clear_n1)*1e9'
.meas tran t_clear_p0 when v(xcore.gp1)={vdd/2} rise=1 td=647.4375n
.meas tran t_set_p0 when v(xcore.gp0)={vdd/2} fall=1 td=647.4375n
.meas tran skew_p0 param='(t_set_p0-t_clear_p0)*1e9'
.meas tran t_clear_n0 when v(xcore.gn1)={vdd/2} fall=1 td=647.4375n
.meas tran t_set_n0 when v(xcore.gn0)={vdd/2} rise=1 td=647.4375n
.meas tran skew_n0 param='(t_set_n0-t_clear_n0)*1e9'
.meas tran gate_skew_ns param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(skew_p8),abs(skew_n8)),abs(skew_p7)),abs(skew_n7)),abs(skew_p6)),abs(skew_n6)),abs(skew_p5)),abs(skew_n5)),abs(skew_p4)),abs(skew_n4)),abs(skew_p3)),abs(skew_n3)),abs(skew_p2)),abs(skew_n2)),abs(skew_p1)),abs(skew_n1)),abs(skew_p0)),abs(skew_n0))'

* lowest top over each frame's trials, which must stay above ground
.meas tran topp_min0 min v(xcore.topp) from=93.7500n to=140.6250n
.meas tran topn_min0 min v(xcore.topn) from=93.7500n to=140.6250n
.meas tran topp_min1 min v(xcore.topp) from=218.7500n to=703.1250n
.meas tran topn_min1 min v(xcore.topn) from=218.7500n to=703.1250n
.meas tran top_min_v param='min(min(topp_min0,topn_min0),min(topp_min1,topn_min1))'

.control
run

* the transient must reach its stop time
* A run that stops early prints no measures after the stop, or keeps their last values in a script.
let reached = time[length(time) - 1]
if reached lt tstop - 1p
  echo "error: the transient stopped at $&reached s, short of its stop time of $&tstop s"
  quit 1
end

* Quit here, because ngspice in batch mode would run the netlist's .tran again for its .meas lines.
quit 0
.endc
.end
