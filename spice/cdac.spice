* cdac: differential split-capacitor DAC with drivers and top-plate switches

* unit groups, 10 x 10 um cap_cmim (152 fF), top plate first
.subckt cdac_units1 top bot
xc1 top bot cap_cmim w=10u l=10u
.ends cdac_units1

.subckt cdac_units2 top bot
xc1 top bot cap_cmim w=10u l=10u
xc2 top bot cap_cmim w=10u l=10u
.ends cdac_units2

.subckt cdac_units4 top bot
xa top bot cdac_units2
xb top bot cdac_units2
.ends cdac_units4

.subckt cdac_units5 top bot
xa top bot cdac_units4
xb top bot cdac_units1
.ends cdac_units5

.subckt cdac_units8 top bot
xa top bot cdac_units4
xb top bot cdac_units4
.ends cdac_units8

.subckt cdac_units16 top bot
xa top bot cdac_units8
xb top bot cdac_units8
.ends cdac_units16

* bridge, one unit plus the LSB node's parasitic over 31 (Cb = Cu + Cp/31)
* Extracted, the LSB node carries 57 fF to fixed nodes, so Cb needs 1.8 fF over a unit. Coupling
* between the two top nodes' wiring gives 0.5 fF and 0.09 um more length the rest, which keeps the
* LSB sub-array within 0.03 LSB of 31 at every corner.
.subckt cdac_bridge top bot
xc1 top bot cap_cmim w=10u l=10.09u
.ends cdac_bridge

* split-gate drivers on VREF, one a switched MSB-side plate
* pg low pulls the plate to VREF, ng high pulls it to VSS, pg high with ng low floats it.
* A plate's residue at the strobe counts in its own bit's weight, so the widths follow the plate's
* units and b9 must settle to about 1e-4 of its step in 7.5 ns at ss_cold. The PMOS sees only
* VREF across its gate, so it is 2.7 times the NMOS.
.subckt cdac_drive16 vref vss pg ng plate
mp plate pg vref vref sg13_lv_pmos w=16u l=0.13u ng=8 as=1.74p ad=2.2p ps=20.8u pd=20.8u
mn plate ng vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.2p ad=1.0p ps=9.4u pd=6.8u
.ends cdac_drive16

.subckt cdac_drive8 vref vss pg ng plate
mp plate pg vref vref sg13_lv_pmos w=8u l=0.13u ng=4 as=0.87p ad=1.1p ps=10.4u pd=10.4u
mn plate ng vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.68p ad=0.51p ps=4.7u pd=3.4u
.ends cdac_drive8

.subckt cdac_drive4 vref vss pg ng plate
mp plate pg vref vref sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.51p ps=5.7u pd=4.3u
mn plate ng vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.7u pd=3.7u
.ends cdac_drive4

.subckt cdac_drive2 vref vss pg ng plate
mp plate pg vref vref sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
mn plate ng vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.2u pd=2.2u
.ends cdac_drive2

.subckt cdac_drive1 vref vss pg ng plate
mp plate pg vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
mn plate ng vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.5u pd=1.5u
.ends cdac_drive1

* LSB inverters, gates tied
* The same widths as the MSB side's drivers for the same units. A plate behind the bridge still
* moves the whole of VREF and its residue counts in its own weight, and at ss_cold half these
* widths left bit 3's plates 1 % short at the strobe.
.subckt cdac_inv16 vref vss g plate
mp plate g vref vref sg13_lv_pmos w=16u l=0.13u ng=8 as=1.74p ad=2.2p ps=20.8u pd=20.8u
mn plate g vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.2p ad=1.0p ps=9.4u pd=6.8u
.ends cdac_inv16

.subckt cdac_inv8 vref vss g plate
mp plate g vref vref sg13_lv_pmos w=8u l=0.13u ng=4 as=0.87p ad=1.1p ps=10.4u pd=10.4u
mn plate g vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.68p ad=0.51p ps=4.7u pd=3.4u
.ends cdac_inv8

.subckt cdac_inv4 vref vss g plate
mp plate g vref vref sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.51p ps=5.7u pd=4.3u
mn plate g vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.7u pd=3.7u
.ends cdac_inv4

.subckt cdac_inv2 vref vss g plate
mp plate g vref vref sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
mn plate g vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.2u pd=2.2u
.ends cdac_inv2

.subckt cdac_inv1 vref vss g plate
mp plate g vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
mn plate g vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.5u pd=1.5u
.ends cdac_inv1

* lift driver, faster than any bit driver so the tops do not dip below ground as the first trial lands
* 3.2 um of PMOS a unit against 1 um on b9. With 8 um the doubled bit drivers beat it and the tops
* reached -27 mV at ff_hot.
.subckt cdac_lift vref vss g plate
mp plate g vref vref sg13_lv_pmos w=16u l=0.13u ng=8 as=1.74p ad=2.2p ps=20.8u pd=20.8u
mn plate g vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.7u pd=3.7u
.ends cdac_lift

* one side: MSB array, sampling-only unit, lift group, bridge, LSB array, switches
.subckt cdac_side vref vss vcm ts top lsb b9 b8 b7 b6 b5 bs
+ pg9 pg8 pg7 pg6 pg5 ng9 ng8 ng7 ng6 ng5 g4 g3 g2 g1 g0 glift hold

* MSB sub-array, sampled on its bottom plates
xc9 top b9 cdac_units16
xc8 top b8 cdac_units8
xc7 top b7 cdac_units4
xc6 top b6 cdac_units2
xc5 top b5 cdac_units1
xcs top bs cdac_units1

xd9 vref vss pg9 ng9 b9 cdac_drive16
xd8 vref vss pg8 ng8 b8 cdac_drive8
xd7 vref vss pg7 ng7 b7 cdac_drive4
xd6 vref vss pg6 ng6 b6 cdac_drive2
xd5 vref vss pg5 ng5 b5 cdac_drive1
* sampling-only unit returns to VSS after sampling, 1 kohm is plenty for one unit
mhold bs hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* lift group, VSS while tracking and VREF for the whole conversion
xcl top lift cdac_units5
xdl vref vss glift lift cdac_lift

* bridge, top plate on the LSB node to keep that node's parasitic low
xcb lsb top cdac_bridge

* LSB sub-array, held at VSS while tracking
xc4 lsb l4 cdac_units16
xc3 lsb l3 cdac_units8
xc2 lsb l2 cdac_units4
xc1 lsb l1 cdac_units2
xc0 lsb l0 cdac_units1
xd4 vref vss g4 l4 cdac_inv16
xd3 vref vss g3 l3 cdac_inv8
xd2 vref vss g2 l2 cdac_inv4
xd1 vref vss g1 l1 cdac_inv2
xd0 vref vss g0 l0 cdac_inv1

* top-plate switches to vcm
* MSB: 400 ohm at ss_cold with the gate at 1.08 V and the source at 0.3 V, no wider to keep leakage at ff_hot down
mtop top ts vcm vss sg13_lv_nmos w=9u l=0.13u ng=6 as=1.4p ad=1.1p ps=13.2u pd=10.1u
* LSB: about 7 time constants of reset per frame at ss_cold, small drain to add little to the LSB node
mtopl lsb ts vcm vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.7u pd=3.7u
.ends cdac_side

.subckt cdac vref vss vcm ts topp topn
+ p9 p8 p7 p6 p5 ps n9 n8 n7 n6 n5 ns
+ pgp9 pgp8 pgp7 pgp6 pgp5 ngp9 ngp8 ngp7 ngp6 ngp5 gp4 gp3 gp2 gp1 gp0
+ pgn9 pgn8 pgn7 pgn6 pgn5 ngn9 ngn8 ngn7 ngn6 ngn5 gn4 gn3 gn2 gn1 gn0
+ glift hold
xp vref vss vcm ts topp lsbp p9 p8 p7 p6 p5 ps
+ pgp9 pgp8 pgp7 pgp6 pgp5 ngp9 ngp8 ngp7 ngp6 ngp5 gp4 gp3 gp2 gp1 gp0 glift hold cdac_side
xn vref vss vcm ts topn lsbn n9 n8 n7 n6 n5 ns
+ pgn9 pgn8 pgn7 pgn6 pgn5 ngn9 ngn8 ngn7 ngn6 ngn5 gn4 gn3 gn2 gn1 gn0 glift hold cdac_side
.ends cdac
