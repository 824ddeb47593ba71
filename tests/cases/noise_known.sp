* known noise sources for the noise bench's arithmetic
* A 1 kohm resistor alone at the comparator's sense node, and 1 kohm into 1 pF at the
* array's charge node. The control section is completed by the test from benches/noise.sp.
vdiff cip 0 dc 0 ac 1
rsense cip sensep 1k
rsenseload sensep 0 1e15
vsensen sensen 0 0
rcharge cip qp 1k
ccharge qp 0 1p
vqn qn 0 0
.csparam atten=0.83
