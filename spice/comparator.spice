* comparator: PMOS-input StrongARM latch with NOR SR latch

* tail and input pair, apart so that the noise bench can bias them as they integrate
.subckt comparator_input vdda clkb inp inn dp dn pbias
* tail
* The tail copies the bias diode, so at tt and ff_hot the pair integrates on a set current and stays
* near weak inversion. A switch at full drive let the pair's overdrive follow process and supply, and
* at ff_hot the drains reached the latch's threshold after 0.44 ns with a gain of only 3.6. At ss_cold
* the copy runs out of headroom and the pair takes what the supply gives.
* 100 diode units, 200 uA at tt
xtailsrc tailsrc pbias vdda vdda sg13_lv_pmos w=200u l=0.5u ng=100 as=38.6p ad=38p ps=242.6u pd=238u
* switch, 16 um for a 20 mV drop at ss_cold
xtail tail clkb tailsrc vdda sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* input pair
* 48 um, so that the set current leaves it near weak inversion, where it has the most gain for its
* current, and ss_cold still draws enough from the supply to decide in time
* 0.5 um length for offset and flicker noise
xinp dp inp tail vdda sg13_lv_pmos w=48u l=0.5u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
xinn dn inn tail vdda sg13_lv_pmos w=48u l=0.5u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
.ends comparator_input

.subckt comparator vdda vss inp inn clk outp outn ibias

* clock inverter
xclkp clkb clk vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclkn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail bias
* One 2/0.5 unit on the 2 uA that the Vcm generator copies from IBIAS. The capacitor holds its gate
* while the tail switches, which pulls it down by about 30 mV for a strobe.
xbias ibias ibias vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbiascap ibias vdda cap_cmim w=20u l=20u

* tail and input pair
xinput vdda clkb inp inn dp dn ibias comparator_input

* integration capacitance
* 54 fF on each drain, so that the pair's own noise and the drains' reset kT/C integrate on more
* charge (both fall as the square root of this capacitance)
xintp dp vss cap_cmim w=6u l=6u
xintn dn vss cap_cmim w=6u l=6u

* kickback cancellation
* The tail turning on lifts both tops, and the arrays' PMOS and NMOS plate drivers turn part of that
* into a differential kick that follows the code. A smaller copy of the pair runs the pair's own
* transition backwards on the same edge (drains and source fall from VDDA, the source to a threshold
* above the tops), so its charge follows supply, threshold and temperature as the pair's kick does.
* A third of the pair's width leaves at most 0.4 mV of kick over the corners and the ss, -40 C, 1.32 V
* crossing: at 22 um ff_hot went to -0.7 mV, at 11 um the crossing to +0.8 mV.
xkickp kick clk vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xkickn kick clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkickpre kicktail clk vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkickrp kick inp kicktail vdda sg13_lv_pmos w=16u l=0.5u ng=8 as=3.52p ad=3.52p ps=22.4u pd=22.4u
xkickrn kick inn kicktail vdda sg13_lv_pmos w=16u l=0.5u ng=8 as=3.52p ad=3.52p ps=22.4u pd=22.4u

* cross-coupled pmos
* 4 um and 2 um regenerate fast enough at ss_cold to pay for the longer integration
xlpp latp latn dn vdda sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlpn latn latp dp vdda sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled nmos
xlnp latp latn vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlnn latn latp vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
