* known noise sources for the noise bench's arithmetic
* A 1 kohm resistor alone at the comparator's sense node, 1 kohm into 40 fF on each drain and
* into 10 fF on each latch node of a stand-in comparator, and 1 kohm into 1 pF at the array's
* charge node. The control section is completed by the test from benches/noise.sp.
vdiff cip 0 dc 0 ac 1
rsense cip sensep 1k
rsenseload sensep 0 1e15
vsensen sensen 0 0

.subckt known_comparator ground
rdp dp ground 1k
cdp dp ground 40f
rdn dn ground 1k
cdn dn ground 40f
rlatp latp ground 1k
clatp latp ground 10f
rlatn latn ground 1k
clatn latn ground 10f
.ends known_comparator
xwindow 0 known_comparator

rcharge cip qp 1k
ccharge qp 0 1p
vqn qn 0 0
.csparam atten=0.83
