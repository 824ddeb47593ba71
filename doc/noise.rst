Noise
=====

The noise row (input_noise, the specification's 0.5 mV rms) adds the kT/C that the array samples to
the comparator's own noise, referred to the converter's input through the 0.83 attenuation of the top
nodes. ngspice has no periodic noise analysis and its devices are silent in a transient, so the
comparator's part is an estimate built from ``.noise`` at the points in the strobe where each of its
parts matters. A transient S-curve with seeded noise sources checks that estimate at ff_hot, and it
does not agree with it (see below).

The estimate
------------

``benches/noise.sp`` gives four terms and adds them in power:

.. list-table::
   :header-rows: 1

   * - Term
     - How the deck gets it
   * - sampled kT/C
     - ``.noise`` of the charge that the top switches freeze, with the bootstraps tracking and the
       top switches on
   * - input pair
     - the input density of the tail and pair with their drains held where they sit halfway through
       integration, weighted by sinc\ :sup:`2`\ (pi f T) over the window T from the tail turning on
       to the latch nodes reaching VDDA/3
   * - reset of the integration capacitors
     - kT/C of dp and dn read by ``.noise`` with the strobe low, so that the reset devices hold them,
       divided by the gain from the input to the drains at its peak in the window
   * - latch
     - kT/C of latp and latn read the same way, counted twice (once for the reset and once for the
       latch's own devices as they regenerate), divided by the gain from the input to the latch
       nodes where regeneration starts

The gains come from the same transient that times the window, with 0.5 mV at the input. The method
rests on three textbook steps. A node that a switch releases keeps kT/C of its own capacitance
whatever the switch's resistance, and a device's channel noise on its own node integrates to the same
order (kT/C: the default answer to "why is the sampling cap so large", in Vietnamese, section 1). A
weighting has a noise bandwidth of its own, and uncorrelated terms add in power (the same, section 2).
The noise at a node inside a circuit is referred to the input by the gain from the input to that
node (3.2 Noise: magnitudes of thermal and flicker noise, in Chinese, section 2). The deck reads the
node capacitances through ``.noise``, so they are the circuit's own (about 40 fF on each drain and
11 fF on each latch node).

From ``signoff sim signoff/adc.toml noise --corner CORNER``, on the schematic comparator and the
extracted CDAC:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - window, ps
     - 656
     - 1372
     - 438
   * - gain to the drains, to the latch nodes
     - 5.0, 8.9
     - 7.6, 26.2
     - 3.6, 6.4
   * - input pair, mV rms
     - 0.197
     - 0.146
     - 0.234
   * - reset of the integration capacitors, mV rms
     - 0.081
     - 0.045
     - 0.137
   * - latch, mV rms
     - 0.138
     - 0.041
     - 0.211
   * - comparator, mV rms at its input
     - 0.254
     - 0.158
     - 0.343
   * - latch's share of the comparator's variance
     - 29 %
     - 7 %
     - 38 %
   * - sampled kT/C, mV rms
     - 0.050
     - 0.042
     - 0.057
   * - input_noise, mV rms
     - 0.31
     - 0.19
     - 0.42

With the pair alone the row read 0.24, 0.18 and 0.29 mV. The latch matters most at ff_hot, where the
drains reach the latch's threshold soonest and the pair has given the signal the least gain.

S-curve at ff_hot
-----------------

``make scurve`` runs ``signoff sim benches/scurve.toml noise scurve --corner ff_hot -j 1 --out
build/scurve``, so that the estimate and the S-curve come from the same netlists. ``benches/scurve.py``
writes a copy of ``spice/comparator.spice`` into the run folder with a seeded ``trrandom`` source on
every device of the decision path: in series with the gate of the input pair and the four latch
devices, and in series with the drain of the four reset devices, whose noise then reaches its node
only while the switch is on. Each source's density is that device's own contribution in ``.noise`` at
100 MHz, taken in the state where the device matters:

.. list-table::
   :header-rows: 1

   * - Devices
     - State for ``.noise``
     - Source, uV per 10 ps step
   * - input pair
     - drains held at VDDA/6, as in the estimate
     - 1124
   * - reset devices
     - strobe low, the node's density below the switch's corner
     - 1208
   * - latch PMOS, latch NMOS
     - drains at their level where the window ends (1.08 V), latch nodes at VDDA/3, density of the
       drain current over the device's gm
     - 3402, 2493

A sequence held for 10 ps with sigma s has a density of 2 s\ :sup:`2` x 10 ps at low frequency, which
sizes each source. Flicker noise is left out (about 5 % of the estimate's pair term), and so are the
tail (its noise is common mode), the clock inverter, the kick replica, the output inverters and the
SR latch, whose noise reaches the decision only in common mode or after it. The comparator decides
300 times at each of seven inputs from -0.75 to +0.75 mV, every 5 ns, each input with a seed of its
own, and a probit fit by maximum likelihood gives the sigma. As a check of the sources, a one-off
run of the reset group's deck that also read the drains and the latch nodes at each of 200 strobes
found 0.44 and 0.78 mV rms of difference as the reset opened, against 0.49 and 0.95 mV from
``.noise``. That probe is not part of the bench.

.. list-table::
   :header-rows: 1

   * - Sources on
     - S-curve, mV rms
     - Estimate, mV rms
   * - all (2100 decisions, ``make scurve``)
     - 0.61
     - 0.34
   * - input pair only
     - 0.32
     - 0.23
   * - reset devices only
     - 0.29
     - 0.20
   * - latch devices only
     - 0.39
     - 0.15

Each single-group row is one run of the same bench with the other sources at zero and three inputs
of 200 decisions, so it carries about 10 % of statistical error, for example::

    SCURVE_SOURCES=pair SCURVE_LEVELS=-0.3,0,0.3 SCURVE_DECISIONS=200 \
        signoff sim benches/scurve.toml scurve --corner ff_hot --out build/scurve_pair

with the inputs at -0.5, 0 and 0.5 mV for the reset and latch groups. The three add in power to
0.58 mV, within that error of the whole run's 0.61 mV. The estimate's reset figure is its two reset
terms together (0.137 and 0.149 mV), and its latch figure is the second kT/C that it counts for the
latch's devices.

The estimate is low by a factor of 1.8 at ff_hot, and each of its terms is low. The gains that it
takes at one instant overrate how far the integration has lifted the signal above the noise that each
node freezes in, because at ff_hot the drains' difference peaks at 0.6 of the window and then
collapses into the latch, and the latch nodes' difference changes sign within the window before it
regenerates. Referred through the attenuation beside the array's kT/C, the S-curve's 0.61 mV gives
0.74 mV at the converter's input, over the specification's 0.5 mV row, while the row's estimate
reads 0.42 mV. The comparator as it stands therefore does not meet the noise row at ff_hot on this
evidence, although the row passes on its estimate. It is the same shortfall of gain before the latch
that leaves the comparator_offset row unmet there (design failures, "Comparator offset at ff_hot"),
and the remedy is the same: more gain from the pair before the latch takes over.
