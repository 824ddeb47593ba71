* noise: kT/C that the array samples, from .noise
.param vcmin=0.43 vinp=0.5 atten=0.83 units=32

* array tracking
.include $ROOT/benches/array_fixture.inc

* phases and driver gates in the track phase
* MSB drivers float their plates for the bootstraps, LSB plates, lift and hold sit at VSS.
vhigh high 0 {vdd}
vlow low 0 0
rts high ts 50
rtrk high trk 50
rpgp high pgp 50
rpgn high pgn 50
rngp low ngp 50
rngn low ngn 50
rgp high gp 50
rgn high gn 50
rglift high glift 50
rhold low hold 50
rcclk low cclk 50

* charge that the top switches will freeze, in volts of input
* Every unit on a top node holds C (Vtop - Vbottom). The 32 sampling units carry the input,
* and the lift group, the bridge and the wiring only add top-node charge. The probe loads nothing.
bqp qp 0 v=(38*v(topp) - 16*v(p9) - 8*v(p8) - 4*v(p7) - 2*v(p6) - v(p5) - v(ps) - v(xcdac.lsbp))/{units}
bqn qn 0 v=(38*v(topn) - 16*v(n9) - 8*v(n8) - 4*v(n7) - 2*v(n6) - v(n5) - v(ns) - v(xcdac.lsbn))/{units}

* a unit source that .noise refers its input to; the output alone is read
vreference reference 0 dc 0 ac 1
rreference reference 0 1k

* absolute temperature, read back after the operating point
btemp kelvin 0 v=temper+273.15
.csparam atten={atten}
.csparam vdd={vdd}

.control
* the top switches must be on, or the kT/C estimate means nothing
op
let kt = 1.380649e-23*v(kelvin)
let bottom_gap = abs(v(p9) - v(vinp))
let top_gap = abs(v(topp) - v(vcm))
print bottom_gap top_gap
if bottom_gap > 0.01
  echo "error: the bootstrap is not tracking"
  quit 1
end
if top_gap > 0.01
  echo "error: the top switch is open"
  quit 1
end

* sampled kT/C
noise v(qp,qn) vreference dec 20 1k 1t
setplot noise2
let ktc_noise_mv = 1e3*onoise_total
let ideal_mv = 1e3*sqrt(2*38*op1.kt/(1024*152e-15))
print ideal_mv
print ktc_noise_mv
echo "atten = $&atten"
.endc
.end
