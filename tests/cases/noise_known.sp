* known charge noise for the noise bench's kT/C lines
* 1 kohm into 1 pF at the array's charge node qp, with qn at ground. The control section is
* completed by the test from benches/noise.sp.
vreference reference 0 dc 0 ac 1
rreference reference 0 1k
rcharge reference qp 1k
ccharge qp 0 1p
vqn qn 0 0
.csparam atten=0.83
