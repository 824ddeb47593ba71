Noise
=====

The noise row (input_noise, the specification's 0.5 mV rms) adds the kT/C that the array samples to the
comparator's own noise, referred to the converter's input through the 0.83 attenuation of the top
nodes. ngspice has no periodic noise analysis and its devices are silent in a transient, so we give the
comparator seeded noise sources of our own and find its noise from them in two ways. The noise bench
(``benches/noise.py``) follows the comparator's response to a charge through each noisy channel over
the strobe, which takes 22 to 36 s of CPU a corner. The S-curve (``benches/scurve.py``) lets the same
sources run as random sequences and fits the comparator's decisions, which takes about 0.7 s of CPU a
decision. The row holds the first at every corner, and a short S-curve holds the same limit at ff_hot
in CI.

Noise sources
-------------

Both methods use one noise model of the comparator, which ``benches/scurve.py`` builds from
``spice/comparator.spice``. The devices are listed once, in ``SOURCES``, by group and in mirrored
pairs, and a device that is listed but missing from the comparator stops both benches with its name.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Noise
     - Sized where
   * - pair
     - xinp, xinn
     - channel current
     - drains held at VDDA/6
   * - latch
     - xlpp, xlpn, xlnp, xlnn
     - channel current
     - drains at their level where the window ends, latch nodes at VDDA/3
   * - reset
     - xrdp, xrdn, xrlp, xrln
     - kT/C frozen on the held nodes as the switches open
     - strobe low

An amplifying device's channel noise is a current from its source to its drain. Its density is the
device's own contribution in ``.noise`` at 100 MHz, read as current through a 1 kohm sense on the
held drains, where the device matters. A sense source in series with the drain reads the device's
current, and the density is taken in proportion to it, so that a device that is off adds nothing.
That is exact in weak inversion (2qI). In strong inversion the thermal density goes with gm, so the
proportion overstates it above the sizing state's current and understates it below, by the root of
their ratio. The earlier model put a voltage in series with the gate, which also pumps charge through
the gate's capacitance: in a run of this estimate with pulses on the latch's gate sources, one pulse
as the reset opened carried most of that group's response, which a channel current does not do.

A reset switch's noise is the kT/C of the node that it holds, frozen as it opens ("kT/C: the default
answer to 'why is the sampling cap so large'", in Vietnamese, section 1). ``.noise`` reads it over
the whole band on both nodes of each pair with the strobe low (0.49 mV rms of difference on the
drains and 0.95 mV on the latch nodes at ff_hot). The earlier model put a voltage in series with
each switch's drain at the density of the switch fully on, which leaves less on the node because the
switch's bandwidth falls as it opens: a probe found 0.44 and 0.78 mV as the reset opened.

Flicker noise is left out (about 5 % of the pair's noise), and so are the tail (its noise is common
mode), the clock inverter, the kick replica, the output inverters and the SR latch, whose noise reaches
the decision only in common mode or after it. A new device that does carry noise goes into its
group's pairs.

The estimate
------------

For sources this small the comparator is a linear time-varying circuit about its own trajectory. The
latch nodes' difference at the decision changes by the integral of h(tau) i(tau) over the strobe,
where i is a channel's noise current and h the change that a unit charge through the channel at time
tau makes. A white current of one-sided density S(tau) adds the integral of S h\ :sup:`2`/2 to the
variance at the decision, and the input's own gain G refers that to the input. For a flat h over a
window T this is the familiar S/T of an integrate-and-dump, and the earlier estimate, with its
sinc\ :sup:`2` weighting over the whole window, assumed exactly that. The method is the time-domain
analysis of "Noise Analysis of Regenerative Comparators for Reconfigurable ADC Architectures" (Nuzzo
et al., IEEE TCAS-I, 2008), which follows each noise current through the reset, integration and
regeneration of the strobe, with ngspice measuring h instead of a model giving it. Uncorrelated
terms add in power ("3.2 Noise: magnitudes of thermal and flicker noise", in Chinese, section 2).

``benches/noise.py`` runs in this order:

1. The strobe's timing from one noiseless strobe: the tail turning on (clkb at VDDA/2) and the latch
   nodes reaching VDDA/3, which bound the integration window.
2. The input that balances the comparator. Runs at that input and 0.1 mV either side set the decision
   time, where the two outer runs part by 20 mV each, and the gain G there. A mismatch draw's offset
   would drive the base into the rails, so the input is moved onto it first, by a straight line
   through the runs while they are still 2 mV apart. Any decision time from 5 to 100 mV apart gives
   the same total within 1 % at ff_hot.
3. For each mirrored pair of amplifying devices, 14 runs with 2 aC (10 ps wide) driven through the
   topp side's channel and the same taken back through the topn side's, from 0.2 windows before the
   tail turns on to the decision. Each run's change at the decision is h at that time, drawn straight
   between the runs. The two devices' own responses are h/2 and -h/2 up to their mismatch, and each
   adds its own density, scaled by its current in the base run, times (h/2)\ :sup:`2`/2.
4. For each pair of reset switches, a step of 0.2 mV on one drain source and -0.2 mV on the other
   while the switches hold their nodes. It stays on, so each node freezes it as its switch opens, and
   the change at the decision gives the sensitivity to the frozen difference, which multiplies the
   frozen kT/C.

Every run of steps 2 to 4 uses reltol 1e-6, because the runs differ by microvolts at the input, and
starts the SR latch in a set state (see design failures, "Undefined SR latch in the noise bench").

The model (``benches/model_bench.py``) takes the comparator's noise and the array's kT/C from this
estimate in each of its runs, through ``benches/blocks.py``.

The bench prints each pair's term, the groups added in power, the comparator's total, the array's
kT/C from ``benches/noise.sp`` and the total at the converter's input. For the pair it also prints its
effective window ((integral of w)\ :sup:`2` over the integral of w\ :sup:`2`, w being its gm times h)
and gain_check, the integral of w over the measured gain. gain_check reads 1.19 at ff_hot, so the
input's own gain is a little below what the pair's gm alone would pass, and the noise is referred
through the measured gain, which gives the larger figure.

S-curve
-------

The comparator decides a number of times at each of a few inputs, each input with a seed of its own,
and a probit fit by maximum likelihood gives the sigma. Each amplifying device's channel carries a
seeded random sequence held for 10 ps, scaled by the root of its own current over the reference
(``current_scale``, with a floor of 1e-3 of the reference, because the root's slope at zero current
stops ngspice). Each reset pair's frozen kT/C is a charge of sigma kT over the frozen rms, put on
its nodes in a 10 ps pulse as clkb falls through VDDA/10 in every strobe, with seeded heights.
A sequence held for 10 ps with sigma s has a density of 2 s\ :sup:`2` x 10 ps at low frequency,
which sizes each source.

The fit's statistical error comes from its Fisher information and is printed with the sigma
(``scurve_sigma_error_pct``). The full record (``make scurve SCURVE_CORNER=ff_hot``, bench
``scurve_record`` in ``benches/scurve.toml``) is 300 decisions at each of seven inputs from -0.75 to
+0.75 mV with a 5.2 ns strobe, with an error of about 4 %. The CI bench ``scurve`` takes 75 decisions
at each of -0.6, -0.2, 0.2 and 0.6 mV with a 3.6 ns strobe, about 4 minutes of CPU. Its error is 9 %
at a comparator sigma of 0.37 mV (the redesign's aim of 0.45 mV at the converter's input), 10 % at
0.45 mV and 13 % at 0.73 mV, a little more if the comparator's own offset moves the curve off the
inputs. With 150 decisions at each input it is 6.6 % at 0.37 mV, for twice the CPU.

The clock must stay low for 2 ns between decisions. Each decision kicks the inputs, which recover
through the 50 ohm sources into top nodes of the array's size (about 0.19 ns). With about 1 ns low,
the previous decision moved the next one's trip point by 0.1 to 0.3 mV: with every source off, the
decisions at +-0.1 mV alternated, which the fit read as 0.19 mV of noise. With 2 ns low, every
decision at +-0.02 mV went the way of its input. ``SCURVE_SOURCES=none`` repeats that check, and
``benches/scurve.py`` refuses a shorter low phase. A strobe whose latch nodes have not parted by a
tenth of the supply where it is read stops the bench.

Results
-------

Estimate from ``signoff sim`` of the noise bench's command (``python3 benches/noise.py``) at each
corner on commit 58e5f93 (schematic comparator, extracted CDAC). S-curve from ``signoff sim`` of ``benches/scurve.py`` with 150 decisions at each of four inputs
(-0.3, -0.1, 0.1 and 0.3 mV at ss_cold, -0.6, -0.25, 0.25 and 0.6 mV at tt, -1.0, -0.4, 0.4 and
1.0 mV at ff_hot), with strobes of 5, 4 and 3.6 ns and the clock low for 1.8, 2 and 2 ns (schematic,
commit c5b59de with the strobe set through SCURVE_PERIOD and SCURVE_HIGH).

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
   * - decision, ps after the tail turns on
     - 955
     - 1785
     - 671
   * - pair's effective window, ps
     - 494
     - 1114
     - 292
   * - pair, mV rms
     - 0.223
     - 0.150
     - 0.299
   * - latch (PMOS, NMOS), mV rms
     - 0.259 (0.232, 0.116)
     - 0.107 (0.094, 0.052)
     - 0.501 (0.443, 0.234)
   * - reset (drains, latch nodes), mV rms
     - 0.243 (0.067, 0.234)
     - 0.102 (0.034, 0.096)
     - 0.484 (0.116, 0.470)
   * - comparator, estimate, mV rms
     - 0.420
     - 0.211
     - 0.758
   * - comparator, S-curve, mV rms (statistical error)
     - 0.360 (6.2 %)
     - 0.204 (6.7 %)
     - 0.676 (6.5 %)
   * - estimate over S-curve
     - 1.17
     - 1.03
     - 1.12
   * - sampled kT/C, mV rms
     - 0.050
     - 0.042
     - 0.057
   * - input_noise (estimate), mV rms
     - 0.51
     - 0.26
     - 0.91

The estimate sits above the S-curve at every corner, by 3 % at ss_cold (within the S-curve's
statistical error), 12 % at ff_hot and 17 % at tt, where it misses the 15 % that the review asked for.
The cause at tt is open. With only the reset's frozen kT/C on, the S-curve at tt gave 0.207 mV (6.4 %)
against the estimate's 0.243 mV, the same 17 %. The two methods freeze that kT/C differently: the
estimate holds each node at its noise voltage through the switch until the switch opens, and the
S-curve puts the same variance on as a charge once clkb has fallen through VDDA/10, when the
integration has begun.

The earlier estimate read 0.25, 0.16 and 0.34 mV at the comparator, and the earlier S-curve 0.61 mV at
ff_hot. The estimate weighted the pair over the whole window, although the pair's effective window is
about two thirds of it (292 of 438 ps at ff_hot), and it referred each frozen kT/C through a gain read
at one instant. Its transients also started with the SR latch undefined, which moved its gains. Both
put the amplifying devices' noise in series with their gates, and the S-curve gave its reset
switches the noise of a switch fully on.

At the converter's input the comparator gives 0.91 mV at ff_hot on the estimate and 0.82 mV on the
S-curve, over the specification's 0.5 mV, and 0.51 mV at tt on the estimate (0.44 mV on the S-curve). The latch and the reset of its nodes carry most of it at
ff_hot, where the drains reach the latch's threshold soonest and the pair has given the signal the
least gain. It is the same shortfall of gain before the latch that leaves the comparator_offset row
unmet there (design failures, "Comparator offset at ff_hot"), and the remedy is the same: more gain
from the pair before the latch takes over.
