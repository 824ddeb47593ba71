Design review
=============

The plan was reviewed before design work by reading it against the specification and working concrete cases through it by hand. A second review of the plan added the power-down case at the end of the table. Each finding below held for the plan, and each has the test or run that covers it. Figures are from the transistor-level schematic with estimated wire loads. Unless the table says otherwise, they come from the CI run of ``.ci/run`` in a clean clone (``signoff run signoff/adc.toml``), and the ``first_trial`` figures from ``signoff sim signoff/adc.toml first_trial --corner ff_hot``, since no row uses that bench.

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
     - ``convert`` and ``dc16`` print the LSB top nodes' extremes over conversions that include +-0.95 and +-0.97 FS. Over the four measured conversions of ``convert`` the LSB nodes stayed between 0.056 V (lsbp, ff_hot) and 1.413 V (lsbp, ss_cold), and the lowest MSB top was -0.008 V (topn, ff_hot). Over the 16 ``dc16`` runs at each corner the LSB nodes stayed between 0.233 and 1.409 V, and the lowest MSB top was 0.013 V. Closed.
   * - 2
     - At the first trial the MSB top node reaches 0.8 - VinP (-0.2 V at full scale), and at ff_hot the off top switch leaks several LSB.
     - serious
     - A five-unit lift group goes from VSS to VREF after sampling and holds both tops above ground. The lift has its own driver, faster than any bit driver, after a first cut let the top dip to -0.2 V while the first trial landed (see the design failures).
     - ``first_trial`` at ff_hot, VinP = 1.0 V, prints the charge lost on each top node. At ff_hot the off P switch and the comparator input draw 2 nA at 0.045 V (0.03 fC over the 15.6 ns trial) and 7 nA at 0 V (0.11 fC), 0.012 LSB at worst. The lowest top in the whole-ADC ``convert`` run at ff_hot was -0.008 V. Closed.
   * - 3
     - Power-down entered right after a +FS conversion pulls every plate low while the tops float, so the P tops go to -0.69 V and drag vcm below ground.
     - moderate
     - Idle (power-down or reset) closes the top switches at once, without a clock, and then pulls every plate to VSS.
     - ``wakeup`` and ``powerdown`` print the top and vcm minima on entering power-down. ``powerdown`` at ff_hot: topp no lower than 0.017 V on entering power-down, 0.131 uA in power-down. ``wakeup``: topp no lower than -0.021 V (ff_hot), vcm falls to 0.061 V (ff_hot) while floating in power-down, and every conversion after release was within 1 LSB. Closed.
   * - 4
     - Released just after a clock edge, only the third conversion after release can meet the 1 us wake-up limit.
     - moderate
     - PD is synchronized by two flops on release, the OTA tail is 30 uA, and the wake-up row takes the first conversion from which every later one is within 1 LSB.
     - ``wakeup`` releases PD 0.5 ns after and 0.5 ns before a rising edge. The release after the edge gave 0.281 us at every corner and the release before it 0.266 us, because the first conversion after release was already within 1 LSB. Closed.
   * - 5
     - Short-L StrongARM cross-coupled pairs are below threshold at 1.08 V, ss_cold, so a 3 ns decision is at risk.
     - moderate
     - Long-L input pair and latch.
     - ``comparator`` at ss_cold with the SR latch and a standard-cell input as load. 0.8 mV decided in 1.55 ns at ss_cold (0.93 ns at tt, 0.72 ns at ff_hot). Closed.
   * - 6
     - Driver enable and top-switch opening on the same edge race at ff, so the tops could capture part of the DAC step.
     - moderate
     - The logic enables the drivers on the falling edge of cycle 4, half a cycle after the sampling edge.
     - ``convert`` prints the time from the top switch opening to the first driver edge. 7.80 ns at ff_hot, 7.82 ns at tt and 7.84 ns at ss_cold. Closed.
   * - 7
     - The boosted gate reaches Vin + 0.91 VDDA (2.2 V) against a plate left at VSS, above the kit's 1.65 V.
     - moderate
     - The boost capacitor's bottom plate is held at VSS for about 1.2 ns after tracking starts, so the plates move toward the input before the boost is added.
     - ``sampling`` prints the worst gate-source or gate-drain voltage of the switch devices. 1.373 V at ff_hot (1.284 V at tt, 1.301 V at ss_cold). Closed.
   * - 8
     - At a 0.8 V common mode the PMOS pair cannot decide small inputs at ss_cold.
     - moderate
     - Small decisions happen at the lifted common mode of 0.38 to 0.48 V; large inputs from 0 to 0.9 V need only the right sign.
     - ``comparator`` at 0.38 and 0.48 V and a set of large-signal cases. No sign errors over the eleven cases at any of the three corners. Closed.
   * - 9
     - The sampling budget used typical capacitance at ss_cold, where the capacitors are 10 % larger.
     - moderate
     - With finding 1 the sampled capacitance halves, and the bootstrap is sized for 200 ohm at ss_cold.
     - ``sampling_settling`` at ss_cold. 0.0096 LSB at ss_cold (0.010 at tt, 0.012 at ff_hot) against 0.5 LSB. Closed.
   * - 10
     - The CI estimate counted only ``dc16`` and ran its inputs one after another.
     - moderate
     - ``dc16`` runs its 16 inputs side by side, planted circuit faults aim at block rows, and the two-conversion run is timed.
     - CI_ROW10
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
     - ``kickback`` holds the two arrays at codes 1023 and 0 and reads the differential kick 150 ps after the strobe. Before the fix it was 2.76, 1.22 and 1.80 mV at tt, ss_cold and ff_hot, and with both arrays on VSS it was zero, which confirms the mechanism. CI_ROW12
   * - 13
     - The first conversion after reset at ss_cold read 939 for 997, and DRDY flagged it. Short power-downs passed the wake-up row partly because entering power-down pulls vcm about 0.2 V down, which the first tracking pushes back.
     - serious
     - The first frame after idle (reset or power-down) is a warm-up that raises no DRDY and leaves DOUT unchanged. The wake-up bench now starts from a long power-down with vcm, the tops and the LSB nodes discharged, and releases it just after and just before a clock edge, then releases a 0.3 us power-down at the other phase.
     - ``wakeup`` at every corner prints the time from release to the first DRDY from which every code is within 1 LSB of steady state, and counts the flagged codes that are not (row wakeup_flagged_codes, at most 0). CI_ROW13
   * - 14
     - The bootstrap stress print covered only gate-to-source and gate-to-drain of the switch fingers.
     - moderate
     - ``sampling`` now writes every terminal of both bootstraps, and ``benches/stress.py`` prints the worst voltage across all six terminal pairs of every device. The SG13G2 Process Specification (sections 2.1 and 2.2) rates the thin-oxide MOS at VGS of 1.65 V at 125 C and gives a drain-to-source breakdown of at least 2.0 V (NMOS) and 2.2 V (PMOS), and junction breakdown to the well of 12 V. Gate to bulk is not rated on its own. While a device conducts, its oxide sees the gate-to-channel voltage, which lies between the gate-to-source and gate-to-drain figures, so the script also prints that oxide voltage.
     - CI_ROW14
   * - 15
     - The dc16 figure includes quantization, so a perfect quantizer scores 0.47 to 0.96 LSB on it.
     - moderate
     - The row's measure stays. ``dc16`` also prints raw_error_lsb, the worst distance of a code from the ideal transfer before any fit, so that gain and offset errors show.
     - CI_ROW15
   * - 16
     - The comparator's outp drove a logic buffer and a wire load while outn drove nothing.
     - minor
     - No change. The offset bench switched an equal buffer and wire onto outn within each mismatch sample, and the mean offset moved by -0.006 mV at tt (0.044 mV at worst over 10 samples) and by nothing at ff_hot.
     - ``offset`` with both loadings in one run per sample, 10 samples at tt and ff_hot. The imbalance costs nothing.
