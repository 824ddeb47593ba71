* first_trial: leakage charge lost from the top nodes during the first trial at VinP = 1.0 V, VinN = 0
* The tops are held at their first-trial voltages (from the whole-ADC run at ff_hot, 0.045 and 0.88 V,
* and 0 V for the P top as a harder case) and the current into them is read at the held node.
.param vtp=0.045 vtn=0.88 ttrial=15.625n tstop=20n
.csparam tstop={tstop}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref 10
vcm vcm 0 0.3
vts ts 0 0
vtopp topp 0 {vtp}
vtopn topn 0 {vtn}
vtopz topz 0 0

* first-trial code: P array 1000000000, N array its complement, lift up, sampling-only plates at VSS
xdut vref 0 vcm ts topp topn p9 p8 p7 p6 p5 ps n9 n8 n7 n6 n5 ns
+ 0 vddd vddd vddd vddd 0 vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd 0 0 0 0 vddd 0 0 0 0 0 0 0 0 0 0 vddd cdac
xcmp vdda 0 topp topn 0 outp outn cbias comparator
.include $ROOT/benches/bias_fixture.inc
xlp bufp outp vddd 0 sg13g2_buf_1
xln bufn outn vddd 0 sg13g2_buf_1

* the same array with its P top at 0 V
xdutz vref 0 vcm ts topz topnz p9z p8z p7z p6z p5z psz n9z n8z n7z n6z n5z nsz
+ 0 vddd vddd vddd vddd 0 vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd 0 0 0 0 vddd 0 0 0 0 0 0 0 0 0 0 vddd cdac
vtopnz topnz 0 {vtn}

.tran 0.1n {tstop}
.meas tran ip avg i(vtopp) from=15n to=20n
.meas tran in avg i(vtopn) from=15n to=20n
.meas tran iz avg i(vtopz) from=15n to=20n
.meas tran charge_lost_p_fc param='ip*ttrial*1e15'
.meas tran charge_lost_n_fc param='in*ttrial*1e15'
.meas tran charge_lost_p0_fc param='iz*ttrial*1e15'
* in LSB at the input: 5.8 pF top node, 0.83 attenuation
.meas tran charge_lost_lsb param='max(max(abs(ip),abs(in)),abs(iz))*ttrial/5.8p/1.953m/0.83'

.control
run

* the transient must reach its stop time
* A run that stops early prints no measures after the stop, or keeps their last values in a script.
let reached = time[length(time) - 1]
if reached lt tstop - 1p
  echo "error: the transient stopped at $&reached s, short of its stop time of $&tstop s"
  quit 1
end

* Quit here, because ngspice in batch mode would run the netlist's .tran again for its .meas lines.
quit 0
.endc
.end
