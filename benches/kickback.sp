kickback: strobe kick on the floating tops with the array at either end of the code range
.param vinp=0.5 pside=1 nside=0 tedge=150p
.param topen=5n tlift=6n tstrobe=12n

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

.control
save v(topp) v(topn) v(cclk) v(outp) v(outn) v(vdda)

* code 1023, code 0, and both arrays on VSS
foreach state 1 2 3
  if $state = 1
    alterparam pside = 1
    alterparam nside = 0
  end
  if $state = 2
    alterparam pside = 0
    alterparam nside = 1
  end
  if $state = 3
    alterparam pside = 0
    alterparam nside = 0
  end
  reset
  tran 5p 14n
  let difference = v(topp) - v(topn)
  let common = (v(topp) + v(topn))/2
  let clock_share = v(cclk)/v(vdda)
  meas tran t_strobe when clock_share=0.5 rise=1
  meas tran before find difference at=11.9n
  meas tran common_before find common at=11.9n

  * the latch has not moved 150 ps after the strobe at any corner
  let early = t_strobe + 150p
  meas tran early_difference find difference at=$&early
  meas tran early_common find common at=$&early
  let kick = (early_difference - before)*1000
  let lift = (early_common - common_before)*1000
  echo "state $state: differential kick $&kick mV, common-mode kick $&lift mV"
  if $state = 1
    set kick_high = "$&kick"
    set common_kick = "$&lift"
  end
  if $state = 2
    set kick_low = "$&kick"
  end
  if $state = 3
    set kick_matched = "$&kick"
  end
end

let kick_code = ($kick_high - $kick_low)/2
echo "kick_common_mv = $common_kick"
echo "kick_matched_mv = $kick_matched"
echo "kick_code_mv = $&kick_code"
.endc
.end
