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
integration capacitors, the design as committed with this record.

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

Two figures are worth a note. At ss, -40 C and 1.32 V the converter gains about 0.3 %, so the +0.95 FS
point reads 1000. We take it to be the residue of the comparator's kick cancellation, whose charge scales with
VDDA while the pair's kick does not. The ``kickback`` bench gives -0.74 mV of code-dependent kick there
(``signoff sim signoff/adc.toml kickback --corner ss_cold --at vdd=1.32``), against -0.55 mV at ss_cold
and 0.09 mV at ff_hot in CI. It is a gain error, which the endpoint fit of ``dc_error`` removes and the
untrimmed ``conversion`` row allows. The gate-to-bulk figure of 2.24 V is the boosted gate over the
grounded bulk of the switch fingers while they conduct, when the oxide sees the gate-to-channel voltage
instead (1.55 V at most). The design review gives the ratings that each pair is held to.
