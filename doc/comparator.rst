Comparator
==========

The comparator is a PMOS-input StrongARM latch. While the strobe is low, NMOS switches hold both
drains of the input pair (dp, dn) and both latch nodes at VSS. When the strobe rises, the tail feeds
the pair, whose drain currents charge the integration capacitors on dp and dn. Once the drains rise by
about a PMOS threshold, the cross-coupled PMOS pass that charge on to the latch nodes, and the
cross-coupled NMOS regenerate. Two inverters and a NAND SR latch hold the decision for the logic until
the next strobe. A replica of the pair, driven backwards on the same clock edge, cancels most of the
kick that the tail's edge puts on the floating tops (``spice/comparator.spice``).

Gain before the latch
---------------------

Whatever noise the comparator adds after the drains have been integrating is divided by the gain that
the pair has built by then. Integrating a current on a capacitance C until the common mode has risen by
dV takes a time C dV / I, so the gain from the input to the drains is about dV (gm/I) and does not
depend on C. The pair's own noise, integrated over the same time, is referred to the input with a
variance of about 4kT gamma / (C dV gm/I), and the drains' reset kT/C with sqrt(kT/C) / (dV gm/I). So
the noise falls with more integration capacitance, a larger common-mode swing before the latch takes
over and a pair nearer weak inversion. This is the picture of the integration phase in "Noise Analysis
of Regenerative Comparators for Reconfigurable ADC Architectures" (Nuzzo et al., IEEE TCAS-I, 2008) and
the argument for running the pair at a high gm/I in "A 1.2-V Dynamic Bias Latch-Type Comparator in
65-nm CMOS With 0.4-mV Input Noise" (Bindra et al., IEEE JSSC, 2018).

With the tail as a plain switch, its current followed the process and the supply. At ff_hot (1.32 V,
low thresholds) the pair ran with a large overdrive, the drains reached the latch's threshold 0.44 ns
after the tail turned on, and the gain to the drains was only 3.6 (5.0 with the present design, both
read from a one-strobe probe deck at +-0.5 mV that is not kept). The transient S-curve gave 0.61 mV rms
at the comparator there, about 0.74 mV at the converter's input against the specification's 0.5 mV. At
ss_cold (1.08 V) the same switch left the pair just enough headroom to decide a 0.5 LSB input in 2.5 ns.

The tail current
----------------

The tail is now a copy of a bias diode in series with the clocked switch. The Vcm generator copies a
second 2 uA from IBIAS (``mbias_c``, switched off in power-down like its first copy), the comparator's
own 2/0.5 um diode takes it, and a 100-unit copy gives the tail 200 uA. At tt and ff_hot the pair then
integrates on that set current near weak inversion. At ss_cold the copy runs out of headroom and the
pair takes what the supply gives, as the switch did, so the slow corner keeps its speed. A 600 fF
capacitor holds the diode's gate, which the tail's edge pulls down by about 30 mV for a strobe.

With the current set, we spent the freed time on noise: the pair went from 24 to 48 um (more gm for the
same current), the integration capacitors from 37 to 54 fF, and the latch devices doubled in width to buy
back regeneration time at ss_cold. The kick replica grew from 11 to 16 um with the pair (a third of its
width). At 11 um the ss, -40 C, 1.32 V crossing read +0.8 mV of kick, at 22 um ff_hot read -0.7 mV.

Alternatives
------------

A tail that stops integrating at a set common-mode drop (a capacitor in place of the supply, as in the
dynamic-bias comparator cited above) needs no bias pin, but in a StrongARM latch the same tail must then
also feed the regeneration, so the winning latch node would rise only as far as the depleted tail allows.
A dynamic preamplifier in front of the latch would do the same with a second clock phase and its own
timing across corners. The copied tail keeps one stage and one clock and costs a bias pin and 2 uA.

Figures
-------

On the schematic comparator, from the run named in each row:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - integration window, tail on to the latch nodes at VDDA/3, ps
     - 974
     - 1459
     - 1190
     - ``make scurve`` (its window deck)
   * - noise at the comparator's input, S-curve, mV rms
     - 0.256
     - 0.143
     - 0.337
     - ``make scurve``, 1200 decisions (800 at ss_cold)
   * - noise at the comparator's input, estimate, mV rms
     - 0.270
     - 0.154
     - 0.395
     - ``noise`` bench
   * - decision time for 0.5 LSB, ns (the specification's 3 ns)
     - 1.47
     - 2.57
     - 1.22
     - ``comparator`` bench, clean-clone CI run of commit 5af2597
   * - code-dependent kick at the decision, mV (project's 1 mV)
     - 0.27
     - 0.34
     - -0.23
     - ``kickback`` bench, clean-clone CI run of commit 5af2597
   * - offset, mean +-3 sigma of 10 draws, mV (project's 9 mV)
     - -2.8
     - -1.9
     - 4.7
     - ``offset`` bench, clean-clone CI run of commit 5af2597

At tt the comparator takes 669 fC from VDDA for a strobe and 8.7 pJ for a conversion (ten strobes and
the 2 uA bias), so 34.8 uW at 4 MS/s of the converter's 169 uW of analog and reference power at the
``power`` bench's DC input of +0.3127 V (code 671)
(``comparator`` and ``power`` benches, clean-clone CI run of commit 5af2597). With the switch tail it drew about 0.4 pC a strobe in the one-strobe probe deck.
The kick at the ss, -40 C, 1.32 V crossing reads 0.38 mV (``signoff sim signoff/adc.toml kickback
--corner ss_cold --at vdd=1.32``).
