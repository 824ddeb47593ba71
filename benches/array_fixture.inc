* array fixture: both bootstraps into the CDAC, loaded by the comparator, with the top level's wiring
* A deck that includes it sets the parameter vinp and drives ts, trk, cclk, pgp, ngp, pgn, ngn, gp,
* gn, glift and hold.

* supplies and reference
vdda vdda 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 10
xdecap vref 0 vref_decap

* inputs, 200 ohm a side
vinp_src vinp_src 0 {vinp}
vinn_src vinn_src 0 {1-vinp}
rinp vinp_src vinp 200
rinn vinn_src vinn 200

* top-plate common mode, with a 3 pF kit capacitor in place of the generator's own decap
vcm_src vcm_src 0 0.3
rcm vcm_src vcm 50
xcmdecap vcm 0 cap_cmim w=44.7u l=44.7u

* switches, array and comparator
xbsp vdda 0 vinp trk p9 p8 p7 p6 p5 ps bootstrap
xbsn vdda 0 vinn trk n9 n8 n7 n6 n5 ns bootstrap
xcdac vref 0 vcm ts topp topn
+ p9 p8 p7 p6 p5 ps n9 n8 n7 n6 n5 ns
+ pgp pgp pgp pgp pgp ngp ngp ngp ngp ngp gp gp gp gp gp
+ pgn pgn pgn pgn pgn ngn ngn ngn ngn ngn gn gn gn gn gn
+ glift hold cdac
xcmp vdda 0 topp topn cclk outp outn cbias comparator
* comparator bias: 2 uA drawn from its bias pin by an NMOS copy of a bench current, as the Vcm
* generator draws it at the top level
ibench_cmp vdda cbias_ref 2u
xcbias_ref cbias_ref cbias_ref 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbias_out cbias cbias_ref 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u


* estimated wiring, as at the top level
cw_vcm vcm 0 30f
cw_topp topp 0 8f
cw_topn topn 0 8f
cw_outp outp 0 5f
cw_ts ts 0 25f
cw_trk trk 0 25f
cw_p9 p9 0 10f
cw_p8 p8 0 8f
cw_p7 p7 0 6f
cw_p6 p6 0 5f
cw_p5 p5 0 5f
cw_ps ps 0 5f
cw_n9 n9 0 10f
cw_n8 n8 0 8f
cw_n7 n7 0 6f
cw_n6 n6 0 5f
cw_n5 n5 0 5f
cw_ns ns 0 5f
