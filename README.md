# bafsplitsar

bafsplitsar is a 10-bit, 4 MS/s differential SAR ADC hard macro for a microcontroller's analog subsystem, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It converts a 2 V peak-to-peak differential input around 0.5 V against a 1.0 V reference, in 16 cycles of a 64 MHz clock, and has a power-down pin with a defined wake-up.

A split-capacitor CDAC samples the input on the bottom plates of its MSB sub-array through gate-bootstrapped NMOS switches, while NMOS switches hold its top plates at 0.3 V. After sampling, a five-unit lift group raises both top nodes by 0.13 V, so that every top plate stays above ground and the PMOS-input StrongARM comparator decides small inputs near 0.43 V. Every switch therefore works at 1.08 V, slow and cold, where Vthn + |Vthp| exceeds the supply. The SAR logic is SystemVerilog, co-simulated in ngspice through d_cosim and Verilator.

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

Figures are from the transistor-level schematic with estimated wire loads (no block is drawn yet). Each comes from the bench named beside it, as run by `signoff run signoff/adc.toml` in a clean clone through `.ci/run`. That run writes the full table to `build/signoff/adc/spec/table.md`.

| Row | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| conversion (worst code error of four DC points, untrimmed) | at most 4 LSB | 1.4 | 0.4 | 1.4 | schematic, `convert` |
| dc_error (16 DC inputs, endpoint fit) | at most 1.5 LSB | 1.00 | 1.09 | 0.64 | schematic, `dc16` |
| sampling_settling | at most 0.5 LSB | 0.010 | 0.010 | 0.012 | schematic, `sampling` |
| comparator_decision (0.8 mV at the comparator) | at most 3 ns | 0.93 | 1.55 | 0.72 | schematic, `comparator` |
| input_noise (kT/C and comparator, estimate from .noise) | at most 0.5 mV rms | 0.31 | 0.26 | 0.35 | schematic, `noise` |
| vcm_phase_margin | at least 60 deg | 79.3 | 79.1 | 79.5 | schematic, `vcm_loop` |
| wakeup | at most 1 us | 0.28 | 0.28 | 0.28 | schematic, `wakeup` |
| power (analog and reference, 4 MS/s) | at most 200 uW | 99.0 | | | schematic, `power` |
| powerdown_current | at most 1 uA | | | 0.13 | schematic, `powerdown` |
| SNDR, DNL, model agreement, logic rows | | pending | pending | pending | see `signoff/pending` |

The +-0.95 FS points of `convert` each land one code toward mid-scale at tt and ff_hot, which is where the 1.4 LSB comes from. The same points gave 0.4 LSB with the earlier, narrower comparator input pair (see the design failures).

Rows not met, and parts not built yet, are listed in `signoff/pending` with their figures and reasons.

## Use

The main job converts four DC points (including +-0.95 FS) with the whole ADC on transistors and the logic co-simulated, at the typical corner:

    make convert

The tests:

    make test

Other targets: `make sim BENCH=comparator CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice 45, Verilator, IHP's SG13G2 kit in `$PDK_ROOT` and Python 3 with pytest. `signoff run signoff/adc.toml` simulates every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification's limits, which are copied unchanged into `signoff/adc.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level `sar_adc.spice` |
| benches/ | ngspice decks and the `dc16` bench script |
| rtl/ | `sar_logic.sv` and the co-simulation wrapper |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suite, with our own inputs in `tests/cases/` |
| doc/ | design review and design failures |
