Mismatch
========

The kit draws mismatch for every MOS (threshold and current factor by area, width and length by a fixed
few nanometres) and for every cap_cmim (1 % um over the root of its area), with a fixed seed for each
sample. signoff loads those libraries whenever a run asks for samples. Every figure below is from the
schematic of the other blocks with the extracted CDAC.

Comparator offset
-----------------

``benches/offset.sp`` bisects the input that flips the decision, twelve steps over +-30 mV, within one
run per sample, with the comparator loaded as it is at the top level. The row comparator_offset in
``signoff/adc.toml`` takes 10 samples at each corner and holds the mean +-3 sigma within the plan's
budget of 9 mV. The figures below are from the samples that CI draws
(``signoff sim signoff/adc.toml offset --corner tt,ss_cold,ff_hot --samples 10``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma, mV
     - Mean +-3 sigma, worst, mV
   * - tt
     - 1.4
     - -4.5
   * - ss_cold
     - 1.0
     - 3.3
   * - ff_hot
     - 2.9
     - -10.0

The ff_hot figure misses the budget. The design failures record the three attempts and what each
device group contributes, and the row is open in ``signoff/pending``. Loading outn with the same buffer
and wire as outp moved the offset by 0.006 mV on average at tt and not at all at ff_hot, so the unequal
loading of the outputs costs nothing.

CDAC weights
------------

``benches/cdac_weights.sp`` steps each bit of the extracted array with the tops floating and reads the
top-node steps. Over 30 draws at tt (``make cdac-mismatch``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - unit capacitor sigma, from bit 9 against bits 8 to 5
     - 0.112 % (P side), 0.093 % (N side)
   * - DNL at the MSB transition
     - sigma 0.147 LSB, 0.47 LSB at the mean plus 3 sigma
   * - LSB sub-array weight error
     - 0.009 to 0.100 LSB, sigma 0.027 LSB

The unit sigma is close to the 0.10 % that the plan took from the kit. The model makes its own estimate
in every draw from the five MSB-side bit steps of each side (four degrees of freedom a side), and the DNL
row takes the mean over its 10 draws. In the clean-clone CI run of commit c942876 that pooled estimate was
0.108 % at each corner, which gives a peak DNL at 3 sigma of 0.445, 0.446 and 0.452 LSB at tt, ss_cold and
ff_hot. The LSB sub-array's weight is read against the one-unit bit 5, whose own mismatch (0.1 %, or
0.03 LSB on a weight of 31) dominates that spread, so the locked bridge_parasitic row is judged without
samples. The project's row unit_mismatch in ``signoff/cdac.toml`` repeats the unit sigma with 8 samples
at each corner in CI, which gave 0.075 % at every corner in the clean-clone CI runs of commits 81dd6d8 and c942876.

dc16 over three draws
---------------------

``make dc16-mismatch`` runs ``dc16`` at tt for three draws. The nominal run inside it gave an endpoint
error of 0.51 LSB. The draw with seed 10002 gave 0.69 LSB after the endpoint fit and 1.87 LSB raw, which
is the comparator's offset showing as an input offset. In the draws with seeds 10001 and 10003 one of
the sixteen runs each (inputs 14 and 3) failed its operating point ("timestep too small" after gmin and
source stepping), so those draws have no figure. A rerun of the first of those with more iterations and
stepping (``itl1=1000 gminsteps=50 srcsteps=50``) failed the same way. The cause is not found, and the
record stands with one draw of three.
