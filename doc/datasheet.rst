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
wire loads. ngspice has no periodic noise analysis and its devices are silent in a transient, so the
noise row is an estimate built from ``.noise`` densities and the comparator's response to each source
through the strobe, and a transient S-curve with seeded sources checks it at ff_hot (``doc/noise.rst``).

.. include:: characteristics.rst

The DC error row counts the quantization of its two end points, so a perfect quantizer scores 0.47 to
0.96 LSB on it. The comparator offset is a project budget of 9 mV at 3 sigma, untrimmed. A static
offset shifts every code alike and the endpoint fit removes it, so the code-level rows would absorb it.
Since the comparator gained integration gain for its noise (``doc/comparator.rst``) it is met at every
corner.

The power row is a typical figure at one input, not a maximum over inputs: a DC input of +0.3127 V
differential (code 671) at tt, over the warm-up frame after reset, which are the ``power`` bench's input
and window (173.2 uW there in steady running). Power follows the code, and most other inputs draw
more: 14 of 16 DC inputs spread over the range do. Some DC inputs in the lower part of the range draw
more than the specification's 200 uW (code 0, for example), so the power row fails there (Power, below).

Conversion on transistors
-------------------------

The specification's linearity and SNDR rows come from the model. Three benches hold the whole converter
on transistors (logic co-simulated, CDAC extracted) to the same figures, so that the model is checked
where it matters.

``dc16`` is the specification's measure: 16 DC inputs, each a separate run of two conversions after
reset. It shows the static transfer and the model's agreement with it, but not what happens after the
first microsecond or with an input that moves, because every run stops after its first flagged code.

``convert`` converts seven DC points. The first four follow reset with the input moving by up to 1.9 V
from frame to frame, and +-0.95 FS and mid-scale are read again after 1.5 us of running, where they
are held to the model's codes (steady_agreement) and to the first codes after reset (steady_shift).

``sine`` converts a coherent -0.5 dBFS sine at 1.875 MHz in two runs side by side. Each converts four
flagged frames after reset and then 16 frames of the record, and the second run's tone starts half a
turn later, so the two halves make one coherent record of 32 conversions after 1.5 us of running.
The first run then powers down for 0.3 us and converts four more frames after the release. Every
flagged code after reset or the release is compared with the code that the record holds for the same
phase of the tone, and the model converts the same held input at the same instants for its SNDR. CI
runs it at ss_cold, where the review found the converter worst, and ``make sine`` at the other corners
and the crossings (sine record, below).

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR, transistors
     - SNDR, model, same samples
     - Largest code difference from the model
     - First codes after reset, after the release, against steady running
     - vcm at the record's sampling instants, mean and spread
   * - tt
     - 64.8 dB
     - 63.3 dB
     - 2
     - 0 and 0 LSB
     - 291.4 mV, 2.5 mV
   * - ss_cold (CI)
     - 61.4 dB
     - 60.8 dB
     - 3
     - 0 and 0 LSB
     - 297.9 mV, 5.8 mV
   * - ss, -40 C, 1.32 V
     - 61.5 dB
     - 62.3 dB
     - 1
     - 0 and 0 LSB
     - 293.5 mV, 1.7 mV
   * - ff_hot
     - 62.2 dB
     - 62.8 dB
     - 1
     - 0 and 0 LSB
     - 287.4 mV, 1.6 mV

The ss_cold figures come from the clean-clone CI run of commit 5af2597 and the crossing's from
``make build/sine/ss_highvdd.log`` on the same design, both with two frames before the first flagged
one and the model without the kick and the DAC residue. tt and ff_hot are from ``make sine`` on commit
cecbc74, the design before the comparator's bias and the tracking frame, and were not run again.

The transistor SNDR comes from 32 codes, so it carries the spread of a short record (the model's ideal
converter gives 60.6 to 63.9 dB on 32 points of this tone, depending on its phase, against 61.5 dB
for a long record). The model's SNDR in the table of characteristics uses 2^16 points.

The vcm at the sampling instants moves by 5.8 mV at ss_cold over the record (row vcm_movement), against a
budget of 8 mV peak to peak. The codes follow vcm by about 0.05 LSB/mV near full scale, so 4 mV either
side of its mean costs under 0.25 LSB there.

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
divider and OTA are switched off while an NMOS holds vcm at VSS. RST_N low does the same. On release, two clock edges pass the
synchronizer and a frame starts at the next edge. That first frame only tracks, with the top-plate
switches closed for the whole frame, so the Vcm OTA settles vcm with the tops connected. The second frame
is a warm-up that converts but raises no DRDY and leaves DOUT alone, so that the first flagged frame
samples with vcm within a few millivolts of its value in steady running. The third frame raises DRDY about
0.78 us after the release (wake-up row above, transistors with the extracted CDAC).

::

   PD       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________________________________
   CLK      _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_
   sleep    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________________________
   frame    ---- idle ------------- | tracking | warm-up, no DRDY | first flagged frame |
   DRDY     ______________________________________________________________________/‾\_
                          release ^   ^ two edges                             ^ about 0.78 us

The wake-up characterisation below covers short and long power-downs and three release phases at
every corner.

.. include:: characterisation.rst

.. image:: wakeup.png

Wake-up does not depend on how long the macro slept, because vcm is held at VSS in power-down and
every release is a start from discharge. It is set by the logic's latency (two synchronizer
edges, the tracking frame, the warm-up frame and one frame), so a release just before a rising edge is
one clock faster.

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
folder of ``signoff run signoff/adc.toml`` in the clean-clone CI run of commit cecbc74. The wake-up plot
is made by ``benches/characterise.py`` in ``make -j3 characterise``, on the design before the bit drivers, the
Vcm generator and the kick cancellation changed, and was not made again.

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
     - placed and routed (``flow/``, ``logic_flow`` in the clean-clone CI run of commit cecbc74), cell area; the core is 80.6 x 79.4 um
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
power by supply, and the flow reports the logic's own. The bench's figures are typical at its one DC
input, named in the first row. Power-down current is in the table of electrical characteristics.

.. include:: power.rst

Power follows the code. VDDA stays between 111.6 and 113.6 uW at every input below, but the charge that
the bit drivers take from VREF depends on the code: when the upper bits of the P code are clear, the N
array holds the complement, so nearly every N plate is charged from VREF in each conversion while each
P trial is also charged and dumped. The same bench at tt (transistors, extracted CDAC, logic
co-simulated) at 21 DC inputs, over its own window (the warm-up frame after reset) and over the sixth
frame, after 1.25 us of running:

.. list-table::
   :header-rows: 1

   * - DC input, differential
     - Ideal code
     - Warm-up frame: VDDA and VREF, uW
     - of which VREF, uW
     - Sixth frame: VDDA and VREF, uW
     - of which VREF, uW
   * - -0.9995 V
     - 0
     - 201.4
     - 89.8
     - 205.7
     - 92.9
   * - -0.9903 V
     - 4
     - 200.9
     - 89.0
     - 204.4
     - 91.3
   * - -0.9805 V
     - 9
     - 199.7
     - 87.7
     - 202.8
     - 89.5
   * - -0.97 V
     - 14
     - 196.5
     - 84.6
     - 199.5
     - 86.3
   * - -0.9355 V
     - 32
     - 201.3
     - 89.3
     - 205.6
     - 92.4
   * - -0.79756 V
     - 103
     - 198.2
     - 86.2
     - 201.3
     - 88.0
   * - -0.66822 V
     - 169
     - 197.9
     - 85.6
     - 200.8
     - 87.2
   * - -0.53889 V
     - 235
     - 194.9
     - 82.8
     - 197.7
     - 84.3
   * - -0.40956 V
     - 301
     - 193.8
     - 81.6
     - 196.6
     - 83.1
   * - -0.28022 V
     - 368
     - 190.8
     - 78.8
     - 193.5
     - 80.3
   * - -0.15089 V
     - 434
     - 187.7
     - 75.5
     - 190.3
     - 76.9
   * - -0.02156 V
     - 500
     - 183.8
     - 71.7
     - 186.4
     - 73.1
   * - +0.10778 V
     - 566
     - 182.0
     - 69.9
     - 184.9
     - 71.6
   * - +0.23711 V
     - 632
     - 178.5
     - 66.6
     - 181.5
     - 68.3
   * - +0.3127 V (the bench's input)
     - 671
     - 169.1
     - 57.3
     - 173.2
     - 60.1
   * - +0.36644 V
     - 699
     - 173.6
     - 61.5
     - 176.8
     - 63.5
   * - +0.49578 V
     - 765
     - 168.4
     - 56.5
     - 171.9
     - 58.8
   * - +0.62511 V
     - 831
     - 163.3
     - 51.6
     - 167.4
     - 54.5
   * - +0.75444 V
     - 897
     - 180.9
     - 69.1
     - 184.8
     - 71.8
   * - +0.88378 V
     - 963
     - 177.5
     - 65.7
     - 180.9
     - 67.6
   * - +0.97 V
     - 1008
     - 170.5
     - 58.9
     - 173.5
     - 60.4

In steady running every input draws 2.9 to 4.3 uW more than in the warm-up frame, so the bench's input
draws 173.2 uW there. 14 of the 16 inputs of the ``dc16`` bench (-0.97 to +0.97 V) draw more than the
bench's input in either window, and six of the 21 inputs draw more than the specification's 200 uW in
steady running (codes 0, 4, 9, 32, 103 and 169; codes 0, 4 and 32 in the warm-up frame as well), so the
power row fails at those inputs. Inputs between these were not searched. These figures come from runs of
the ``power`` bench outside CI on commit 566a0c8, the design of the sign-off run above; ``t0`` moves the
bench's window and stop time by whole frames, to the sixth frame (1.289 to 1.539 us) in the last:

::

   signoff sim signoff/adc.toml power --corner tt --at vd=0.3127,-0.9995 -j 2
   signoff sim signoff/adc.toml power --corner tt --at vd=-0.9355,-0.9805,-0.9903 -j 3
   signoff sim signoff/adc.toml power --corner tt -j 6 --at vd=-0.97,-0.79756,-0.66822,-0.53889,\
     -0.40956,-0.28022,-0.15089,-0.02156,0.10778,0.23711,0.36644,0.49578,0.62511,0.75444,0.88378,0.97
   signoff sim signoff/adc.toml power --corner tt -j 8 --at t0=1.0390625u --at vd=0.3127,-0.9355,\
     -0.9805,-0.9903,-0.9995,-0.97,-0.79756,-0.66822,-0.53889,-0.40956,-0.28022,-0.15089,-0.02156,\
     0.10778,0.23711,0.36644,0.49578,0.62511,0.75444,0.88378,0.97

The first reads 169.14 uW at +0.3127 V, as the sign-off run does. The 16 inputs of the third are those
of ``benches/dc16.py`` at a 1.0 V reference, rounded to 10 uV.

What was run and what was not
-----------------------------

Run on every landing by ``.ci/run`` in a clean clone:

- ``signoff run signoff/cdac.toml``: DRC, LVS and extraction of the drawn CDAC, its bridge row at three
  corners and its unit mismatch over 8 draws a corner.
- ``signoff run signoff/adc.toml``: every row in the table above at three corners, the model over 10
  mismatch draws a corner and once on the nominal circuit, the transistor sine at ss_cold, the logic
  testbench and reset test in Icarus, the OpenROAD flow of the logic, and the four planted faults.
- ``make rules``: our own measurement of the latch-up tie distance and the wide-metal spacing on the
  drawn CDAC.

Run once outside CI, each recorded with its command: the comparator's transient S-curve at every
corner (``make scurve``, ``doc/noise.rst``), its offset over 100 draws at ff_hot (``make offset-draws``,
``doc/mismatch.rst``) and the transistor sine at the ss, -40 C, 1.32 V crossing
(``make build/sine/ss_highvdd.log``, 61.5 dB with the first flagged codes equal to steady running) and
the ``power`` bench at 21 DC inputs at tt, in two windows (Power, above), on this design. Not run again on it: the
sine at tt, ff_hot and the other three crossings (the table above is from the design before the
comparator's bias and the tracking frame), the crossings of supply,
temperature and passives (``doc/crossings.rst``), the array's mismatch records and ``make
dc16-mismatch`` (``doc/mismatch.rst``), and the power-down and wake-up characterisation above, which
was started and stopped for CPU time after 14 of its 23 runs (the 12 wake-up runs that finished read
0.77 to 0.78 us, as the wakeup row does).

Not run, or not covered:

- Only the CDAC and the logic are laid out, and they are not assembled into one macro. The other blocks'
  wiring is estimated, and no full-macro DRC, LVS or extraction exists. The CDAC is extracted with
  capacitance only, so its plate wiring's resistance is in no bench.
- DNL, INL and missing codes come from the model. On transistors the converter is run at DC points and
  on a 32-point sine, not on a ramp.
- Transient runs are noiseless, so the transistor codes carry no noise. The noise row is an estimate
  (``doc/noise.rst``) and the model takes it. At the comparator it reads 0.270, 0.154 and 0.395 mV at
  tt, ss_cold and ff_hot, above the transient S-curve's 0.256, 0.143 and 0.337 mV (``make scurve``,
  1200 decisions at tt and ff_hot, 800 at ss_cold, schematic), so the model sees the larger figure. At
  ff_hot the two differ by 17 %, a little more than the 15 % that the project allows them, and that is
  open in ``signoff/pending``.
- The model leaves out the top-switch leakage during the first trial (``first_trial`` bench) and the
  strobe kick (0.11 mV on the tops at worst, 0.07 LSB at full scale). It takes the DAC residue at the
  strobe (0.02 LSB or less) and the sampling network's measured delay only where it meets the
  transistors' sine. It takes vcm at its steady value, so it does not follow the first frames after a
  reset or a release.
- The comparator has no offset trim yet. Its untrimmed offset meets the design budget at every corner.
  In ``make dc16-mismatch``, on an earlier design, two of three draws had one input whose operating
  point failed (``doc/mismatch.rst``).
- The logic's power is a vectorless estimate with OpenSTA's default activity.
- No ESD, pad ring, IR drop or electromigration analysis was made.
