* comparator bias: 2 uA drawn from its bias pin by an NMOS copy of a bench current, as the Vcm
* generator draws it at the top level
ibench_cmp vdda cbias_ref 2u
xcbias_ref cbias_ref cbias_ref 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbias_out cbias cbias_ref 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
