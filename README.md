# bafsplitsar

bafsplitsar is a 10-bit, 4 MS/s differential SAR ADC hard macro for a microcontroller's analog subsystem, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It converts a 2 V peak-to-peak differential input around 0.5 V against a 1.0 V reference, in 16 cycles of a 64 MHz clock, and has a power-down pin with a defined wake-up.

A split-capacitor CDAC samples the input on the bottom plates of its MSB sub-array through gate-bootstrapped NMOS switches, while NMOS switches hold its top plates at 0.3 V. After sampling, a five-unit lift group raises both top nodes by 0.13 V, so that every top plate stays above ground and the PMOS-input StrongARM comparator decides small inputs near 0.43 V. Every switch therefore works at 1.08 V, slow and cold, where Vthn + |Vthp| exceeds the supply. The SAR logic is SystemVerilog, co-simulated in ngspice through d_cosim and Verilator, and hardened through the stock OpenROAD flow on sg13g2_stdcell. A Python model, fed by block simulations at each corner and mismatch draw, gives SNDR and linearity. The first frame after reset or a power-down release is a warm-up that converts but raises no DRDY, so every code that DRDY flags is a settled one.

```
 VINP -200R- bootstrap (P) ==> MSB plates -+                      +-- topp --+
                                           | cdac: P and N arrays,|          comparator -- cmp --+
 VINN -200R- bootstrap (N) ==> MSB plates -+ drivers, lift, bridge+-- topn --+                   |
                                             top switches <-- vcm <-- vcm_gen <-- IBIAS, VREF    |
 VREF -10R-+-- vref_decap              ^ split gates (standard-cell decode on VDDD)             |
           +-- bit drivers             |                                                         v
 CLK, RST_N, PD --> sar_logic (SystemVerilog, d_cosim) --> sample, strobe --> phase_gen --> ts, trk, cclk
                          |
                          +--> DOUT[9:0], DRDY
```

## Results

The datasheet, `doc/datasheet.rst`, has the full electrical characteristics with min, typ and max over the corners, the timing, the power-down and wake-up characterisation, area, power and plots. The table below gives the rows that the specification binds. Model rows come from `model/` with its parameters taken from block runs of the same corner and mismatch draw (10 draws a corner). Transistor rows simulate the drawn CDAC as extracted (capacitance only) and the other blocks as schematics with estimated wire loads. Every figure is from `signoff run` on `signoff/cdac.toml` and `signoff/adc.toml` in the clean-clone CI run of commit 93368b7, which writes the full tables to `build/signoff/NAME/spec/table.md`.

| Row | Limit | tt | ss_cold | ff_hot | View, bench |
|---|---|---|---|---|---|
| sndr, worst of 10 draws | at least 56 dB | 60.5 | 60.8 | 60.3 | model, `model` |
| dnl, peak at 3 sigma, mean of 10 draws | at most 0.5 LSB | 0.45 | 0.45 | 0.45 | model, `model` |
| missing_codes, over 10 draws | 0 | 0 | 0 | 0 | model, `model` |
| dc_error (16 DC inputs, endpoint fit) | at most 1.5 LSB | 0.49 | 0.64 | 0.64 | extracted CDAC, `dc16` |
| model_agreement (codes at the 16 inputs) | at most 1 code | 1 | 1 | 1 | model and extracted CDAC, `dc16` |
| conversion (worst code error of four DC points) | at most 4 LSB | 0.6 | 0.6 | 0.4 | extracted CDAC, `convert` |
| input_noise (kT/C and comparator, estimate from .noise) | at most 0.5 mV rms | 0.24 | 0.18 | 0.29 | extracted CDAC, `noise` |
| sampling_settling | at most 0.5 LSB | 0.005 | 0.011 | 0.007 | extracted CDAC, `sampling` |
| comparator_decision (0.5 LSB) | at most 3 ns | 1.23 | 2.52 | 0.84 | schematic, `comparator` |
| vcm_phase_margin | at least 60 deg | 79.3 | 79.1 | 79.5 | schematic, `vcm_loop` |
| wakeup | at most 1 us | 0.53 | 0.53 | 0.53 | extracted CDAC, `wakeup` |
| power (analog and reference, 4 MS/s) | at most 200 uW | 118 | | | extracted CDAC, `power` |
| powerdown_current | at most 1 uA | | | 0.13 | extracted CDAC, `powerdown` |
| bridge_parasitic, CDAC DRC and LVS | at most 0.05 LSB, clean | 0.0005 | 0.024 | 0.028 | extracted CDAC, `signoff/cdac.toml` |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | RTL in Icarus, `logic` |
| logic setup and hold slack, route violations | at least 0 ns, 0 | 0.69 ns, 0.12 ns, 0 | | | routed logic, `logic_flow` |
| comparator_offset, 3 sigma of 10 draws (project's row) | within 9 mV | -4.5 | 3.3 | -10.0, unmet | schematic, `offset` |

SNDR is met with more than 4 dB to spare at every corner, and the stretch figure of 59 dB at tt is met too (60.5 dB). The dc_error figure counts the quantization of its end points, so a perfect quantizer scores 0.47 to 0.96 LSB on it. The comparator's offset misses the plan's budget at ff_hot after three recorded attempts (see `doc/failures.rst`), and it stays open in `signoff/pending`. All four planted faults (a comparator reset device on the wrong phase, a boost capacitor a tenth of its size, a unit wired to the wrong bit in the drawn CDAC, and a bit index off by one in the logic) were caught in that run.

Other records, each with the command that made it: the crossings of supply, temperature and passives in `doc/crossings.rst` (`make -k -j4 crossings`), mismatch of the comparator, the array and `dc16` in `doc/mismatch.rst` (`make cdac-mismatch`, `make dc16-mismatch`), and the power-down and wake-up characterisation in the datasheet (`make -j3 characterise`).

That CI run (`.ci/run` in a clean clone with an empty HOME) took 21 min 10 s on 8 cores and 129.8 CPU-minutes of user and system time (7738 s and 52 s), inside the 30-minute aim and the 200 CPU-minute ceiling.

## Use

The main job converts seven DC points with the whole ADC on transistors and the logic co-simulated, at the typical corner. The first four follow reset with the input moving by up to 1.9 V from frame to frame, and the last three (+-0.95 FS and mid-scale) are read after 1.25 us of running and printed beside the model's codes:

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
