* comparator: PMOS-input StrongARM latch with NOR SR latch

* tail and input pair, apart so that the noise bench can bias them as they integrate
.subckt comparator_input vdda clkb inp inn dp dn
* tail
xtail tail clkb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* input pair
* 24 um for noise: the wider pair has more gm and its drains integrate longer, 0.28 mV at ff_hot
* 0.5 um length for offset and flicker noise
xinp dp inp tail vdda sg13_lv_pmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xinn dn inn tail vdda sg13_lv_pmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
.ends comparator_input

.subckt comparator vdda vss inp inn clk outp outn

* clock inverter
xclkp clkb clk vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclkn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail and input pair
xinput vdda clkb inp inn dp dn comparator_input

* integration capacitance
* At ff_hot the drains reach the latch's threshold so soon that the pair gives the latch only about
* twice its own offset in gain, and the latch's mismatch set 6.7 mV of offset sigma. 37 fF on each
* drain stretches the integration, which brings it to about 3.3 mV and costs 1 ns of decision time
* at ss_cold (2.5 ns).
xintp dp vss cap_cmim w=5u l=5u
xintn dn vss cap_cmim w=5u l=5u

* kickback cancellation
* The tail turning on lifts both tops, and the arrays' PMOS and NMOS plate drivers turn part of that
* into a differential kick that follows the code. A smaller copy of the pair runs the pair's own
* transition backwards on the same edge (drains and source fall from VDDA, the source to a threshold
* above the tops), so its charge follows supply, threshold and temperature as the pair's kick does.
xkickp kick clk vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkickn kick clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkickpre kicktail clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkickrp kick inp kicktail vdda sg13_lv_pmos w=11u l=0.5u ng=5 as=2.42p ad=2.42p ps=15.4u pd=15.4u
xkickrn kick inn kicktail vdda sg13_lv_pmos w=11u l=0.5u ng=5 as=2.42p ad=2.42p ps=15.4u pd=15.4u

* cross-coupled pmos
xlpp latp latn dn vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlpn latn latp dp vdda sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled nmos
xlnp latp latn vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlnn latn latp vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset
xrdp dp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdn dn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrlp latp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrln latn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters
xbpp setb latp vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbpn setb latp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbnp rstb latn vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbnn rstb latn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sr latch
xsp1 outp setb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 outp outn vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn1 outp setb sp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn2 sp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsq1 outn rstb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsq2 outn outp vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsm1 outn rstb sn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsm2 sn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator
