# bafsplitsar

bafsplitsar is a 10-bit, 4 MS/s differential SAR ADC hard macro for a microcontroller's analog subsystem, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It converts a 2 V peak-to-peak differential input around 0.5 V against a 1.0 V reference, in 16 cycles of a 64 MHz clock, and has a power-down pin with a defined wake-up.

A split-capacitor CDAC samples the input on the bottom plates of its MSB sub-array through gate-bootstrapped NMOS switches, while NMOS switches hold its top plates at 0.3 V. After sampling, a five-unit lift group raises both top nodes by 0.13 V, so that every top plate stays above ground and the PMOS-input StrongARM comparator decides small inputs near 0.43 V. Every switch therefore works at 1.08 V, slow and cold, where Vthn + |Vthp| exceeds the supply. The SAR logic is SystemVerilog, co-simulated in ngspice through d_cosim and Verilator. The first frame after reset or a power-down release is a warm-up that converts but raises no DRDY, so every code that DRDY flags is a settled one.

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

Every whole-ADC and array bench simulates the drawn CDAC as extracted (capacitance only) and the other blocks as schematics with estimated wire loads. The figures come from `signoff run` on `signoff/cdac.toml` and `signoff/adc.toml` in a clean clone through `.ci/run` (the clean-clone CI run of commit 81dd6d8), which writes the full tables to `build/signoff/NAME/spec/table.md`.

| Row | Limit | tt | ss_cold | ff_hot | View, bench |
|---|---|---|---|---|---|
| conversion (worst code error of four DC points, untrimmed) | at most 4 LSB | 0.6 | 0.6 | 0.4 | extracted CDAC, `convert` |
| dc_error (16 DC inputs, endpoint fit) | at most 1.5 LSB | 0.49 | 0.64 | 0.64 | extracted CDAC, `dc16` |
| dc16 raw error, before the fit (printed, no limit) | | 0.72 | 0.72 | 0.51 | extracted CDAC, `dc16` |
| sampling_settling | at most 0.5 LSB | 0.005 | 0.011 | 0.007 | extracted CDAC, `sampling` |
| comparator_decision (0.8 mV at the comparator) | at most 3 ns | 1.23 | 2.52 | 0.84 | schematic, `comparator` |
| input_noise (kT/C and comparator, estimate from .noise) | at most 0.5 mV rms | 0.24 | 0.18 | 0.29 | extracted CDAC, `noise` |
| vcm_phase_margin | at least 60 deg | 79.3 | 79.1 | 79.5 | schematic, `vcm_loop` |
| wakeup, from a discharged power-down | at most 1 us | 0.53 | 0.53 | 0.53 | extracted CDAC, `wakeup` |
| power (analog and reference, 4 MS/s) | at most 200 uW | 118 | | | extracted CDAC, `power` |
| powerdown_current | at most 1 uA | | | 0.13 | extracted CDAC, `powerdown` |
| bridge_parasitic (LSB sub-array weight error) | at most 0.05 LSB | 0.0005 | 0.024 | 0.028 | extracted CDAC, `cdac_weights` |
| CDAC DRC, LVS, area | clean, matched | | | | 70199 um2, `signoff/cdac.toml` |
| comparator_offset, 3 sigma of 10 samples (project's row) | within 9 mV | -4.5 | 3.3 | -10.0, unmet | schematic, `offset` |
| kickback_code (project's row) | within 1 mV | -0.45 | -0.55 | 0.09 | extracted CDAC, `kickback` |
| wakeup_flagged_codes (project's row) | 0 | 0 | 0 | 0 | extracted CDAC, `wakeup` |
| SNDR, DNL, missing codes, model agreement, logic rows | | pending | pending | pending | see `signoff/pending` |

The dc_error figure counts quantization, because each end point is one conversion, so a perfect quantizer scores 0.47 to 0.96 LSB on it. The raw error beside it shows that every code is within one code of the ideal transfer before any fit. The comparator's offset misses the plan's budget at ff_hot after three recorded attempts (see the design failures), and it stays open in `signoff/pending`. The drawn CDAC is shown in `doc/cdac_layout.png`.

Other records, each with the command that made it: the crossings of supply, temperature and passives in `doc/crossings.rst` (`make -k -j4 crossings`), and mismatch of the comparator, the array and `dc16` in `doc/mismatch.rst` (`make cdac-mismatch`, `make dc16-mismatch`).

That CI run (`.ci/run` in a clean clone with an empty HOME) took 21 min 23 s on 8 cores and 132 CPU-minutes of user and system time (7878 s and 31 s), inside the 30-minute aim and the 200 CPU-minute ceiling. Its longest benches were `wakeup` (about 13 minutes at tt) and the 48 two-conversion runs of `dc16` (306 s each on average).

## Use

The main job converts four DC points (including +-0.95 FS) with the whole ADC on transistors and the logic co-simulated, at the typical corner:

    make convert

The tests:

    make test

Other targets: `make sim BENCH=comparator CORNER=ss_cold` runs one bench at one corner, `make layout` draws the CDAC into `build/layout/cdac.gds`, `make rules` measures LU.b and the wide-metal spacing on it with our own script, and `make signoff` runs the whole sign-off.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice 45, Verilator, KLayout, Magic, netgen, IHP's SG13G2 kit in `$PDK_ROOT` and Python 3 with pytest and the klayout module. `signoff run signoff/cdac.toml` checks the drawn CDAC (DRC, LVS, extraction and its bridge row), and `signoff run signoff/adc.toml` simulates every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification's limits. Both limit files are copied unchanged into `signoff/`. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level `sar_adc.spice` |
| layout/ | `cdac.py`, the klayout.db script that draws the CDAC, its plot and our own rule check |
| benches/ | ngspice decks, the `dc16` and bootstrap stress scripts, and the configurations of the crossings and mismatch records, kept out of CI |
| rtl/ | `sar_logic.sv` and the co-simulation wrapper |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suite, with our own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| doc/ | design review, design failures, the crossing and mismatch records, and the layout plot |
