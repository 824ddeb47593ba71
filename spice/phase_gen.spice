* phase_gen: top-switch, bootstrap and comparator clocks on VDDA
.subckt phase_gen vdda vss sample idle strobe ts trk cclk

* top-plate switches, closed while tracking or idle
mnor1p x1 sample vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
mnor2p tsb idle x1 vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
mnor1n tsb sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
mnor2n tsb idle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
* 40 fF of switch gates, about 50 ps at ss_cold
mtsp ts tsb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
mtsn ts tsb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* bootstrap clock, delayed so the bottom plates open after the top plates
* Long-L stages loaded by gate capacitance set the delay, 0.3 ns or more at ff_hot.
md1p d1 sample vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
md1n d1 sample vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
mc1 vss d1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
md2p d2 d1 vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
md2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
mc2 vss d2 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
md3p trkb d2 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
md3n trkb d2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
mtrkp trk trkb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
mtrkn trk trkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* comparator clock
mc1p cclkb strobe vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
mc1n cclkb strobe vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
mc2p cclk cclkb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
mc2n cclk cclkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
.ends phase_gen
