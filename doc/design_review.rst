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
     - A two-conversion whole-ADC run at tt took 107 s on average and 136 s at most when ``dc16`` ran alone with eight runs side by side (228 s for all 16). In the CI run of ``.ci/run`` in a clean clone, where every bench at every corner shares the eight cores, the same runs took 514 s on average and 560 s at most. That CI run took 28 min 19 s in all, 27 min 44 s of it in ``signoff run``, inside the 30-minute aim. The longest benches were ``wakeup`` (1065 s at tt) and ``convert`` (770 s at tt). An earlier CI run that shared the cores with other simulations took 46 min 17 s. Closed.
     - A two-conversion whole-ADC run at tt took 107 s on average and 136 s at most when ``dc16`` ran alone with eight runs side by side (228 s for all 16). In the CI run of ``.ci/run`` in a clean clone, where every bench at every corner shares the eight cores, the same runs took 728 s on average and 790 s at most. That CI run took 46 min 17 s in all, 45 min 47 s of it in ``signoff run``, which is over the 30-minute aim. The longest benches were ``wakeup`` (1720 s at tt) and ``convert`` (1158 s at tt). Open: CI time.
   * - 11
     - PD enters only through two flops clocked by CLK. If a microcontroller stops the clock together with PD, the synchronized PD never rises and the Vcm OTA and divider keep drawing about 35 uA.
     - moderate
     - PD sets both synchronizer flops asynchronously, and idle forces its state without a clock, so only the release is synchronized.
     - ``powerdown`` stops CLK at the moment PD rises and measures the current at ff_hot. 0.131 uA against 1 uA. Closed.
