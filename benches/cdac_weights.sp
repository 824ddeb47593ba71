* cdac_weights: bit weights of the differential CDAC from top-node steps, plate by plate
.param start=60n slot=20n edge=200p

* supplies and reference
vrefs vref_src 0 {vref}
rref vref_src vref 10
vcms vcm_src 0 0.3
rcm vcm_src vcm 50

* reset and lift
* The tops are reset to vcm with every plate at VSS, then the switches open and the lift rises
* as it does after sampling, so the tops sit near 0.43 V while the plates step.
vtss tssrc 0 pwl(0 {vdd} 30n {vdd} {30n+edge} 0)
rts tssrc ts 50
vglifts gliftsrc 0 pwl(0 {vdd} 40n {vdd} {40n+edge} 0)
rglift gliftsrc glift 50
rhold vdda hold 50
vdda vdda 0 {vdd}

* plate steps
* Step j (0 to 9 for bits 9 to 0, then 10 for the whole LSB sub-array) pulls its gate low from
* start + 2j slot to start + (2j+1) slot, which takes its plates from VSS to VREF and back.
* A gate drives both halves of a split-gate driver, on both sides at once.
.param j9=0 j8=1 j7=2 j6=3 j5=4 j4=5 j3=6 j2=7 j1=8 j0=9 jall=10
vg9 g9src 0 pwl(0 {vdd} {start+2*j9*slot} {vdd} {start+2*j9*slot+edge} 0
+ {start+(2*j9+1)*slot} 0 {start+(2*j9+1)*slot+edge} {vdd})
vg8 g8src 0 pwl(0 {vdd} {start+2*j8*slot} {vdd} {start+2*j8*slot+edge} 0
+ {start+(2*j8+1)*slot} 0 {start+(2*j8+1)*slot+edge} {vdd})
vg7 g7src 0 pwl(0 {vdd} {start+2*j7*slot} {vdd} {start+2*j7*slot+edge} 0
+ {start+(2*j7+1)*slot} 0 {start+(2*j7+1)*slot+edge} {vdd})
vg6 g6src 0 pwl(0 {vdd} {start+2*j6*slot} {vdd} {start+2*j6*slot+edge} 0
+ {start+(2*j6+1)*slot} 0 {start+(2*j6+1)*slot+edge} {vdd})
vg5 g5src 0 pwl(0 {vdd} {start+2*j5*slot} {vdd} {start+2*j5*slot+edge} 0
+ {start+(2*j5+1)*slot} 0 {start+(2*j5+1)*slot+edge} {vdd})
vg4 g4src 0 pwl(0 {vdd} {start+2*j4*slot} {vdd} {start+2*j4*slot+edge} 0
+ {start+(2*j4+1)*slot} 0 {start+(2*j4+1)*slot+edge} {vdd}
+ {start+2*jall*slot} {vdd} {start+2*jall*slot+edge} 0
+ {start+(2*jall+1)*slot} 0 {start+(2*jall+1)*slot+edge} {vdd})
vg3 g3src 0 pwl(0 {vdd} {start+2*j3*slot} {vdd} {start+2*j3*slot+edge} 0
+ {start+(2*j3+1)*slot} 0 {start+(2*j3+1)*slot+edge} {vdd}
+ {start+2*jall*slot} {vdd} {start+2*jall*slot+edge} 0
+ {start+(2*jall+1)*slot} 0 {start+(2*jall+1)*slot+edge} {vdd})
vg2 g2src 0 pwl(0 {vdd} {start+2*j2*slot} {vdd} {start+2*j2*slot+edge} 0
+ {start+(2*j2+1)*slot} 0 {start+(2*j2+1)*slot+edge} {vdd}
+ {start+2*jall*slot} {vdd} {start+2*jall*slot+edge} 0
+ {start+(2*jall+1)*slot} 0 {start+(2*jall+1)*slot+edge} {vdd})
vg1 g1src 0 pwl(0 {vdd} {start+2*j1*slot} {vdd} {start+2*j1*slot+edge} 0
+ {start+(2*j1+1)*slot} 0 {start+(2*j1+1)*slot+edge} {vdd}
+ {start+2*jall*slot} {vdd} {start+2*jall*slot+edge} 0
+ {start+(2*jall+1)*slot} 0 {start+(2*jall+1)*slot+edge} {vdd})
vg0 g0src 0 pwl(0 {vdd} {start+2*j0*slot} {vdd} {start+2*j0*slot+edge} 0
+ {start+(2*j0+1)*slot} 0 {start+(2*j0+1)*slot+edge} {vdd}
+ {start+2*jall*slot} {vdd} {start+2*jall*slot+edge} 0
+ {start+(2*jall+1)*slot} 0 {start+(2*jall+1)*slot+edge} {vdd})
rg9 g9src g9 50
rg8 g8src g8 50
rg7 g7src g7 50
rg6 g6src g6 50
rg5 g5src g5 50
rg4 g4src g4 50
rg3 g3src g3 50
rg2 g2src g2 50
rg1 g1src g1 50
rg0 g0src g0 50

xdut vref 0 vcm ts topp topn
+ p9 p8 p7 p6 p5 ps n9 n8 n7 n6 n5 ns
+ g9 g8 g7 g6 g5 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0
+ g9 g8 g7 g6 g5 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0
+ glift hold cdac

* estimated wiring, as at the top level
cw_topp topp 0 8f
cw_topn topn 0 8f
cw_ts ts 0 25f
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

.csparam start={start}
.csparam slot={slot}

.options method=gear
.control
save v(topp) v(topn)
let tstop = start + 23*slot
* A 100 ps step bound reads the same weights as 20 ps, within 1e-4 LSB, in a quarter of the time.
tran 100p $&tstop

* step of each top node, up and back
* Half the difference of the rising and the falling step cancels a slow drift of the floating top.
let stepp = vector(11)
let stepn = vector(11)
let j = 0
while j < 11
  let tbefore = start + 2*j*slot - 0.5n
  let tup = start + (2*j + 1)*slot - 0.5n
  let tback = start + (2*j + 2)*slot - 0.5n
  let pbefore = 1e9
  let pup = 1e9
  let pback = 1e9
  let nbefore = 1e9
  let nup = 1e9
  let nback = 1e9
  meas tran pbefore find v(topp) at=$&tbefore
  meas tran pup find v(topp) at=$&tup
  meas tran pback find v(topp) at=$&tback
  meas tran nbefore find v(topn) at=$&tbefore
  meas tran nup find v(topn) at=$&tup
  meas tran nback find v(topn) at=$&tback
  if pbefore + pup + pback + nbefore + nup + nback > 1e8
    echo "error: a top-node step was not read"
    quit 1
  end
  let stepp[$&j] = ((pup - pbefore) - (pback - pup))/2
  let stepn[$&j] = ((nup - nbefore) - (nback - nup))/2
  let j = j + 1
end

* both tops must follow their plates
if stepp[4] < 1m
  echo "error: topp does not follow its plates"
  quit 1
end
if stepn[4] < 1m
  echo "error: topn does not follow its plates"
  quit 1
end

* LSB sub-array against the one-unit MSB plate, the worse side
let lsb_weight_p = 32*stepp[10]/stepp[4]
let lsb_weight_n = 32*stepn[10]/stepn[4]
let lsb_weight_error_lsb = abs(lsb_weight_p - 31)
if abs(lsb_weight_n - 31) > lsb_weight_error_lsb
  let lsb_weight_error_lsb = abs(lsb_weight_n - 31)
end
let lsb_array_weight_lsb = 32*(stepp[10] + stepn[10])/(stepp[4] + stepn[4])

* differential weights
* The LSB is the whole array's step over 1023, so the weights are an end-point fit and
* bit 5 weighs 32 only if the LSB sub-array weighs 31.
let step = stepp + stepn
let lsb = (step[0] + step[1] + step[2] + step[3] + step[4] + step[5] + step[6] + step[7] + step[8] + step[9])/1023
let w9 = step[0]/lsb
let w8 = step[1]/lsb
let w7 = step[2]/lsb
let w6 = step[3]/lsb
let w5 = step[4]/lsb
let w4 = step[5]/lsb
let w3 = step[6]/lsb
let w2 = step[7]/lsb
let w1 = step[8]/lsb
let w0 = step[9]/lsb
let dnl_msb_lsb = w9 - (w8 + w7 + w6 + w5 + w4 + w3 + w2 + w1 + w0 + 1)

* unit error from the 16-unit plate
* Bit 9 against bits 8 to 5 on one side is a ratio of 16 units to 15, so its relative error has
* a sigma of 0.359 unit sigmas. Scaled by that, the spread over samples is the unit sigma.
let unit_error_p_pct = 100*(15*stepp[0]/(16*(stepp[1] + stepp[2] + stepp[3] + stepp[4])) - 1)/0.3594
let unit_error_n_pct = 100*(15*stepn[0]/(16*(stepn[1] + stepn[2] + stepn[3] + stepn[4])) - 1)/0.3594

* MSB-side bit steps of each side, from which the model pools its unit sigma
let step_p9_mv = 1e3*stepp[0]
let step_p8_mv = 1e3*stepp[1]
let step_p7_mv = 1e3*stepp[2]
let step_p6_mv = 1e3*stepp[3]
let step_p5_mv = 1e3*stepp[4]
let step_n9_mv = 1e3*stepn[0]
let step_n8_mv = 1e3*stepn[1]
let step_n7_mv = 1e3*stepn[2]
let step_n6_mv = 1e3*stepn[3]
let step_n5_mv = 1e3*stepn[4]

let unit_step_p_mv = 1e3*stepp[4]
let unit_step_n_mv = 1e3*stepn[4]
print w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
print lsb_weight_error_lsb lsb_array_weight_lsb dnl_msb_lsb
print unit_error_p_pct unit_error_n_pct unit_step_p_mv unit_step_n_mv
print step_p9_mv step_p8_mv step_p7_mv step_p6_mv step_p5_mv
print step_n9_mv step_n8_mv step_n7_mv step_n6_mv step_n5_mv
.endc

.end
