# bafsplitsar

bafsplitsar is a 10-bit, 4 MS/s differential SAR ADC hard macro for a microcontroller's analog subsystem, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It converts a 2 V peak-to-peak differential input around 0.5 V against a 1.0 V reference, in 16 cycles of a 64 MHz clock, and has a power-down pin with a defined wake-up.

A split-capacitor CDAC samples the input on the bottom plates of its MSB sub-array through gate-bootstrapped NMOS switches, while NMOS switches hold its top plates at 0.3 V. After sampling, a five-unit lift group raises both top nodes by 0.13 V, so that every top plate stays above ground and the PMOS-input StrongARM comparator decides small inputs near 0.43 V. Every switch therefore works at 1.08 V, slow and cold, where Vthn + |Vthp| exceeds the supply. The SAR logic is SystemVerilog, co-simulated in ngspice through d_cosim and Verilator, and hardened through the stock OpenROAD flow on sg13g2_stdcell. A Python model, fed by block simulations at each corner and mismatch draw, gives SNDR and linearity. The comparator's tail copies a 2 uA bias that the Vcm generator takes from IBIAS, so the pair integrates on a set current and gives the latch enough gain for the specification's noise at every corner. After reset or a power-down release the converter tracks for one frame and converts one warm-up frame without DRDY, so every code that DRDY flags is a settled one.

```
 VINP -200R- bootstrap (P) ==> MSB plates -+                      +-- topp --+
                                           | cdac: P and N arrays,|          comparator -- cmp --+
 VINN -200R- bootstrap (N) ==> MSB plates -+ drivers, lift, bridge+-- topn --+     ^ 2 uA tail bias|
                                             top switches <-- vcm <-- vcm_gen <-- IBIAS, VREF    |
 VREF -10R-+-- vref_decap              ^ split gates (standard-cell decode on VDDD)             |
           +-- bit drivers             |                                                         v
 CLK, RST_N, PD --> sar_logic (SystemVerilog, d_cosim) --> sample, strobe --> phase_gen --> ts, trk, cclk
                          |
                          +--> DOUT[9:0], DRDY
```

## Results

The datasheet, `doc/datasheet.rst`, has the full electrical characteristics with min, typ and max over the corners, the timing, the power-down and wake-up characterisation, area, power and plots. The table below gives the rows that the specification binds and the project's rows on transistors. Model rows come from `model/` with its parameters taken from block runs of the same corner and mismatch draw (10 draws a corner). Transistor rows simulate the whole converter with the drawn CDAC as extracted (capacitance only), the other blocks as schematics with estimated wire loads and the logic co-simulated. Every figure is from `signoff run` on `signoff/cdac.toml` and `signoff/adc.toml` in the clean-clone CI run of commit 5af2597, which writes the full tables to `build/signoff/NAME/spec/table.md`.

| Row | Limit | tt | ss_cold | ff_hot | View, bench |
|---|---|---|---|---|---|
| sndr, worst of 10 draws | at least 56 dB | 60.1 | 60.8 | 58.9 | model, `model` |
| sndr_transistor, 32 conversions of the sine (project's row) | at least 56 dB | | 61.4 | | transistors, `sine` |
| dnl, peak at 3 sigma, mean of 10 draws | at most 0.5 LSB | 0.37 | 0.37 | 0.39 | model, `model` |
| missing_codes, noiseless ramp of each of 10 draws | 0 | 0 | 0 | 0 | model, `model` |
| dc_error (16 DC inputs, endpoint fit) | at most 1.5 LSB | 0.64 | 0.82 | 0.56 | transistors, `dc16` |
| model_agreement (codes at the 16 inputs) | at most 1 code | 0 | 0 | 1 | model and transistors, `dc16` |
| conversion (worst code error of seven DC points) | at most 4 LSB | 0.4 | 0.4 | 0.6 | transistors, `convert` |
| steady_shift and steady_agreement, +-0.95 FS after reset and in steady running (project's rows) | at most 1 LSB, 1 code | 0, 0 | 0, 0 | 0, 1 | transistors and model, `convert` |
| alternate_shift, +-0.95 FS alternating from frame to frame against repeated (project's row) | at most 1 LSB | | 0 | | transistors, `alternate` |
| first_code, first flagged codes after reset and after a release with a moving input (project's row) | at most 1 LSB | | 0 | | transistors, `sine` |
| first_vcm and wakeup_vcm, vcm at the first flagged sample against steady running (project's rows) | at most 4 mV | 1.34 | 0.79, 1.11 | 1.65 | transistors, `sine` and `wakeup` |
| dac_settling, worst residue at the strobe (project's row) | at most 0.1 LSB | 0.031 | 0.022 | 0.043 | transistors, `dac_settling` |
| input_noise (kT/C and comparator, estimate) | at most 0.5 mV rms | 0.33 | 0.19 | 0.48 | schematic comparator, `noise` |
| input_noise_transient, S-curve of 300 decisions (project's row) | at most 0.5 mV rms | | | 0.37 | schematic comparator, `scurve` |
| sampling_settling | at most 0.5 LSB | 0.004 | 0.007 | 0.008 | transistors, `sampling` |
| comparator_decision (0.5 LSB) | at most 3 ns | 1.47 | 2.57 | 1.22 | schematic, `comparator` |
| kickback_code, at the decision (project's row) | within 1 mV | 0.27 | 0.34 | -0.23 | transistors, `kickback` |
| vcm_phase_margin | at least 60 deg | 80.8 | 81.2 | 80.6 | schematic, `vcm_loop` |
| wakeup | at most 1 us | 0.78 | 0.78 | 0.78 | transistors, `wakeup` |
| power (analog and reference, 4 MS/s), typical at a DC input of +0.3127 V differential (code 671), warm-up frame after reset; it follows the code, see below | at most 200 uW | 169 | | | transistors, `power` |
| powerdown_current | at most 1 uA | | | 0.20 | transistors, `powerdown` |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | RTL in Icarus, `logic` |
| logic setup, hold and strobe-gate slack, route violations | at least 0 ns, 0 | 0.72, 0.11, 0.22 ns, 0 | | | routed logic, `logic_flow` |
| comparator_offset, mean +-3 sigma of 10 draws (project's row) | within 9 mV | -2.8 | -1.9 | 4.7 | schematic, `offset` |

The bridge row of the drawn CDAC, its DRC and LVS are in `signoff/cdac.toml`, which ends SIGNOFF PASS in the same run.

Every row of the specification and every project row is met at the inputs that their benches use, and the converter's configuration ends SIGNOFF PASS. The power row holds at one input only. Power follows the code, because the charge that the bit drivers take from VREF depends on it, so most other inputs draw more than the 169 uW in the table: over 16 DC inputs spread from -0.97 to +0.97 V the same bench at tt reads 163.3 to 198.2 uW in its window, the warm-up frame after reset, and 167.4 to 201.3 uW in the sixth frame, after 1.25 us of running, with 14 of the 16 above the bench's input in both (which draws 173.2 uW in the sixth frame). Some DC inputs in the lower part of the range draw more than the specification's 200 uW, so the power row fails there: in steady running 205.7 uW at code 0, 205.6 uW at code 32, 201.3 uW at code 103 and 200.8 uW at code 169, six of 21 inputs in all. Those runs are of transistors with the extracted CDAC and the logic co-simulated, made outside CI on commit 566a0c8, the same design; the datasheet's Power section gives every input and the commands, and `signoff/pending` lists the row. The comparator's tail now copies a 2 uA bias, so that the pair integrates on a set current at tt and ff_hot, with a wider pair and more integration capacitance (`doc/comparator.rst`). That brought the noise at ff_hot within the specification on our own transient S-curve as well as on the estimate, and halved the comparator's offset at ff_hot, which now meets the plan's budget untrimmed. The noise estimate (`benches/noise.py`, `doc/noise.rst`) follows the comparator's response to each noise source through the strobe. `make scurve` gives 0.31, 0.18 and 0.41 mV at the converter's input at tt, ss_cold and ff_hot (1200 decisions, 800 at ss_cold), and the estimate reads 6 %, 8 % and 17 % above it at the comparator. The 17 % at ff_hot is over the 15 % that we allow the two and stays open in `signoff/pending`, with the offset trim and the layouts of the blocks other than the CDAC. All four planted faults (a comparator reset device on the wrong phase, a boost capacitor a tenth of its size, a unit wired to the wrong bit in the drawn CDAC, and a bit index off by one in the logic) were caught in that run.

After reset or a release the converter now tracks for one frame and converts one warm-up frame without DRDY, so the first flagged frame samples with vcm within 2 mV of its steady value and the first DRDY comes 0.78 us after a release. The transistor sine at ss_cold gives 61.4 dB and reads its first flagged codes equal to the same input phase in steady running. At the ss, -40 C, 1.32 V crossing it gives 61.5 dB with the first codes equal as well (`make build/sine/ss_highvdd.log`).

Other records, each with the command that made it: the crossings of supply, temperature and passives in `doc/crossings.rst` (`make -k -j4 crossings`), mismatch of the comparator (with its 100-draw offset record, `make offset-draws`), the array, its 100-draw DNL bound and `dc16` in `doc/mismatch.rst` (`make cdac-mismatch`, `make dnl-bound`, `make dc16-mismatch`), the comparator's noise and its S-curve in `doc/noise.rst` (`make scurve`), and the power-down and wake-up characterisation in the datasheet (`make -j3 characterise`). The datasheet lists which of them were not run again on this design.

That CI run (`.ci/run` in a clean clone with an empty HOME, on 8 cores) passed in 38 min 38 s and took 221.7 CPU-minutes of user and system time (13 205 s user and 95 s system). That is over the 180 CPU-minutes that we aim for and the 30-minute aim. The largest parts are `dc16` (48 whole-ADC runs of three frames each), the model's 33 draws, which each run the noise estimate, and `convert`, `wakeup` and the transistor sine. The savings made so far (a 200 ps step limit for `dc16`, `convert` and `sine`, a 50 ps one for the offset bisection, eight points for the noise estimate) did not pay for the new rows and the tracking frame. A later clean-clone run of commit 9c0c9ec, whose changes from 5af2597 are documents, their generator and the pending list only, ended SIGNOFF PASS on both configurations with 440 tests passed, and `doc/characteristics.py` run on its logs wrote the datasheet's tables unchanged. It took 90 min 30 s and 530.5 CPU-minutes (31 646 s user and 184 s system) on the 8 cores of a 2.0 GHz Xeon, and a run of f38746c before it 88 min 49 s and 503.2 CPU-minutes: the same work cost 2.4 times the CPU time of the earlier run, so the CPU time of CI depends on the machine as well. All three runs are over the aims, the CPU time stays open in `signoff/pending`, and the last run ended within 30 minutes of the 120 at which CI stops.

## Use

The main job converts seven DC points with the whole ADC on transistors and the logic co-simulated, at the typical corner. The first four follow reset with the input moving by up to 1.9 V from frame to frame, and the last three (+-0.95 FS and mid-scale) are read after 1.5 us of running and printed beside the model's codes:

    make convert

The tests:

    make test

Other targets: `make sim BENCH=comparator CORNER=ss_cold` runs one bench at one corner, `make model CORNER=ff_hot` two draws of the model (signoff takes no single draw, so read the first), `make sine` the transistor sine at every corner and crossing (about half an hour of CPU each, `make -k -j4 sine` runs four at once), `make dnl-bound` the 100-draw array Monte Carlo and its DNL bound, `make logic` the logic testbench and reset test, `make flow` the logic through OpenROAD, `make datasheet` the datasheet's tables and plots from the last whole sign-off, `make layout` draws the CDAC into `build/layout/cdac.gds`, `make rules` measures LU.b and the wide-metal spacing on it with our own script, and `make signoff` runs the whole sign-off.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, Magic, netgen, IHP's SG13G2 kit in `$PDK_ROOT` and Python 3 with pytest, NumPy, SciPy and the klayout module (matplotlib for the plots). `signoff run signoff/cdac.toml` checks the drawn CDAC (DRC, LVS, extraction and its bridge row), and `signoff run signoff/adc.toml` simulates every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification's limits. Both limit files are copied unchanged into `signoff/`. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level `sar_adc.spice` |
| layout/ | `cdac.py`, the klayout.db script that draws the CDAC, its plot and our own rule check |
| benches/ | ngspice decks, the `dc16`, `convert`, `sine`, model, logic and flow bench scripts, the generator of the `dac_settling` deck, the Icarus testbenches, and the configurations of the crossings, mismatch and characterisation records, kept out of CI |
| model/ | `sar_model.py`, the behavioural model of the converter |
| rtl/ | `sar_logic.sv` and the co-simulation wrapper |
| flow/ | the OpenROAD-flow-scripts set-up and constraints of the logic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suite, with our own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| doc/ | datasheet with its generated tables and plots (and their scripts), design review, design failures, and the crossing and mismatch records |
