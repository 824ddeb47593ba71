Design failures
===============

Each entry is a failure met while building the converter, with its cause and the fix that was made.

Top-plate switch too weak at ss_cold
   The first 2 um MSB top switch measured 1.7 kohm at ss_cold (gate at 1.08 V, source at 0.3 V), against
   the 400 ohm budget. Body effect at the 0.3 V source costs more than the hand estimate allowed. The switch
   is now 9 um in six fingers (342 ohm at ss_cold, 111 ohm at ff_hot).

Co-simulation output vector wider than 32 bits
   The Verilator shim that ``ngspice vlnggen`` builds reads each output bit with ``1 << i`` on an ``int``,
   so bits above 31 of one port come out wrong. Driving every split gate of both arrays from the logic needs
   47 outputs. The logic now sends the P code, the driver enable and the lift (27 bits with DOUT and DRDY),
   and a row of standard cells beside the array makes the split gates and the N-side complement.

Library named ``.so``
   ``vlnggen`` names its library after the first ``.v`` file on its command line and the RTL is ``.sv``,
   so it wrote a hidden ``.so``. The Makefile renames it to ``build/cosim/sar_cosim.so``.

Operating point with the top plates floating
   d_cosim shows an all-zero output vector until its first evaluation, which comes 100 ps after the first
   input event. All-zero meant the top switches open and the MSB plates floating, so the operating point
   failed and fell back to a transient one. The wrapper now sends ``idle`` and ``en`` inverted, so the
   all-zero vector is the idle state (top switches closed, every plate at VSS).

Tops pulled below ground at the end of a frame
   Releasing the MSB drivers, the lift and the code on one edge raced in the decode cells. Plates at VREF
   were pulled briefly toward VSS while the tops floated, and the P top reached -0.43 V. Now the MSB drivers
   let go first with the code held, and the lift and the code clear half a cycle into tracking, when the
   top switches are closed. The N-side MSB PMOS gate also takes ``en`` (``sg13g2_nand3b_1``), so that
   releasing ``en`` alone floats both arrays.

First trial dipping below ground
   As the first trial landed, the P top fell to -0.2 V for about a nanosecond at +0.95 FS, because the
   five-unit lift group (1 um PMOS) rose more slowly than the bit drivers pulled their plates down. At
   ff_hot that would open the off top switch. The lift now has its own driver, stronger than any bit
   driver, and the top stays above 0.05 V.

Kit MOS called with ``m`` at the top of a deck
   The kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` are subcircuits. ngspice accepted ``m`` instances of them
   inside our subcircuits but not at the top level of a deck ("could not find a valid modelname"). Bench
   devices use ``x`` instances.

Junction areas written in square micrometres
   The first bootstrap gave ``as=0.34u``, which the model reads as square metres, so every junction was a
   million times too large and the track inverter could not switch. Areas are now written in ``p``.

Boost capacitor bottom plate below ground
   At the start of tracking the gate charge was drawn through the boost capacitor while its bottom plate
   floated. The bottom plate dipped to -0.43 V and put 1.75 V on the track-on NMOS. A 2 um pull-down now
   holds the bottom plate and is released late.

Boosted gate against a plate at VSS
   The sampling-only plate always starts tracking at VSS, and closing the top switches pulls it to -0.2 V.
   With a 0.2 ns release of the boost, the finger saw 1.62 V at ff_hot. The bottom plate of the boost
   capacitor is now held for 1.2 ns after trk rises, so the plates move toward the input before the boost
   is added (1.37 V).

Discharge cascode over-stressed
   As tracking ended, the gate discharge cascode saw 1.6 to 1.68 V drain-source because its source was
   pulled to VSS while the gate was still boosted. The cascode is now six times the discharge device, its
   source node is held at VDDA while tracking, and the track inverse rises slowly (1.41 V).

Closed-loop phase margin estimate
   A closed-loop estimate of the Vcm loop gave 91.6 degrees where the loop's real margin was 55 to 61
   degrees, because the two inputs' transconductances differ at high frequency. The loop is now opened at
   the inverting input of ``vcm_gen_core`` and measured with Middlebrook's double injection, checked
   against two other breaks.

Vcm OTA input pair body on the tail
   With the pair's well on the tail node the margin was 61 degrees with the decap alone. The bulk is now
   on VDDA, which gives 77 to 79 degrees.

Vcm OTA tail current too high
   The tail ran at 36 to 41 uA because the 1:1 NMOS copy of the bias has a high output conductance at
   L = 1 um. The bias diode and its copy are now self-cascoded.

Vcm generator leaking in power-down
   An NMOS divider switch leaked 48 nA and a longer NMOS bias switch 13 nA at ff_hot, 75 nA in all. The
   divider now opens through a PMOS at its top with its gate on ``sleep``, the NMOS switches are minimum
   length, and the bias copy is stacked, which gives 19 nA.

Bias pin starved at ss_cold
   A 0.5 um bias switch left the IBIAS pin at 1.0 V and only 1.43 uA at ss_cold. The switch is now 2 um wide,
   and the pin sits at 0.48 V with 2.0 uA.

First conversion after reset wrong at ss_cold
   At ss_cold the first conversion after reset gave 939 for a +0.95 FS input (997 expected). In idle every
   plate sits at VSS, so when the first tracking phase starts the plates of both arrays jump to their
   inputs and push about 5 pC into vcm. The 5T OTA can sink only its 30 uA tail, so vcm was still at 0.43 V
   at the sampling instant, and the comparator then decided the low bits at a common mode near 0.6 V, where
   the PMOS pair is too weak at ss_cold. In steady state the P and N plates move in opposite directions and
   the charge into vcm nearly cancels. The first frame after reset or power-down is now a warm-up in the
   logic: it converts, but raises no DRDY and leaves DOUT alone, so no code known to be wrong is flagged.
   The benches read every code at the falling edge of DRDY.

Comparator noise over its budget
   The first noise estimate gave 0.45 mV rms at the comparator input at tt and 0.54 mV referred to the ADC
   input, over the 0.5 mV limit. The 8 um input pair ran at a gm/Id of only 6 and its drains charged past
   the latch threshold in 280 ps, so it integrated too briefly. The pair is now 24 um in twelve fingers. Its
   gm rises and its drain capacitance stretches the window to 370 ps, which gives 0.25 mV at tt and 0.28 mV
   at ff_hot, while the ss_cold decision at 0.8 mV still takes only 1.55 ns.

Metastable operating point for comparator noise
   A first ``.noise`` of the whole comparator in evaluation found the latch balanced at its DC point, where
   the tail current flows through the latch and leaves the input pair in triode with 30 mV across it. The
   figure was meaningless. The tail and input pair are now their own subcircuit, and the noise bench holds
   its drains where they sit halfway through integration.

Gain loss from the comparator's kickback
   With the 24 um pair the converter lost about 0.3 % of gain: dc16 at tt was exact near mid-scale and
   drifted to +1.1 LSB at -0.97 V and -1.6 LSB at +0.97 V, and the +-0.95 FS points of ``convert`` came out
   one code toward mid-scale (996 and 26 instead of 997 and 25). Charge on the floating tops was conserved
   over the conversion, so the array itself was not at fault.

   The cause is the strobe's common-mode kick. As the tail turns on, the input pair lifts both tops by
   9 to 21 mV within 150 ps. The tops see that charge through the bottom plates' drivers, and near full
   scale the MSB plates of one array sit on VREF through PMOS drivers while the other array's sit on VSS
   through NMOS drivers. The two impedances differ, so part of the common-mode kick arrives as a
   differential one (1.2 to 2.8 mV at the comparator) whose sign follows the code, just as the pair
   decides. The ``kickback`` bench shows it directly: with both arrays on VSS the differential kick is
   below 0.02 uV, and with the arrays at codes 1023 and 0 it was +-2.76 mV at tt, 1.22 mV at ss_cold and
   1.80 mV at ff_hot (``signoff sim`` of the bench with the earlier comparator).

   The comparator now cancels most of the kick at its source. An inverter copies clkb, and a 4 x 4 um
   cap_cmim from it to each input pulls the tops down on the same edge that lifts them. The code-dependent
   kick fell to -0.30 mV at tt, -0.50 mV at ss_cold and +0.28 mV at ff_hot, and the common-mode kick to
   -2.7 to +4.4 mV. dc16 on the schematic then gave a raw error (before the endpoint fit) of at most
   0.94 LSB at tt, 0.72 LSB at ss_cold and 0.62 LSB at ff_hot, so every point is within one code of the
   ideal transfer. On the extracted CDAC in CI the raw error is 0.72, 0.72 and 0.51 LSB, and
   ``convert`` returned 998 and 24 at +-0.95 FS (997.9 and 25.1 ideal). The residue is printed by the
   ``kickback`` bench as kick_code_mv for the model, and the row kickback_code holds it within 1 mV.
   Balancing the PMOS and NMOS drivers was the other lever. It was not taken, because their ratio moves
   with process, supply and temperature (the sign of the error flipped at ff, 85 C and 1.08 V).

Comparator offset at ff_hot
   The offset bench (``benches/offset.sp``, a bisection within each mismatch sample) gave a 3-sigma offset
   of 20 mV at ff_hot over 10 samples, against the plan's budget of 3 mV sigma (9 mV at 3 sigma). It met
   the budget at tt (8.9 mV) and ss_cold (3.6 mV). Turning mismatch off for all but one group of devices
   at a time (``mm_ok=0`` on the others, 10 samples each) gave a sigma of 5.7 mV from the cross-coupled
   latch, 1.9 mV from the input pair, 1.1 mV from the output inverters and SR latch, 0.7 mV from the reset
   devices and nothing from the tail and clock buffers. At ff_hot the drains reach the latch's threshold
   so early that the pair gives only about twice the latch's own mismatch in gain. Three attempts were
   made, each run with ``signoff sim signoff/adc.toml offset --corner ff_hot --samples 10 --seed 1`` on a
   copy of the comparator:

   1. A larger latch, NMOS 3/0.6 um and PMOS 4/0.5 um (from 1/0.3 and 2/0.3 um), and a variant with
      2/0.5 and 4/0.4 um: 6.0 and 5.4 mV sigma. The larger latch loads the drains and takes back the gain
      its area should win.
   2. Larger output inverters (2/0.5 and 1/0.5 um), larger reset devices (1/0.3 um), and both together
      on top of the first attempt: 5.2, 5.2 and 4.9 mV sigma.
   3. Integration capacitance on the pair's drains, cap_cmim of 4, 5 and 6 um square: 3.7, 3.3 and
      2.9 mV sigma, with the decision at ss_cold taking 2.16, 2.52 and 2.96 ns against the 3 ns limit.

   The design keeps the 5 um capacitors. Over the samples that CI draws, the offset sigma is 1.4 mV at tt,
   1.0 mV at ss_cold and 2.9 mV at ff_hot, so the row is met at tt (-4.5 mV) and ss_cold (3.3 mV) and
   missed at ff_hot (-10.0 mV against 9 mV). The capacitors also lowered the noise at ff_hot from 0.36
   to 0.29 mV. The offset is a plain input offset of the converter (about 6 LSB at 3 sigma) and none of
   the specification's rows limits it, so the row stays open in ``signoff/pending`` with its figure. A
   further step would be a preamplifier or offset trim, which changes the comparator's architecture.

   Once every part of the specification was built, a larger latch was tried again on top of the 5 um
   integration capacitors, with the samples that CI draws
   (``signoff sim ... offset --corner ff_hot`` and ``comparator --corner ss_cold`` on copies):
   NMOS 2/0.3 um with PMOS 4/0.3 um gave -10.2 mV at 3 sigma (2.55 ns at ss_cold), NMOS 2/0.3 um alone
   -9.3 mV (2.55 ns), and NMOS 1.5/0.4 um with PMOS 3/0.4 um -13.7 mV (2.75 ns). With the integration
   capacitors in place the input pair's own 1.9 mV and the latch share the offset, so no latch size
   reaches 9 mV, and the design is unchanged.

   The row was met in the end by the gain that the noise redesign gave the pair (see "Comparator noise on
   the transient S-curve at ff_hot" below).

On-resistance deck stalling at ss_cold
   The first ``ron`` deck read the switch resistance with ``.meas ... find par('...')``. At tt it ran in
   3 s, at ss_cold in six minutes, with every sample of the model waiting on it. Reading the node
   voltages with plain ``find`` measures and forming the resistance in a ``param`` measure gives the same
   figures in under 4 s at every corner.

Reset synchronizer left redundant
   Once reset also set the power-down synchronizer (so that ``sleep`` is never unknown in reset), the
   separate reset synchronizer released on the same edges and no longer changed ``idle``. A mutant that
   dropped it passed the logic testbench unchanged. It was removed, and ``idle`` and ``sleep`` now come
   from the one synchronizer.

End code missing from the model's ramp
   The model's ramp first ran 2 LSB past each end of the range. In one ff_hot draw the comparator offset
   was 3.5 LSB, so code 1023 never appeared and the draw counted one missing code that belonged to the
   test, not the converter. The ramp now overdrives both ends by 32 LSB, and a test holds an offset of
   3.5 LSB either way to no missing code.

DAC plates not settled at the strobe at ss_cold
   In steady running at ss_cold a +0.95 FS input read 1000 against 998 in the first two conversions, and a
   sine lost about 2 dB to a third harmonic. The LSB sub-array's inverters had been sized at half the MSB
   drivers' widths, on the reasoning that an LSB step weighs 1/32. That is wrong, because each plate still
   swings the whole of VREF and its residue at the strobe counts in its own bit's weight. The PMOS at ss_cold
   has only VREF across its gate and slewed. The ``dac_settling`` bench (each trial clearing the bit above
   the one it sets, strobed as in a conversion) confirmed it on the schematic at ss_cold: 7.7 ns after the
   step from code 16 to 8, bit 3's plates stood at 0.73 V of 1.0 (P) and 0.34 V of 0 (N), and the residue at
   the strobe was 0.72 LSB for that step and 0.42 and 0.23 LSB for the steps either side. On the extracted
   array the same bench gave 0.56 LSB at its worst (code 32 to 16) and 0.15 LSB at the MSB side's bit 6.
   Doubling every driver on both sides and setting the LSB inverters to half the MSB widths still left
   0.14 LSB (extracted, bit 3's P plate 1.1 % short at the strobe). Each LSB inverter now has the width of
   the MSB driver with the same number of units, and the MSB drivers are twice their first widths (b9 16 um
   PMOS and 6 um NMOS). The worst residue is now 0.010 LSB at ss_cold, 0.012 LSB at tt and 0.019 LSB at
   ff_hot (extracted, ``signoff sim signoff/adc.toml dac_settling``).

Lift outpaced by the stronger bit drivers
   With the bit drivers doubled, the P top fell to -7.7 mV and the N top to -27 mV at ff_hot in the
   ``convert`` run, because the bit NMOS now pulled their plates down faster than the 8 um lift PMOS
   raised the lift group. The lift PMOS is now 16 um (3.2 um a unit, against 1 um a unit on b9). A
   transient dip remains on the N top at ff_hot while a trial lands at -FS, where the cleared bit's NMOS
   pulls its plate down faster than the set bit's PMOS raises its own (the gates themselves are within
   0.1 ns of each other). It reached -12 mV in ``convert`` and -32 mV in ``dac_settling`` in the
   clean-clone CI run of commit cecbc74. For the fraction of a nanosecond that it lasts, the off top
   switch leaks of the order of 0.01 LSB, and the ``first_trial`` bench bounds the leakage of the first
   trial.

vcm carrying its error from frame to frame
   The tops return to vcm at each tracking phase still holding the last sample's vcm plus the lift, and
   the Vcm OTA had 62.5 ns to remove that with a loop time constant of about 60 ns at a 30 uA tail. So
   vcm kept about 40 % of each frame's error. After reset it sampled at 384, 334, 311 and 301 mV in the
   warm-up and the first three flagged frames (sine bench at ss_cold), and the codes follow vcm by about
   0.05 LSB/mV near full scale, so the first flagged code at -0.85 FS read 2 LSB off the same input in
   steady running. The tail is now 60 uA (phase margin 81 degrees, power 157 uW at tt), the first flagged
   frame samples at 317 mV and its code is within 1 LSB of steady running.

vcm floating in power-down
   vcm floated in power-down and came back anywhere up to 0.43 V, so the first codes after a release
   depended on how long the converter had slept. An NMOS now holds vcm at VSS while ``sleep`` is high, so
   every release starts from the discharged state that the ``wakeup`` bench runs first.

Model lagging the transistors by 2 ns on a sine
   The model's held input lagged the source by the RC of the 200 ohm source and the bootstrap only, about
   1.9 ns at ss_cold. The transistors' sine codes sat up to 13 codes off the model's, one way on rising
   slopes and the other on falling ones. The top switch (342 ohm at ss_cold) is in series too, because
   each top's share of the sampled charge flows through it. The ``track`` bench now measures the whole
   network's delay while tracking (3.77 ns at ss_cold), and the model takes it.

Comparator noise on the transient S-curve at ff_hot
   The ``.noise`` estimate held the input_noise row at 0.41 mV, but the transient S-curve gave 0.61 mV at
   the comparator at ff_hot, about 0.74 mV at the converter's input against 0.5 mV. The tail was a switch
   at full drive, so at ff_hot (1.32 V, low thresholds) the pair ran with a large overdrive and a low gm/I,
   the drains reached the latch's threshold 0.44 ns after the tail turned on, and the gain to the drains
   was only 3.6. The tail now copies a 2 uA bias a hundred times, the pair is 48 um, the integration
   capacitors 54 fF and the latch twice as wide (``doc/comparator.rst``). A 450-decision S-curve gave
   0.31 mV at ff_hot and 0.235 mV at tt, and the decision at ss_cold takes 2.6 ns. The same gain took the
   offset at ff_hot from 3.7 to 1.8 mV sigma over 100 draws, which brings comparator_offset within 9 mV
   at every corner.

Kick replica sized for the narrower pair
   With the pair at 48 um and the replica still 11 um, the code-dependent kick at the decision read
   +0.40 mV at ss_cold and +0.80 mV at the ss, -40 C, 1.32 V crossing. At 22 um, with its inverter and
   precharge device doubled, ff_hot over-cancelled to -0.72 mV. 16 um gives -0.23 mV at ff_hot, +0.34 mV
   at ss_cold and +0.38 mV at the crossing.

S-curve decisions alternating at ss_cold
   A short S-curve at ss_cold on the new comparator returned exactly half of its decisions to each side at
   every level. The bench kept the clock low for only 1.8 ns between strobes, too short for the reset
   devices to clear the larger drains at ss_cold, so each decision started from the last one. The
   converter's own clock leaves 7.8 ns. With 5 ns low the same run resolved the noise (0, 76 and 150 of
   150 decisions at -0.5, 0 and +0.5 mV).

vcm off at the first flagged sample
   The first frame after idle converted straight from the idle state. The plates jump from VSS with the
   tops on vcm, and the floating tops carry about a quarter of each sample's error into the next frame, so
   after reset the first flagged sample at ss_cold was 17 mV high and after a long power-down about 9 mV
   low, which puts about 0.85 LSB on a code near full scale. A tracking-only first frame alone left
   +5.3 mV, because in steady running each frame's lift and code hold vcm a few mV lower at the sample
   than tracking does. The logic now tracks for one whole frame after idle and converts a warm-up frame
   without DRDY before the first flagged one, which lands 0.78 us after a release. The Vcm OTA was not
   made faster, since that costs tail current.

Wakeup vcm measure read as zero
   The first version of the wakeup bench's vcm figure used ``t_1``, but a measure inside ``foreach`` keeps
   the literal name ``t_k``. The ``let`` failed, the stale value printed 0 mV, and signoff voided the run on
   the ngspice error. The deck now reads ``t_k`` and prints no figure unless the sample lies between the
   release and its DRDY.

Whole-ADC transient stopping at ss_cold
   The design review saw a whole-ADC run at ss_cold stop with "timestep too small" as the SR latch flipped,
   with the input alternating between +-0.95 FS from frame to frame. About 25 runs of that input here,
   with shifted edges, other step limits and integration methods, all ran to their stop time, so the cause
   is not proven. What they showed is that the comparator's unloaded outn was pushed to 1.17 V at every
   flip (VDDA 1.08 V) and the decision's route to the logic rang from -0.13 to 1.22 V behind the bridge,
   which loads nothing. Both now carry 5 fF, as outp did, and peak at 1.14 V and 1.15 V. The ``alternate``
   bench keeps the case at ss_cold as a row.

Stopped transients printing old figures
   A ``.control`` script carries on after an aborted transient, and a failed measure keeps its last value,
   so a stopped run could print figures from before the stop. Every whole-ADC deck now compares its last
   time point with its stop time and quits with an error when it falls short, and the block runner also
   refuses a log with ngspice's abort messages. Adding the ``.control`` block showed a second hazard: in
   batch mode a deck with both ``.control`` and ``.meas`` lines runs its ``.tran`` twice, so the decks end
   their scripts with ``quit 0``.

Noise bench starting with a metastable SR latch
   The response runs of the noise estimate started from an operating point that left the SR latch
   balanced. It settled differently in every run, so +-0.1 mV inputs gave gains of inconsistent size and
   sign. The runs now set the SR latch's outputs with ``.ic`` and use a tight relative tolerance.

Gate noise sources pumping charge
   With noise sources in series with the latch devices' gates, one pulse at the reset's opening carried
   most of that group's response through the gate capacitance, and the S-curve sized its reset sources
   with the switch fully on, which leaves too little kT/C on the node (0.78 against 0.95 mV). The
   estimate and the S-curve now put each device's noise into its channel as a current, and freeze each
   reset switch's kT/C as it opens.

S-curve decisions remembering the last one
   With about 1 ns of clock low, one decision's kick moved the next decision's trip point by 0.1 to
   0.3 mV. With no sources on, decisions at +-0.1 mV alternated, which the fit read as 0.19 mV of noise.
   The S-curve now refuses a clock low time under 2 ns, and with 2 ns every noiseless decision at
   +-0.02 mV went the way of its input.

First balancing step missing a late latch offset
   The estimate first balanced a mismatch draw's offset from the input difference early in the strobe,
   and one ff_hot draw of the model could not be balanced in four tries. The step now comes from the
   decision point itself.

Square-root source stopping the S-curve
   The S-curve scales each channel source with the square root of its drain current, read by a B-source,
   and at zero current that stopped ngspice with "timestep too small". The current now has a floor of a
   thousandth of the reference current.

S-curve's reset charge short of the frozen kT/C
   The S-curve first put each reset pair's kT/C on its nodes as a charge once clkb had fallen through
   VDDA/10. At ff_hot its reset group read 0.20 mV against the estimate's 0.26 mV, while the pair and
   latch groups agreed within 4 %. On the latch nodes the charge raised the difference by 2q/C with
   their real capacitance (about 24 fF), not the 20 fF that the ``.noise`` rms implies, and on the drains
   it landed after integration had begun, where it moves the decision 18 % less per volt. The S-curve now
   holds a seeded value on each switch's drain source through the reset, which the switch freezes as it
   opens (0.255 mV against the estimate's 0.259 mV).

Stop-time check failing on a rounded stop time
   The characterisation's wake-up deck passes its stop time to ``tran`` as text, which ngspice rounds to
   six digits, so the transient ended up to 50 ps short of the exact value and the new stop-time check
   failed every run. The decks that pass their stop time as text (``wakeup_sweep`` and ``kickback``) now
   compare the last time point with the same text read back.
