bafsplitsar: 10-bit 4 MS/s differential SAR ADC
===============================================

bafsplitsar is a 10-bit successive-approximation ADC hard macro for the analog subsystem of a
microcontroller on IHP SG13G2. It converts a 2 V peak-to-peak differential input around 0.5 V against a
1.0 V reference at 4 MS/s, one conversion every 16 cycles of a 64 MHz clock, and it has a power-down pin
with a defined wake-up. It runs from a single 1.2 V supply (1.08 to 1.32 V) from -40 to 85 C.

The input is sampled on the bottom plates of a split-capacitor CDAC through gate-bootstrapped NMOS
switches, while NMOS switches hold the top plates at 0.3 V. After sampling, a five-unit lift group raises
both top nodes by 0.13 V, so every small decision of the PMOS-input StrongARM comparator is made near
0.43 V. That is what lets every switch work at 1.08 V, slow and cold, where Vthn + abs(Vthp) is larger
than the supply. The SAR logic is synthesised on sg13g2_stdcell.

Block diagram
-------------

::

   VINP -200R- bootstrap (P) ==> MSB plates --+                        +-- topp --+
                                              | cdac: P and N arrays,  |          comparator -- cmp --+
   VINN -200R- bootstrap (N) ==> MSB plates --+ drivers, lift, bridge  +-- topn --+                   |
                                                top switches <-- vcm <-- vcm_gen <-- IBIAS, VREF      |
   VREF -10R-+-- vref_decap (20 pF)                  ^ split gates (standard-cell decode on VDDD)    |
             +-- bit drivers                         |                                                v
   CLK, RST_N, PD --> sar_logic --> sample, strobe --> phase_gen --> top switches, bootstraps, comparator clock
                          |
                          +--> DOUT[9:0], DRDY

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA
     - supply
     - analog supply, 1.08 to 1.32 V
   * - VDDD
     - supply
     - logic supply, at the level of VDDA, kept separate for power accounting
   * - VREF
     - supply
     - 1.0 V reference, feeds the bit drivers and the Vcm divider
   * - VSS
     - ground
     - ground and substrate
   * - VINP, VINN
     - analog input
     - 0 to 1.0 V each, around a 0.5 V common mode
   * - IBIAS
     - analog input
     - 2 uA sourced into the pin
   * - CLK
     - input
     - 64 MHz conversion clock
   * - RST_N
     - input
     - asynchronous reset, active low; the macro sleeps while it is low
   * - PD
     - input
     - power-down, active high, takes effect at once and is released through two flops
   * - DOUT[9:0]
     - output
     - offset-binary code, valid while DRDY is high and held until the next one
   * - DRDY
     - output
     - high for one clock cycle when a new code is loaded

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA, VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VREF
     -
     - 1.0
     -
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - Input, each pin
     - 0
     -
     - 1.0
     - V
   * - Input source impedance, each pin
     -
     - 200
     -
     - ohm
   * - CLK frequency
     -
     - 64
     -
     - MHz
   * - IBIAS
     -
     - 2
     -
     - uA

The benches drive VREF through 10 ohm, CLK through 50 ohm with 200 ps edges, and each input through
200 ohm. A code is ``floor((VINP - VINN) / VREF * 512 + 511.5)``, clipped to 0 and 1023, so 1 LSB is
1.953 mV of differential input. The half LSB comes from the arrays: each side switches 1023 LSB and the N
array takes the complement of the code, so mid-scale falls between codes 511 and 512, and 0 V converts
to 511 with its transitions half an LSB either side.

Electrical characteristics
--------------------------

Every row below is a row of the sign-off, at the tt corner (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C,
slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives). The view says what was simulated. Model
rows come from the behavioural model in ``model/``, which takes its parameters from block runs at the
same corner and mismatch draw. Transistor rows with an extracted CDAC simulate the drawn array as
extracted by Magic (capacitance only) and the other blocks as hand-written schematics with estimated
wire loads. Noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis.

.. include:: characteristics.rst

The DC error row counts the quantization of its two end points, so a perfect quantizer scores 0.47 to
0.96 LSB on it. The comparator offset misses the design budget of 9 mV at ff_hot. This is a project
budget that the code-level rows absorb, because a static offset shifts every code alike and the
endpoint fit removes it. It is recorded with three attempts in ``doc/failures.rst``.

Conversion timing
-----------------

A frame is 16 clock cycles. The input is tracked in cycles 0 to 3 and sampled at the rising edge that
starts cycle 4, when the top-plate switches open. Each of cycles 5 to 14 decides one bit. The comparator
is strobed on the rising edge, and the logic takes its decision on the falling edge and sets the next
trial, which leaves the DAC about 6.5 ns to settle. DOUT is loaded and DRDY rises at the start of cycle 15.

::

   cycle    |  0  |  1  |  2  |  3  |  4  |  5  |  6  | ... | 14  | 15  |  0  |
   CLK      _/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__ ... _/‾‾\__/‾‾\__/‾‾\__
   sample   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________ ... _________/‾‾‾‾‾‾‾‾
                                    ^ sampling instant
   strobe   _____________________________/‾‾\__/‾‾\__ ... _/‾‾\______________
                                          bit 9  bit 8        bit 0
   DOUT     ===== previous code ========================= ... =======X== new ==
   DRDY     ______________________________________________ ... ______/‾‾‾‾\____

Power-down and wake-up
----------------------

PD high forces the idle state at once, even with the clock stopped. The top-plate switches stay closed,
every bottom plate goes to VSS, the bootstraps and the comparator clock stop, and the Vcm generator's
divider and OTA are switched off. RST_N low does the same. On release, two clock edges pass the
synchronizer and a frame starts at the next edge. That first frame is a warm-up. It converts but raises
no DRDY and leaves DOUT alone, because its code can be wrong while vcm recovers. The second frame raises
DRDY about 0.53 us after the release (wake-up row above, transistors with the extracted CDAC).

::

   PD       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________________________________
   CLK      _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_
   sleep    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________________________
   frame    ---- idle ------------- | warm-up frame, no DRDY | first flagged frame |
   DRDY     __________________________________________________________________/‾\_
                          release ^   ^ two edges                         ^ about 0.53 us

The wake-up characterisation below covers short and long power-downs and three release phases at
every corner.

.. include:: characterisation.rst

.. image:: wakeup.png

Wake-up does not depend on how long the macro slept, because vcm collapses within 0.3 us of PD and
every release is in effect a start from discharge. It is set by the logic's latency (two synchronizer
edges, the warm-up frame and one frame), so a release just before a rising edge is one clock faster.

Plots
-----

The model's spectrum for a -0.5 dBFS sine near 1.98 MHz at 4 MS/s, one mismatch draw at tt, 2^16
points:

.. image:: model_spectrum.png

The model's DNL and INL from a ramp histogram of the same draw:

.. image:: model_linearity.png

DC error against input at each corner, transistors with the extracted CDAC beside the model's codes at
the same inputs (the ``dc16`` bench):

.. image:: dc_error.png

The drawn CDAC (``make layout-png``):

.. image:: cdac_layout.png

The spectrum, linearity and DC error plots are made by ``doc/plots.py`` (``make datasheet``) from the run
folder of ``signoff run signoff/adc.toml`` in the clean-clone CI run of commit 93368b7. The wake-up plot
is made by ``benches/characterise.py`` in ``make -j3 characterise``.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area, um2
     - Source
   * - CDAC, both arrays with drivers, bridge, lift and dummies
     - 70 199
     - drawn (``layout/cdac.py``, ``make layout``)
   * - SAR logic, standard cells
     - 3 302
     - placed and routed (``flow/``, ``logic_flow`` in the clean-clone CI run of commit 93368b7), cell area; the core is 80.6 x 79.4 um
   * - Reference decap, 20 pF
     - 14 000
     - estimate, eight 41 x 41 um cap_cmim
   * - Vcm generator with its 3 pF decap
     - 3 000
     - estimate
   * - Bootstraps, comparator, phase generator
     - 3 000
     - estimate
   * - Total
     - about 0.1 mm2
     - estimate, with routing

Only the CDAC and the logic are laid out. The other blocks are estimated from their device areas, and
their wiring is modelled in the schematics by estimated capacitances.

Power
-----

At 4 MS/s and tt, the whole ADC on transistors with the extracted CDAC (``power`` bench) splits its
power by supply, and the flow reports the logic's own. Power-down current is in the table of electrical
characteristics.

.. include:: power.rst

What was run and what was not
-----------------------------

Run on every landing by ``.ci/run`` in a clean clone:

- ``signoff run signoff/cdac.toml``: DRC, LVS and extraction of the drawn CDAC, its bridge row at three
  corners and its unit mismatch over 8 draws a corner.
- ``signoff run signoff/adc.toml``: every row in the table above at three corners, the model over 10
  mismatch draws a corner, the logic testbench and reset test in Icarus, the OpenROAD flow of the logic,
  and the four planted faults.
- ``make rules``: our own measurement of the latch-up tie distance and the wide-metal spacing on the
  drawn CDAC.

Run once outside CI, each recorded with its command: the crossings of supply, temperature and passives
(``doc/crossings.rst``), mismatch of the comparator, the array and ``dc16`` (``doc/mismatch.rst``), and
the power-down and wake-up characterisation above (``make characterise``).

Not run, or not covered:

- Only the CDAC and the logic are laid out, and they are not assembled into one macro. The other blocks'
  wiring is estimated, and no full-macro DRC, LVS or extraction exists.
- SNDR, DNL, INL and missing codes come from the model, not from transistor-level conversions of a sine
  or a ramp. The model and the transistors are compared at 16 DC inputs at every corner (model
  agreement row).
- The model leaves out the top-switch leakage during the first trial (``first_trial`` bench), the
  reference and DAC settling residue, and the strobe kick in its SNDR and histogram runs (a kick linear
  in the code is a gain error). The ``dc16`` comparison includes the kick.
- Noise is an estimate from ``.noise``. Transient runs are noiseless, so the transistor codes carry no
  noise.
- The comparator offset budget is not met at ff_hot, and in ``make dc16-mismatch`` two of three draws
  had one input whose operating point failed (``doc/mismatch.rst``).
- The logic's power is a vectorless estimate with OpenSTA's default activity. The glitch-free gating of
  the comparator strobe is by construction (its enable changes while the clock is low) and is not
  timed by OpenSTA.
- No ESD, pad ring, IR drop or electromigration analysis was made.
