Mismatch
========

The kit draws mismatch for every MOS (threshold and current factor by area, width and length by a fixed
few nanometres) and for every cap_cmim (1 % um over the root of its area), with a fixed seed for each
sample. signoff loads those libraries whenever a run asks for samples. Every figure below is from the
schematic of the other blocks with the extracted CDAC.

Comparator offset
-----------------

``benches/offset.sp`` bisects the input that flips the decision, twelve steps over +-30 mV on a 50 ps
step limit, within one run per sample, with the comparator loaded as it is at the top level. The row
comparator_offset in ``signoff/adc.toml`` takes 10 samples at each corner and holds the mean +-3 sigma
within the plan's budget of 9 mV. The figures below are from the samples that CI draws, in the clean-clone CI run of commit 5af2597.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma, mV
     - Mean +-3 sigma, worst, mV
   * - tt
     - 0.92
     - -2.8
   * - ss_cold
     - 0.64
     - -1.9
   * - ff_hot
     - 1.55
     - 4.7

Ten draws cannot bound the tail that a trim must reach, so ``make offset-draws`` runs 100 draws at
ff_hot (``signoff sim signoff/adc.toml offset --corner ff_hot --samples 100 --seed 7 -j 2``), once on
the comparator before its noise redesign (the same command in a checkout of that design, with the
10 ps step the bench had then) and once on the present one:

.. list-table::
   :header-rows: 1

   * - Comparator
     - Sigma, mV
     - Smallest and largest draw, mV
     - Mean +-3 sigma, mV
   * - switch tail, 24 um pair, 37 fF integration capacitors
     - 3.7
     - -9.19, +7.81
     - -10.4, +11.8
   * - copied tail, 48 um pair, 54 fF integration capacitors
     - 1.83
     - -5.13, +3.68
     - -5.63, +5.34

The gain that the pair now builds before the latch takes over divides the latch's own mismatch, which
dominated at ff_hot, so the offset halved. A trim sized to four sigma of the present design covers
+-7.3 mV at the comparator's input, and one that covers the largest draw with margin about +-8 mV.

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

The mean of ten per-draw estimates is an unbiased estimate of the DNL at 3 sigma, but not a bound on
it. The next section bounds the unit sigma from 100 draws.

Unit sigma bound over 100 draws
-------------------------------

``make dnl-bound`` runs ``benches/cdac_weights.sp`` on the extracted array at tt for 100 draws
(``signoff sim benches/mismatch.toml cdac_weights --corner tt --samples 100 --seed 1 -j 2``) and then
``benches/dnl_bound.py`` on the draws' logs. The script pools the model's own sums of squares of the
MSB-side bit steps over every draw (eight degrees of freedom a draw), and takes the one-sided 95 % upper
bound on the unit sigma from the chi-square distribution on the pooled degrees of freedom. The peak DNL
at 3 sigma then follows from the model's transition sigma, the same formula that the DNL row uses, added to
the array's own DNL. We take the array's own DNL from the mean of the 100 draws' bit weights, because that
mean keeps the error that every draw shares (a plate's parasitic, the bridge) and averages the mismatch
down by ten.

The figures below come from the extracted CDAC, from one run of those two commands on top of commit
2f682f9, with the output in ``build/work/model/cdac_mismatch100`` in place of the target's
``build/dnl_bound``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - draws, pooled degrees of freedom
     - 100, 800
   * - unit capacitor sigma, pooled
     - 0.0998 %
   * - unit capacitor sigma, 95 % upper bound
     - 0.1040 %
   * - array's own DNL (mean weights), at the MSB transition
     - 0.045 LSB
   * - peak DNL at 3 sigma, at the pooled sigma
     - 0.428 LSB
   * - peak DNL at 3 sigma, at the 95 % bound
     - 0.445 LSB
   * - MSB transition read directly: mean, sigma
     - 0.045 LSB, 0.135 LSB
   * - MSB transition read directly: mean plus 3 sigma at the 95 % bound of its sigma
     - 0.503 LSB

At the bound the formula gives 0.445 LSB, inside the specification's 0.5 LSB. With the model's own array
(ideal bits and the LSB sub-array at its mean weight of 31.00 LSB) it would give 0.400 LSB, because that
array leaves out the 0.045 LSB by which bit 9 sits above the rest in every draw. The MSB transition read
directly from the same draws has a sigma about 5 % above the formula's 128 unit sigmas, which is within what
99 degrees of freedom allow, but its own 95 % bound (1.13 times its sigma) takes it to 0.503 LSB. So the
direct reading does not show the MSB transition within 0.5 LSB at 95 % confidence, while the pooled unit
sigma does. The array was not changed for this record.

dc16 over three draws
---------------------

``make dc16-mismatch`` runs ``dc16`` at tt for three draws. The nominal run inside it gave an endpoint
error of 0.51 LSB. The draw with seed 10002 gave 0.69 LSB after the endpoint fit and 1.87 LSB raw, which
is the comparator's offset showing as an input offset. In the draws with seeds 10001 and 10003 one of
the sixteen runs each (inputs 14 and 3) failed its operating point ("timestep too small" after gmin and
source stepping), so those draws have no figure. A rerun of the first of those with more iterations and
stepping (``itl1=1000 gminsteps=50 srcsteps=50``) failed the same way. The cause is not found, and the
record stands with one draw of three.
