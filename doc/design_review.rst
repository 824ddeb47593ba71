Design review
=============

The plan was reviewed before design work by reading it against the specification and working concrete cases through it by hand. A second review of the plan added the power-down case at the end of the table. Each finding below held for the plan, and each has the test or run that covers it. Figures are from the transistor-level schematics with the drawn CDAC extracted wherever a bench includes the array. Unless the table says otherwise, they come from the clean-clone CI run of ``.ci/run`` at commit 81dd6d8 (``signoff run`` on ``signoff/cdac.toml`` and ``signoff/adc.toml``), and the ``first_trial`` figure from its own run, since no CI row uses that bench.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its result
   * - 1
     - With the input sampled on every bottom plate, the P-side LSB top node sits at 0.3 - 0.97 VinP during the MSB trials (-0.68 V at +FS), so its reset switch turns on and its junction forward-biases.
     - serious
     - Only the MSB sub-array and a one-unit sampling-only plate sample the input. The LSB plates stay at VSS while tracking.
     - ``convert`` and ``dc16`` print the LSB top nodes' extremes over conversions that include +-0.95 and +-0.97 FS. Over the four measured conversions of ``convert`` the LSB nodes stayed between 0.064 V (lsbp, ff_hot) and 1.395 V (lsbp, ss_cold), and the lowest MSB top was 0.030 V (topn, tt). Over the 16 ``dc16`` runs at each corner the LSB nodes stayed between 0.218 and 1.390 V, and the lowest MSB top was 0.052 V. Closed.
   * - 2
     - At the first trial the MSB top node reaches 0.8 - VinP (-0.2 V at full scale), and at ff_hot the off top switch leaks several LSB.
     - serious
     - A five-unit lift group goes from VSS to VREF after sampling and holds both tops above ground. The lift has its own driver, faster than any bit driver, after a first cut let the top dip to -0.2 V while the first trial landed (see the design failures).
     - ``first_trial`` at ff_hot, VinP = 1.0 V, prints the charge lost on each top node: 0.012 LSB at worst (``signoff sim signoff/adc.toml first_trial --corner ff_hot``, and the same at the ff crossings). The lowest top in the whole-ADC ``convert`` run was 0.030 V. At 0.012 LSB the leakage line is left out of the model, which the datasheet says. The model's codes agree with the transistors' within 1 code at the 16 ``dc16`` inputs (±0.97 FS at the ends) at every corner, ff_hot included (row model_agreement, in the clean-clone CI run of commit c942876). Closed.
   * - 3
     - Power-down entered right after a +FS conversion pulls every plate low while the tops float, so the P tops go to -0.69 V and drag vcm below ground.
     - moderate
     - Idle (power-down or reset) closes the top switches at once, without a clock, and then pulls every plate to VSS.
     - ``powerdown`` prints the top minimum on entering power-down and ``wakeup`` the vcm minimum in its short power-down. At ff_hot topp stayed above 0.023 V. vcm is now held at VSS in power-down (finding 27), so nothing floats there. Every flagged conversion after release was within 1 LSB. Closed.
   * - 4
     - Released just after a clock edge, only the third conversion after release can meet the 1 us wake-up limit.
     - moderate
     - PD is synchronized by two flops on release, the OTA tail is 60 uA (30 uA until finding 27), and the wake-up row takes the first conversion from which every later one is within 1 LSB.
     - ``wakeup`` releases a long power-down (vcm, tops and LSB nodes discharged) 0.5 ns after a rising edge and, after 1.5 us of running, a 0.3 us one 0.5 ns before an edge (``make characterise`` covers the other phases). 0.53 us at every corner in the clean-clone CI run of commit cecbc74, the first flagged conversion after the warm-up frame. Closed.
   * - 5
     - Short-L StrongARM cross-coupled pairs are below threshold at 1.08 V, ss_cold, so a 3 ns decision is at risk.
     - moderate
     - Long-L input pair and latch.
     - ``comparator`` at ss_cold with the SR latch and a standard-cell input as load. 0.8 mV decided in 2.52 ns at ss_cold (1.23 ns at tt, 0.84 ns at ff_hot), slower than the first circuit's 1.55 ns because of the integration capacitors added for offset (see the design failures). Closed.
   * - 6
     - Driver enable and top-switch opening on the same edge race at ff, so the tops could capture part of the DAC step.
     - moderate
     - The logic enables the drivers on the falling edge of cycle 4, half a cycle after the sampling edge.
     - ``convert`` prints the time from the top switch opening to the first driver edge. 7.81 ns at ff_hot, 7.82 ns at tt and 7.84 ns at ss_cold. Closed.
   * - 7
     - The boosted gate reaches Vin + 0.91 VDDA (2.2 V) against a plate left at VSS, above the kit's 1.65 V.
     - moderate
     - The boost capacitor's bottom plate is held at VSS for about 1.2 ns after tracking starts, so the plates move toward the input before the boost is added.
     - ``sampling`` prints the worst voltage across every terminal pair of the bootstrap devices (finding 14). Gate to source or drain 1.47 V at ff_hot (1.38 V at tt, 1.36 V at ss_cold). Closed.
   * - 8
     - At a 0.8 V common mode the PMOS pair cannot decide small inputs at ss_cold.
     - moderate
     - Small decisions happen at the lifted common mode of 0.38 to 0.48 V; large inputs from 0 to 0.9 V need only the right sign.
     - ``comparator`` at 0.38 and 0.48 V and a set of large-signal cases. No sign errors over the eleven cases at any of the three corners. Closed.
   * - 9
     - The sampling budget used typical capacitance at ss_cold, where the capacitors are 10 % larger.
     - moderate
     - With finding 1 the sampled capacitance halves, and the bootstrap is sized for 200 ohm at ss_cold.
     - ``sampling_settling`` at ss_cold. 0.011 LSB at ss_cold (0.005 at tt, 0.007 at ff_hot) against 0.5 LSB. Closed.
   * - 10
     - The CI estimate counted only ``dc16`` and ran its inputs one after another.
     - moderate
     - ``dc16`` runs its 16 inputs side by side, planted circuit faults aim at block rows, and the two-conversion run is timed.
     - In the clean-clone CI run of commit 81dd6d8, where every bench at every corner shares the eight cores, a two-conversion ``dc16`` run on the extracted CDAC took 306 s on average and 354 s at most, and the longest benches were ``wakeup`` (about 800 s at tt) and ``convert`` (462 s at tt). With the model's 30 draws, the logic bench and flow and four planted faults added, the clean-clone CI run of commit c942876 took 23 min 45 s and 146.5 CPU-minutes (user and system), inside the 30-minute aim and the 200 CPU-minute ceiling. A model draw costs about 30 s of CPU, after the ``cdac_weights`` step bound went from 20 to 100 ps with the same weights. Closed.
   * - 11
     - PD enters only through two flops clocked by CLK. If a microcontroller stops the clock together with PD, the synchronized PD never rises and the Vcm OTA and divider keep drawing about 35 uA.
     - moderate
     - PD sets both synchronizer flops asynchronously, and idle forces its state without a clock, so only the release is synchronized.
     - ``powerdown`` stops CLK at the moment PD rises and measures the current at ff_hot. 0.131 uA against 1 uA. Closed.

Review of the first circuit
---------------------------

The first circuit was read as netlists and benches, and each finding below was checked with a run of the project's own benches. Figures now come from the extracted CDAC wherever a bench includes the array.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its result
   * - 12
     - The converter lost 0.33 % of gain once the comparator pair grew to 24 um. Within 150 ps of each strobe the tops jumped about 12 mV in common mode and about 2 mV differentially, with a sign that followed the MSB plates, and the last trials went wrong by one code near both ends.
     - serious
     - The cause is the pair's common-mode kick, which the unequal impedance of PMOS and NMOS bottom-plate drivers turns into a code-dependent differential kick. The comparator now cancels the kick with a copy of clkb and 4 x 4 um capacitors on its inputs (see the design failures).
     - ``kickback`` holds the two arrays at codes 1023 and 0 and reads the differential kick 150 ps after the strobe. Before the fix it was 2.76, 1.22 and 1.80 mV at tt, ss_cold and ff_hot, and with both arrays on VSS it was zero, which confirms the mechanism. After the fix, on the extracted CDAC, it is -0.45, -0.55 and +0.09 mV (row kickback_code, within 1 mV). ``dc16`` gives a raw error before the endpoint fit of 0.72, 0.72 and 0.51 LSB at tt, ss_cold and ff_hot, and ``convert`` reads 998 and 24 at +-0.95 FS at tt (997.9 and 25.1 ideal). At the crossing of ss, -40 C and 1.32 V the kick is -0.74 mV and the +0.95 FS point reads 1000, a 0.3 % gain that the endpoint fit removes (see the crossings record). Closed.
   * - 13
     - The first conversion after reset at ss_cold read 939 for 997, and DRDY flagged it. Short power-downs passed the wake-up row partly because entering power-down pulls vcm about 0.2 V down, which the first tracking pushes back.
     - serious
     - The first frame after idle (reset or power-down) is a warm-up that raises no DRDY and leaves DOUT unchanged. The wake-up bench now starts from a long power-down with vcm, the tops and the LSB nodes discharged, and releases it just after and just before a clock edge, then releases a 0.3 us power-down at the other phase.
     - ``wakeup`` at every corner prints the time from release to the first DRDY from which every code is within 1 LSB of steady state, and counts the flagged codes that are not (row wakeup_flagged_codes, at most 0). 0.53 us at every corner, the first flagged conversion after each release already within 1 LSB, and no flagged code off by more than 1 LSB at any corner. At ss_cold the conversion that read 939 is now the unflagged warm-up. Closed.
   * - 14
     - The bootstrap stress print covered only gate-to-source and gate-to-drain of the switch fingers.
     - moderate
     - ``sampling`` now writes every terminal of both bootstraps, and ``benches/stress.py`` prints the worst voltage across all six terminal pairs of every device. The SG13G2 Process Specification (sections 2.1 and 2.2) rates the thin-oxide MOS at VGS of 1.65 V at 125 C and gives a drain-to-source breakdown of at least 2.0 V (NMOS) and 2.2 V (PMOS), and junction breakdown to the well of 12 V. Gate to bulk is not rated on its own. While a device conducts, its oxide sees the gate-to-channel voltage, which lies between the gate-to-source and gate-to-drain figures, so the script also prints that oxide voltage.
     - ``sampling`` at every corner, in CI. At ff_hot: 1.47 V gate to source or drain (the input reference and the transfer hold device), 1.47 V across the oxide, 1.45 V drain to source, and 2.22 V gate to bulk and on the discharge cascode's drain junction, against 1.65, 2.0 and 12 V. The worst crossing (ss, -40 C, 1.32 V) gives 1.55 V gate to source. Closed.
   * - 15
     - The dc16 figure includes quantization, so a perfect quantizer scores 0.47 to 0.96 LSB on it.
     - moderate
     - The row's measure stays. ``dc16`` also prints raw_error_lsb, the worst distance of a code from the ideal transfer before any fit, so that gain and offset errors show.
     - ``dc16`` in CI: 0.49, 0.64 and 0.64 LSB after the fit, 0.72, 0.72 and 0.51 LSB raw, at tt, ss_cold and ff_hot. Closed.
   * - 16
     - The comparator's outp drove a logic buffer and a wire load while outn drove nothing.
     - minor
     - No change. The offset bench switched an equal buffer and wire onto outn within each mismatch sample, and the mean offset moved by -0.006 mV at tt (0.044 mV at worst over 10 samples) and by nothing at ff_hot.
     - ``offset`` with both loadings in one run per sample, 10 samples at tt and ff_hot. The imbalance costs nothing.

Review of the logic
-------------------

The logic was read against its reset test before the flow took it. The finding and its run are below.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its result
   * - 17
     - The power-down synchronizer was set by PD alone and had no reset, so after RST_N with PD low ``sleep`` stayed unknown until two clock edges had passed, and with the clock stopped it stayed unknown for good.
     - moderate
     - RST_N low sets the synchronizer as PD does, so the macro sleeps in reset and leaves it like a power-down. The separate reset synchronizer then released on the same edges and was removed.
     - ``logic`` runs the Icarus reset test: 84 cases of clock held at 0, 1, x or z, running, or stopped, with RST_N asserted at several phases and PD low, high or unknown, and every output read 2, 22 and 222 ns later. Before the fix 48 output bits were unknown; after it none (row logic_reset). The self-checking testbench (row logic_bench) found no failure in 141 697 checks. Closed.

Review of the finished converter
--------------------------------

With every row of the specification met, the converter was read again as netlists, benches, model,
layout and logic, and the findings were checked with runs of the project's own benches. Transistor
figures below simulate the CDAC as extracted and the other blocks as schematics. Figures marked CI come
from the clean-clone CI run of commit cecbc74, and the others from the runs named beside them.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its result
   * - 18
     - The model's transfer was floor(p) with p = (Vd/VREF + 1) 512, but each side switches 1023 LSB and the N array takes the complement, so the transistors follow floor(p - 0.5). The model read one code high at 8 of the 16 ``dc16`` inputs, all one way.
     - serious
     - The model's trial threshold carries the half LSB. The datasheet states the transistors' transfer, and ``dc16`` prints how many inputs differ from the model and the mean difference beside the worst one.
     - ``tests/test_model.py`` converts inputs 0.01 LSB either side of p = k + 0.5 at both ends and mid-scale (12 of its tests fail on the old threshold). ``dc16`` in CI: model_code_difference 1, 0 and 1 code at tt, ss_cold and ff_hot, with 1, 0 and 1 of the 16 inputs differing and a mean difference of -0.06, 0 and -0.06 code. Closed.
   * - 19
     - The kickback row read the top difference 150 ps after the strobe. The kick that the decision sees was 1.04 mV at ss, -40 C, 1.32 V, over the project's 1 mV, because the cancelling step through 24 fF scaled with VDDA and the pair's kick did not.
     - serious
     - ``kickback`` now bisects the comparator's flip point with the arrays at codes 1023 and 0 (11 steps, about 10 uV) and reports half the difference. The capacitors were replaced by a smaller replica of the input pair that runs the pair's transition backwards on the same edge, so its charge follows supply, threshold and temperature (see the crossings record).
     - ``kickback`` in CI: 0.078, 0.109 and 0.048 mV at tt, ss_cold and ff_hot. At ss, -40 C, 1.32 V it reads 0.099 mV, and ``convert`` there reads 998 for +0.95 FS both after reset and in steady running (``signoff sim signoff/adc.toml kickback --corner ss_cold --at vdd=1.32``). The rest of that crossing's two codes came from the DAC settling and vcm of finding 27. Closed.
   * - 20
     - The noise row's .noise covered the tail and the input pair only, and left out the latch and the reset kT/C of the integration capacitors.
     - serious
     - ``noise`` adds the reset kT/C of the drains and of the latch nodes and the latch's own noise, each referred to the input through the gain from the input to that node, with the method cited in the noise record. The gains are read between +0.5 mV and -0.5 mV, after a mismatch draw's offset swamped a single 0.5 mV input and gave one model draw 4 mV of noise in a local whole sign-off. The transient S-curve (``make scurve``, 2100 decisions with seeded noise sources sized from .noise) does not agree at ff_hot.
     - ``noise`` in CI: 0.31, 0.19 and 0.41 mV at the input (comparator 0.25, 0.16 and 0.34 mV), latch share 29, 7 and 38 % at tt, ss_cold and ff_hot. The S-curve at ff_hot gives 0.61 mV at the comparator against the estimate's 0.34 mV, about 0.74 mV at the converter's input against the specification's 0.5 mV. Open, and listed in ``signoff/pending``: the comparator needs more gain before its latch, which goes with its redesign for offset.
   * - 21
     - Missing codes were counted on a ramp with comparator noise, and a code that the array skips still collected hits.
     - serious
     - Each draw counts missing codes on a noiseless ramp of the same draw. The noisy histogram still gives DNL and INL.
     - A test makes the MSB transition 1.0 LSB short with 0.12 LSB of noise: the noisy ramp still hits the code, and the new count finds it missing. Row missing_codes in CI: 0 at every corner. Closed.
   * - 22
     - The DNL row's figure is the mean of ten per-draw 3-sigma estimates, not a bound.
     - moderate
     - ``make dnl-bound`` runs 100 draws of the extracted array at tt and bounds the pooled unit sigma (800 degrees of freedom) at 95 %.
     - Unit sigma 0.0998 %, bound 0.1040 %, peak DNL at 3 sigma at the bound 0.445 LSB, inside 0.5 LSB, so the unit stays. Read directly from the same draws, the MSB transition's mean plus three times its own 95 % sigma bound is 0.503 LSB (mismatch record). Closed.
   * - 23
     - The strobe's clock gate (an and2 on the clock) was glitch-free by 0.53 ns at slow and 0.22 ns at fast on the routed netlist, and nothing timed it.
     - moderate
     - The flow's SDC finds the and2 in the fan-in of the strobe port and sets setup and hold data checks of its enable against the clock at the gate, so OpenSTA times it at both corners. ``logic_flow`` prints the slacks.
     - Rows logic_gating_setup_slack and logic_gating_hold_slack in CI: 7.22 ns of setup slack (slow) and 0.22 ns of hold slack (fast). Closed.
   * - 24
     - ``make model CORNER=...`` failed, because signoff takes no single mismatch draw.
     - moderate
     - The target runs two draws and the first is the one to read.
     - README targets run once for this record: ``make convert``, ``make test``, ``make sim BENCH=comparator CORNER=ss_cold``, ``make model CORNER=ff_hot``, ``make logic``, ``make flow``, ``make layout``, ``make layout-png``, ``make rules`` and ``make datasheet`` ran, and ``make signoff`` as the CI run. ``make sine`` ran at tt and ff_hot only, ``make crossings`` was started and stopped for CPU time, and ``make characterise``, ``make cdac-mismatch`` and ``make dc16-mismatch`` were not run again on this design. The ``make model`` target itself is closed, and the records that were not run again are open.
   * - 25
     - The CDAC's plate wiring has 108 to 135 ohm from each driver to its units, mostly single-cut vias, and only capacitance is extracted.
     - minor
     - Not done. The drivers grew (b9 to 16 um), which makes the wiring's share larger, but the ``dac_settling`` residue on the capacitance-only extraction is 0.02 LSB or less.
     - Open: double cuts on the plate drops and one settling run on an rc extraction.
   * - 26
     - The LSB node's row has about 0.02 LSB left at ff_hot, so a route or fill over the LSB rows at the macro's assembly would use it up.
     - minor
     - For the macro's assembly, which keeps routing and fill off the LSB sub-array and the bridge.
     - Open until the macro is assembled and its extraction reruns bridge_parasitic.
   * - 27
     - At ss_cold the LSB sub-array's plates had not settled at the strobe, because its inverters were sized at half the MSB drivers' widths. Codes then followed the comparator's common mode, which moved with vcm over about 1 us after reset or a release, and vcm floated in power-down. A sine converted on transistors lost about 2 dB to a third harmonic, and the first four flagged codes after reset were off by up to 7 LSB.
     - serious
     - Every LSB inverter has the width of the MSB driver with the same units, the MSB drivers doubled (b9 16 um PMOS and 6 um NMOS), and the lift driver to 16 um so that it still leads the bits. An NMOS holds vcm at VSS in power-down, and the Vcm OTA's tail went from 30 to 60 uA, because the tops bring each frame's vcm error back at tracking and 30 uA removed only 60 % of it. See the design failures.
     - ``dac_settling`` (each trial clearing the bit above, strobed as in a conversion; project row of 0.1 LSB from the plan's 0.1 mV rms settling budget) in CI: 0.015, 0.011 and 0.021 LSB at tt, ss_cold and ff_hot, with the gates of the cleared and the set bit within 0.1 ns of each other at every step. ``sine`` in CI at ss_cold: 61.2 dB against the model's 60.9 dB for the same samples, the first flagged codes within 1 LSB of their twins in steady running after reset and equal to them after a release, and vcm moving 5.8 mV over the record. The other corners and the crossings are in the sine record (``make sine``). ``convert`` reads +-0.95 FS and mid-scale after 1.25 us of running against the model (rows steady_shift and steady_agreement): at every corner the codes equal the model's and the first codes after reset. ``wakeup`` takes its steady code after 1.5 us of running: 0.53 us at every corner with no flagged code more than 1 LSB off. Closed.

Review of the accuracy work
---------------------------

After the DAC settling fix the converter was read again as netlists, benches and records, with a short
S-curve and a 10-draw offset run at ff_hot and whole-ADC runs of inputs that the benches do not use.
Figures below are from the schematic comparator with the extracted CDAC, from the runs named in each
row; CI figures are from the clean-clone CI run of commit 5af2597.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its result
   * - 28
     - The noise row passed on a ``.noise`` estimate (0.41 mV at the converter's input at ff_hot) that the project's own transient S-curve contradicted (0.61 mV at the comparator, about 0.74 mV at the input). The estimate weighted the pair over the whole window and referred each frozen kT/C through a gain read at one instant.
     - serious
     - The estimate (``benches/noise.py``) now reads how far the decision moves for a charge pulse in each device's channel at points through the strobe, and for each reset switch's frozen kT/C, and adds the contributions in power (``doc/noise.rst``). The S-curve uses the same channel-current and frozen-charge sources. The comparator's tail now copies a 2 uA bias, with a wider pair and more integration capacitance (``doc/comparator.rst``).
     - input_noise (estimate) in CI: 0.33, 0.19 and 0.48 mV at tt, ss_cold and ff_hot. input_noise_transient (300 decisions) in CI at ff_hot: 0.37 mV. ``make scurve`` (1200 decisions at tt and ff_hot, 800 at ss_cold): 0.31, 0.18 and 0.41 mV at the input, with the estimate 6 %, 8 % and 17 % above it at the comparator. Each source group alone agrees within 4 % at ff_hot. The 17 % at ff_hot stays open in ``signoff/pending``.
   * - 29
     - The untrimmed offset at ff_hot had a tail that ten draws cannot bound: 3.7 mV sigma over 100 draws, -9.2 to +7.8 mV, 11.8 mV at 3 sigma.
     - serious
     - The trim is sized in the next step of the design from a 100-draw run at ff_hot, recorded before and after the comparator's redesign.
     - ``make offset-draws`` (100 draws at ff_hot, seed 7): 3.7 mV sigma (-9.19 to +7.81 mV) before the redesign, 1.83 mV (-5.13 to +3.68 mV) after. comparator_offset in CI: -2.8, -1.9 and 4.7 mV at 3 sigma, met untrimmed. The trim stays open for its own step.
   * - 30
     - CI had no CPU margin (199.1 CPU-minutes against 200), and the sine bench reran ``dac_settling`` for its model although its residue moves no code.
     - serious
     - The sine's model runs leave out ``dac_settling`` as ``dc16`` and ``convert`` do. ``dc16`` and ``convert`` run on a 200 ps step limit (same codes, 17 % less CPU) and the offset bisection on 50 ps (0.06 mV at most against 10 ps, a third of the CPU).
     - Clean-clone CI run of commit 5af2597: 38 min 38 s and 221.7 CPU-minutes on 8 cores, over the 180 asked. The new rows (the S-curve, the alternating deck), the tracking frame in every run from reset and the noise estimate in every model draw cost more than the savings. Open.
   * - 31
     - The first flagged codes after reset or a release sat at the first_code row's limit, because the first flagged frame at ss_cold sampled with vcm 17 mV above its steady value.
     - serious
     - After idle the logic tracks for one whole frame and then converts one warm-up frame without DRDY, so the first flagged frame samples with vcm near its steady value. DRDY first rises about 0.78 us after a release.
     - ``sine`` in CI at ss_cold: first_code 0 LSB and first_vcm 0.79 mV. ``wakeup`` in CI: 1.34, 1.11 and 1.65 mV after a release, wake-up 0.78 us at tt with no flagged code off. ``make build/sine/ss_highvdd.log`` (ss, -40 C, 1.32 V): first_code 0 LSB, first_vcm 1.13 mV, 61.5 dB. Closed.
   * - 32
     - A whole-ADC transient at ss_cold stopped with "timestep too small" as the SR latch flipped, with the input alternating between +-0.95 FS from frame to frame, and a stopped run's later measures could keep their last values.
     - moderate
     - The stop was not reproduced in about 25 runs of the same input (``doc/failures.rst``). The comparator's unloaded outn, which rose to 1.17 V at every flip, and the decision's route to the logic now carry 5 fF each. Every whole-ADC deck quits with an error when its transient ends before its stop time, and the block runner refuses a log with ngspice's abort messages.
     - ``alternate`` in CI at ss_cold: codes 25 and 997 in every frame, alternate_shift 0 LSB. ``tests/test_end_check.py`` runs each whole-ADC deck's check on a circuit that stops early (must fail) and one that ends (must pass). The stop itself was not reproduced, so its cause stays open.
