kickback: strobe kick at the decision, the comparator's flip point with the arrays at either end of the code range
.param vinp=0.5 pside=1 nside=0 tedge=150p vtrial=0
.param topen=5n tlift=6n ttrial=8n tstrobe=12n tsettle=6n

.include $ROOT/benches/array_fixture.inc

* bootstraps off, tops released at 0.3 V, then lifted to the decision common mode as in a conversion
vtrk trk 0 0
vts ts_src 0 pwl(0 {vdd} {topen} {vdd} {topen+tedge} 0)
rts ts_src ts 50
vglift glift_src 0 pwl(0 {vdd} {tlift} {vdd} {tlift+tedge} 0)
rglift glift_src glift 50
vhold hold_src 0 {vdd}
rhold hold_src hold 50
vcclk cclk_src 0 pwl(0 0 {tstrobe} 0 {tstrobe+tedge} {vdd})
rcclk cclk_src cclk 50

* pside = 1 puts every P plate on VREF through its PMOS driver, pside = 0 on VSS through its NMOS
vpgp pgp_src 0 {vdd*(1-pside)}
vngp ngp_src 0 {vdd*(1-pside)}
vgp gp_src 0 {vdd*(1-pside)}
vpgn pgn_src 0 {vdd*(1-nside)}
vngn ngn_src 0 {vdd*(1-nside)}
vgn gn_src 0 {vdd*(1-nside)}
rpgp pgp_src pgp 50
rngp ngp_src ngp 50
rgp gp_src gp 50
rpgn pgn_src pgn 50
rngn ngn_src ngn 50
rgn gn_src gn 50

* trial difference
* A step on one 5 x 5 um capacitor sets the tops apart after they are released, and its twin on the
* other top goes to ground, so that both tops carry the same load. About 6 mV of difference a volt.
vtrial trial_src 0 pwl(0 0 {ttrial} 0 {ttrial+tedge} {vtrial})
rtrial trial_src trial 50
xtrialp topp trial cap_cmim w=5u l=5u
xtrialn topn 0 cap_cmim w=5u l=5u

.csparam tstrobe={tstrobe}
.csparam tsettle={tsettle}
.csparam vdd={vdd}

.control
save v(topp) v(topn) v(cclk) v(xcmp.latp) v(xcmp.latn)

* flip point at code 1023 and at code 0
* Each bisection step reads the top difference just before the strobe and the latch after it. The
* flip point is the mean of the differences of the last steps on either side, which the trial step
* reaches through a coupling that need not be known.
let steps = 11
let decided = vdd/2
let tbefore = tstrobe - 0.1n
let tend = tstrobe + tsettle
let step = 0
let low = -1.5
let upper = 1.5
let mid = 0
let difference_low = 1e9
let difference_high = 1e9
let before = 0
let latch = 0
let flip_high = 0
let flip_low = 0
let common = 0
let common_high = 0
let resolution = 0

foreach state 1 2
  if $state = 1
    alterparam pside = 1
    alterparam nside = 0
  else
    alterparam pside = 0
    alterparam nside = 1
  end
  let low = -1.5
  let upper = 1.5
  let difference_low = 1e9
  let difference_high = 1e9
  let step = 0
  while step < steps
    let mid = (low + upper)/2
    alterparam vtrial = $&mid
    reset
    tran 5p $&tend

    * the transient must reach its stop time
    * The stop time reached tran as text, rounded, so the check reads it back the same way.
    let target = $&tend
    let reached = time[length(time) - 1]
    if reached lt target - 1p
      echo "error: the transient stopped at $&reached s, short of its stop time of $&tend s"
      quit 1
    end

    let before = 1e9
    let latch = 0
    let common = 0
    let difference = v(topp) - v(topn)
    let centre = (v(topp) + v(topn))/2
    let regenerated = v(xcmp.latp) - v(xcmp.latn)
    meas tran before find difference at=$&tbefore
    meas tran common find centre at=$&tbefore
    meas tran latch find regenerated at=$&tend
    if abs(before) > 1
      echo "error: no top difference read"
      quit 1
    end
    if abs(latch) < decided
      echo "error: the latch has not decided $&tsettle s after the strobe"
      quit 1
    end
    if latch > 0
      let upper = mid
      let difference_high = before
    else
      let low = mid
      let difference_low = before
    end
    let step = step + 1
  end
  if difference_low > 1
    echo "error: the flip point lies above the trial range"
    quit 1
  end
  if difference_high > 1
    echo "error: the flip point lies below the trial range"
    quit 1
  end
  if $state = 1
    let flip_high = 1e3*(difference_low + difference_high)/2
    let common_high = 1e3*common
    let resolution = 1e3*abs(difference_high - difference_low)
  else
    let flip_low = 1e3*(difference_low + difference_high)/2
  end
end

* A kick that lifts topp against topn at code 1023 lowers that code's flip point, and the model
* takes such a kick as positive.
let kick_code_mv = (flip_low - flip_high)/2
let flip_high_mv = flip_high
let flip_low_mv = flip_low
let common_mv = common_high
let resolution_mv = resolution
print flip_high_mv flip_low_mv resolution_mv common_mv kick_code_mv
.endc
.end
