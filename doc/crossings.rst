Crossings
=========

The three locked corners pair slow transistors with the low supply and the cold end, and fast ones with
the high supply and the hot end. The specification's ranges also allow the crossings below, so each
block's shortest bench and one whole conversion were run once at each of them, outside CI, with::

    make -k -j4 crossings

The supply crossings take a locked corner with ``--at vdd=...``. The passive crossings need corners of
their own, which live in ``benches/crossings.toml`` so that CI does not run them. Every whole-ADC and
array bench here simulates the extracted CDAC, and the other blocks are schematics. Each run leaves its
table in ``build/crossings/NAME/spec/table.md``. The figures below are from the comparator with its
integration capacitors, before the bit drivers were resized, the Vcm OTA's tail doubled and the kick
cancellation became a replica of the input pair. ``make crossings`` (which now also runs
``dac_settling`` and ``kickback``) was started on the new design and stopped for CPU time before any
figure came out, so this table was not made again. The kickback section below is from the new design.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ss, -40 C, 1.32 V
     - ff, 85 C, 1.08 V
     - ss MOS, fast passives, 1.08 V, -40 C
     - ff MOS, slow passives, 1.32 V, 85 C
   * - comparator decision (0.8 mV), ns
     - 1.13
     - 1.25
     - 2.34
     - 0.88
   * - comparator sign errors, of 11 cases
     - 0
     - 0
     - 0
     - 0
   * - sampling settling error, LSB
     - 0.0046
     - 0.0091
     - 0.0044
     - 0.0060
   * - bootstrap gate to source or drain, V
     - 1.55
     - 1.22
     - 1.32
     - 1.48
   * - bootstrap drain to source, V
     - 1.49
     - 1.21
     - 1.39
     - 1.45
   * - bootstrap oxide, gate to channel while on, V
     - 1.55
     - 1.22
     - 1.32
     - 1.48
   * - bootstrap gate to bulk and junctions, V
     - 2.24
     - 2.00
     - 2.00
     - 2.24
   * - Vcm loop phase margin, deg
     - 78.3
     - 80.4
     - 79.4
     - 79.2
   * - input-referred noise, mV rms
     - 0.20
     - 0.28
     - 0.19
     - 0.28
   * - first-trial charge lost, LSB
     - 0.0001
     - 0.012
     - 0.0001
     - 0.012
   * - ``convert`` codes at +0.95, -0.95, +0.31, -0.04 FS
     - 1000, 24, 672, 490
     - 997, 25, 671, 490
     - 998, 24, 671, 490
     - 998, 24, 671, 490
   * - ``convert`` worst code error, LSB
     - 2.6
     - 0.4
     - 0.6
     - 0.6
   * - lowest MSB top during conversion, V
     - -0.005
     - 0.041
     - 0.040
     - 0.040

The ideal codes are 997, 25, 671 and 490. Every block works at every crossing and every row the
specification sets is met there, so no crossing needed a mend or a row of its own.

One figure is worth a note. The gate-to-bulk figure of 2.24 V is the boosted gate over the
grounded bulk of the switch fingers while they conduct, when the oxide sees the gate-to-channel voltage
instead (1.55 V at most). The design review gives the ratings that each pair is held to.

Kick at the decision
--------------------

As the strobe turns the comparator's tail on, the input pair lifts both tops. Near the ends of the
code range one array's plates sit on PMOS drivers and the other's on NMOS drivers, so part of that
common-mode kick reaches the decision as a differential one that follows the code, which is a gain
error. The ``kickback`` bench measures it where it counts. It holds the arrays at code 1023 and at
code 0, sets the tops apart after they are released with a step through a 5 x 5 um capacitor, and
finds the comparator's flip point (the top difference just before the strobe at which the latch
flips) in 11 bisection steps, to about 10 uV. The figure kick_code_mv is half the flip point at
code 0 less the one at code 1023, and the row kickback_code holds it within 1 mV.

Read at the decision, the earlier cancellation (a copy of clkb through 24 fF to each top) left
1.04 mV at ss, -40 C and 1.32 V. Runs of the same deck on a copy of the comparator without any
cancellation give the pair's own kick as 0.55 mV at ss_cold and 3.05 mV at 1.32 V, so the capacitor
took off 0.92 and 4.09 mV there. Both grow far faster than VDDA, because a faster decision sees
more of the kick before the drivers pull the tops back. The capacitor was too large, and the share of
the pair's kick that it should cancel still ran from 0.59 to 1.08 over the corners. The comparator now
cancels with a smaller copy of its own input pair (11 um against 24 um, at the same 0.5 um length) that
runs the pair's transition backwards on the same edge: its drains and source sit at VDDA in reset,
and on the strobe the drains fall with the clkb copy and the source runs down through the copy to a
threshold above the tops. Its charge follows supply, threshold and temperature as the pair's does.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - kick_code_mv, replica
   * - tt
     - 0.078
   * - ss_cold
     - 0.109
   * - ff_hot
     - 0.048
   * - ss, -40 C, 1.32 V
     - 0.099
   * - ff, 85 C, 1.08 V
     - -0.009
   * - ss MOS, fast passives
     - 0.116
   * - ff MOS, slow passives
     - 0.035

The corners come from ``signoff sim signoff/adc.toml kickback --corner CORNER``, the supply crossings
from the same with ``--at vdd=...``, and the passive crossings from ``signoff sim
benches/crossings.toml kickback --corner ...``, all on the extracted CDAC with its drivers as resized
for settling at the strobe. The replica leaves the ss_cold decision at 2.55 ns (2.52 ns before) and
the offset's sigma at ff_hot at 2.9 mV.

At ss, -40 C and 1.32 V the +0.95 FS point of ``convert`` read 1000 in the table above, where the
transistors' transfer gives 997.9, so about 2 codes of gain. The 1.04 mV kick is 0.64 LSB at the top
nodes and explains only a third of that. The rest was the DAC itself: the LSB sub-array's plates had
not settled when the comparator decided, and the late trials fell wherever the comparator's small
common-mode-dependent offset tipped them (the design review's finding on DAC settling at ss_cold).
The drivers have since been sized for settling at the strobe, and the Vcm generator changed in the
same step. With both, ``convert`` at this crossing reads 998 right after reset and 998 in steady
running, which is the code that tt gives (``signoff sim signoff/adc.toml convert --corner ss_cold
--at vdd=1.32``, worst code error 0.6 LSB). With the earlier capacitor cancellation put back on a
copy of the comparator it reads 998 and 998 as well, so the remaining 1.04 mV of kick moved no code
there, and the two codes came from the DAC's settling and vcm. These runs do not separate the
drivers from the Vcm generator.
