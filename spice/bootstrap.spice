* bootstrap: gate-boosted NMOS sampling switch, one finger group per plate
.subckt bootstrap vdda vss vin trk s16 s8 s4 s2 s1 s0

* track inverse
* The weak long pull-up starts the gate discharge only after the bottom plate has begun to fall,
* which keeps the discharge cascode under 1.45 V of drain-source voltage at ss_cold.
xinvp trkb trk vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn trkb trk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* late release of the bottom plate
* The bottom plate stays at VSS for about 1.2 ns after trk rises, so the gate first rises to
* about VDDA and the plates move most of the way to the input before the boost is added on
* top. A plate left at the opposite rail then never faces the full Vin + 0.93 VDDA on the gate.
* pull-up grounds the bottom plate within about 0.3 ns of trk falling
xreleasep release trk vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak long pull-down into a 1 x 1 um gate load, 1.2 ns at ff_hot and 1.3 ns at ss_cold
xreleasen release trk vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xreleasec vss release vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost capacitor
* 600 fF, 13 times the gate and top-plate load at ff_hot, bottom plate on the input side
xboost top bottom cap_cmim w=20u l=20u

* precharge in hold
* refills the few tens of fC lost each cycle within the 190 ns hold phase
xcharge top gate vdda top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wide enough to hold the bottom plate near VSS while the gate charges through the capacitor
xbottom bottom release vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate discharge
* cascode at VDDA, six times the discharge device, so the cascode node stays high while the gate falls
xcascode gate vdda cascode vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* gate below 0.5 V within 0.7 ns (ff_hot) to 1.0 ns (ss_cold) of trk falling
xdischarge cascode trkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds the cascode node at VDDA while tracking, so the cascode sees at most gate - VDDA
xcascodeup cascode trkb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* boost transfer
* gate rise of 0.1 to 0.2 ns
xtransfer gate transfer top top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* small, so the track-on pull-down overrides it at the start of tracking
xtransferoff transfer gate top top sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pull the transfer gate to the bottom plate and hold it there while tracking
xtransferon transfer trk bottom vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtransferhold transfer gate bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input reference
* carries no current once settled, small to keep the input load low while the bottom is held
xinput bottom gate vin vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch fingers
* 0.3 um per plate unit, 9.6 um in all. That is 200 ohm at Vin = 1.0 V, ss_cold, against the
* 500 ohm budget, and leaves the third-order Ron(v) term well below its share.
xs16 s16 gate vin vss sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xs8 s8 gate vin vss sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xs4 s4 gate vin vss sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xs2 s2 gate vin vss sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xs1 s1 gate vin vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs0 s0 gate vin vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wiring of the gate net to the fingers
cwire_gate gate vss 8f
.ends bootstrap
