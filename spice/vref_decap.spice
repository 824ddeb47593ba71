* vref_decap: 20 pF of cap_cmim on VREF
.subckt vref_decap vref vss
* eight 41 x 41 um plates, 2.53 pF each, 20.2 pF in all
xc1 vref vss cap_cmim w=41u l=41u
xc2 vref vss cap_cmim w=41u l=41u
xc3 vref vss cap_cmim w=41u l=41u
xc4 vref vss cap_cmim w=41u l=41u
xc5 vref vss cap_cmim w=41u l=41u
xc6 vref vss cap_cmim w=41u l=41u
xc7 vref vss cap_cmim w=41u l=41u
xc8 vref vss cap_cmim w=41u l=41u
.ends vref_decap
