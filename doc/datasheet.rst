bidquadmixer datasheet
======================

bidquadmixer is a fully differential, double-balanced Gilbert-cell I/Q
down-conversion mixer for the LTE-M band 3 direct-conversion receiver, on
SKY130 at 1.8 V. It takes 1.7 to 1.9 GHz at a 100 ohm differential port and
delivers I and Q at a 20 MHz IF through source followers. I and Q share one
inductively degenerated input. Each channel has its own LO buffer, switching
quad and res_high_po load with a pfet bleed. The transconductors, quads, loads
and followers of both channels are drawn as one common-centroid core, so the
I/Q gain balance and the IF DC offset hold without calibration.

You integrate the cell ``bqm`` (``spice/bqm.spice``). The drawn core
``bqm_core`` is built by ``make layout`` into ``build/gds/bqm_core.gds``. The
gate coils (8.2 nH) and source coils (1.5 nH) are lumped models with a Q of 8
and stay outside the core, so your package or board must provide them. The
gate resistance of the drawn transconductor and switch fingers is carried in
``bqm`` as resistors between the coils or LO buffers and the core
(``spice/bqm_gate_res.spice``), because neither the kit's models nor the
capacitance-only extraction include it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V
   * - ``rf_p``, ``rf_n``
     - input
     - 100 ohm differential from the balun. The pins have no DC path of
       their own, so the source must be DC-floating.
   * - ``lo_i_p``, ``lo_i_n``
     - input
     - I LO, 0.9 V differential peak at 1.8 GHz from 50 ohm, AC coupled
   * - ``lo_q_p``, ``lo_q_n``
     - input
     - Q LO, the same, a quarter LO period behind the I LO
   * - ``ibias``
     - input
     - 100 uA reference current sourced into the pin
   * - ``if_i_p``, ``if_i_n``
     - output
     - I follower outputs, for 10 kohm and 1 pF differential
   * - ``if_q_p``, ``if_q_n``
     - output
     - Q follower outputs, the same

With the Q LO a quarter period behind the I LO and the RF above the LO,
IF_Q leads IF_I by 90 degrees.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - RF
     - 1.7 to 1.9 GHz, 100 ohm differential
   * - LO
     - 1.8 GHz nominal, 0.9 V differential peak through 50 ohm a pin
   * - IF load
     - 10 kohm and 1 pF differential a channel
   * - Reference
     - 100 uA into ``ibias``

Every figure below is given at the six corners of the sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff
     - ff
     - 1.98 V
     - -20 C
     - low
   * - ff_hot
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_rc_low_hot
     - ss
     - 1.62 V
     - 85 C
     - low

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
     - ss_rc_low_hot
     - Source
   * - Conversion gain, I (dB)
     - at least 12
     - 18.55
     - 18.70
     - 19.33
     - 19.27
     - 16.53
     - 16.78
     - extracted
   * - Conversion gain, Q (dB)
     - at least 12
     - 18.56
     - 18.70
     - 19.33
     - 19.28
     - 16.53
     - 16.78
     - extracted
   * - Gain at 1.90 GHz, LO 1.88 GHz, lower of I and Q (dB)
     - at least 12
     - 17.70
     - 17.93
     - 18.54
     - 18.52
     - 15.59
     - 16.00
     - extracted
   * - S11, worst over 1.7 to 1.9 GHz, LO static (dB)
     - at most -8
     - -11.85
     - -11.24
     - -12.21
     - -11.19
     - -10.46
     - -11.35
     - extracted
   * - S11 at 1.8 GHz, LO running (dB)
     - at most -8
     - -15.37
     - -15.50
     - -16.52
     - -15.81
     - -13.23
     - -14.99
     - extracted
   * - Supply current (mA)
     - at most 12, tt
     - 9.22
     - 8.69
     - 8.48
     - 10.34
     - 9.62
     - 8.67
     - extracted
   * - IF_Q phase against IF_I (deg)
     - 85 to 95
     - 89.988
     - 89.984
     - 89.988
     - 89.973
     - 89.981
     - 89.994
     - extracted
   * - Headroom, least Vds - Vdsat (V)
     - at least 0.1
     - 0.215
     - 0.208
     - 0.194
     - 0.202
     - 0.155
     - 0.121
     - extracted
   * - Transconductor current, LO running (mA a device)
     - 
     - 1.118
     - 0.998
     - 0.961
     - 1.383
     - 1.225
     - 0.993
     - extracted
   * - Two-tone IIP3, available power a tone (dBm)
     - at least -11, ss
     - 0.30
     - -1.09
     - -0.74
     - 2.25
     - 5.44
     - -0.70
     - model
   * - DSB noise figure at 20 MHz (dB), estimate
     - at most 15
     - 5.98
     - 6.16
     - 5.58
     - 5.74
     - 7.28
     - 6.50
     - model
   * - Conversion gain, lower of I and Q (dB)
     - 
     - 18.99
     - 18.94
     - 19.54
     - 20.13
     - 17.23
     - 17.01
     - model
   * - Model less transistors, conversion gain (dB)
     - at most 0.5
     - 0.44
     - 0.25
     - 0.21
     - 0.86
     - 0.70
     - 0.23
     - model and extracted

The figures come from the sign-off in a clean-clone run of ``.ci/run`` on
commit 56dcbab (``build/signoff/bidquadmixer/spec`` there). The runs outside
CI (``make band``, ``make two-tone``, ``make mismatch-corners``) were made on
commit 74ca4b7, which simulates the same circuit. The model's gain misses the 0.5 dB
agreement limit at ff (0.86 dB) and ff_hot (0.70 dB), so that row is open. The LO-sum product at
3.6 GHz on the load nodes is rejected by 38.5 to 46.2 dB differentially and by
19.0 to 24.5 dB in common mode against the 20 MHz IF, over tt, ss, ss_cold,
ff and ff_hot (``make block_load``, schematic of the load alone).

The gain, match, current, headroom and phase come from transistor
simulations with ``bqm_core`` extracted from its layout by Magic (wiring
capacitance only), the drawn gate resistance outside it, and the bias cell,
LO buffers and coils on their schematics. IIP3 and the noise figure come from
the model. Transients run 100 ns after 60 ns of settling, with -30 dBm of RF
at 1.82 GHz and the LO at 1.8 GHz, or at 1.90 GHz and 1.88 GHz for the band
edge.

Gain across the band
~~~~~~~~~~~~~~~~~~~~

``make -j3 band`` runs the band-edge transient with the RF at 1.72, 1.76,
1.80, 1.84, 1.88 and 1.90 GHz and the LO 20 MHz below, at every corner, on the
extracted core. The lower of the I and Q gains, in dB:

.. list-table::
   :header-rows: 1

   * - RF (GHz)
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
     - ss_rc_low_hot
   * - 1.72
     - 19.14
     - 19.16
     - 19.90
     - 19.69
     - 17.05
     - 17.21
   * - 1.76
     - 18.98
     - 19.05
     - 19.74
     - 19.60
     - 16.94
     - 17.12
   * - 1.80
     - 18.72
     - 18.84
     - 19.49
     - 19.41
     - 16.69
     - 16.92
   * - 1.84
     - 18.37
     - 18.53
     - 19.16
     - 19.11
     - 16.33
     - 16.62
   * - 1.88
     - 17.94
     - 18.14
     - 18.76
     - 18.73
     - 15.86
     - 16.22
   * - 1.90
     - 17.70
     - 17.93
     - 18.54
     - 18.52
     - 15.59
     - 16.00

The gain falls toward the upper band edge at every corner and stays at least
15.59 dB, above the 15 dB stretch.

.. image:: bqm_band_gain.png
   :alt: Conversion gain against RF frequency by corner

Gate resistance
~~~~~~~~~~~~~~~

Each transconductor and switch finger is contacted at both ends. The layout
script computes each gate net's resistance from the drawn poly (48.2 ohm a
square, R/12 for a finger fed at both ends), its necks, contacts, gate buses
and trunks:

.. list-table::
   :header-rows: 1

   * - Gate net
     - Fingers
     - Contacted
     - Resistance (ohm)
   * - ``g_p``
     - 96 of 5 um
     - both ends
     - 2.22
   * - ``g_n``
     - 96 of 5 um
     - both ends
     - 2.20
   * - ``loi_p``, ``loi_n``, ``loq_p``, ``loq_n``
     - 8 of 10 um each
     - both ends
     - 43.58 each

What is left costs 0.53 dB of gain at tt (18.55 dB with it,
19.09 dB with the transconductor gate resistors shorted, conversion
bench, one-off runs on this core). In the model's noise runs at tt the
transconductor gate resistors give 1.7 % of the output noise with the
switches static at the first LO state, against 37.5 % from the
source.

Matching
--------

The matching figures are untrimmed, 3 sigma about the mean of fixed-seed
mismatch transients on the extracted core (each sample reads the offset with
the RF port terminated and then the gains with -30 dBm of RF). The image
rejection is what the 3-sigma gain and phase errors leave together, which is
the figure that sets whether your baseband needs an I/Q correction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source
     - I/Q imbalance (dB)
     - IF offset, I (mV)
     - IF offset, Q (mV)
     - I/Q phase error (deg)
     - Image rejection (dB)
   * - tt
     - transistors, 30 samples (sign-off)
     - 0.120
     - 9.51
     - 10.01
     - 0.94
     - 39.4
   * - tt
     - transistors, 300 samples (``make mismatch-300``), previous core
     - 0.151
     - 8.08
     - 8.65
     - 0.81
     - 39.0
   * - tt
     - model
     - 0.178
     - 6.35
     - 6.36
     - not modelled
     - 
   * - ss
     - transistors, 30 samples (``make mismatch-corners``)
     - 0.131
     - 9.98
     - 10.47
     - 0.90
     - 39.3
   * - ss
     - model
     - 0.205
     - 6.61
     - 6.52
     - not modelled
     - 
   * - ff_hot
     - transistors, 30 samples (``make mismatch-corners``)
     - 0.084
     - 9.32
     - 9.88
     - 0.92
     - 40.5
   * - ff_hot
     - model
     - 0.097
     - 6.10
     - 5.94
     - not modelled
     - 

The limits are 0.5 dB of imbalance and 20 mV of offset, judged on the 30
sign-off samples at tt. The transistor figures are summarised with ``python3
-m bqm.samples`` from each run's samples. The 300-sample run at tt was made on
the previous core, with 10 um transconductor fingers contacted at one end and
no gate resistance, and was not repeated on this one. ``make mismatch-corners``
ran on this core with the offsets read from 50 to 60 ns and the gains from 70
to 170 ns, before the sign-off's windows moved 20 ns earlier, which moved each
sample's offset by at most 0.11 mV and its imbalance by at most 0.004 dB at
tt. The model takes each device's sensitivity and the kit's own
mismatch expressions. It reads the imbalance up to 0.08 dB high and the
offset at about two thirds of the transistors' figure, because it leaves out
LO self-mixing.

Linearity
---------

The IIP3 row is judged on the model at ss. The model fits the transconductor
and quad current of each LO state to the RF input with the loads held, and
the follower and sink at the steered state, and refers the intercept to the
available power at the port. The two-tone transient (``make two-tone``, tones
at 1.82 and 1.822 GHz) measures the transistors at tt and ss.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (dBm)
     - Transistors at -30 dBm a tone (dBm)
     - Transistors at -25 dBm a tone (dBm)
     - IM3 slope
   * - tt
     - 0.30
     - -4.23
     - -3.91
     - 2.86
   * - ss
     - -1.09
     - -6.68
     - -6.12
     - 2.76

The transistor figures are the worse of I and Q from ``make two-tone`` on the
extracted core of this tree, 500 ns of whole periods after 60 ns of settling.

The model reads 4.5 dB (tt) and 5.6 dB (ss) above the
transistors. The third-order product forms in the transconductor and quad at
RF, which the model's DC Taylor coefficients do not capture, so use the
transistor figures for your cascade budget. Both meet the -11 dBm limit at ss.

Noise
-----

The double-sideband noise figure at 20 MHz is an estimate, because ngspice
has no periodic noise analysis. It is built from .noise with the switches
held static at each of 16 LO states. The source, the input network and the
transconductors are taken at 1.82 GHz and folded through the two sidebands
of the LO fundamental (the transconductors through every harmonic). The
switches, loads, bleeds, followers, sinks, bias cell and LO buffers are taken
at 20 MHz at the IF output and averaged over the states. The baseband load's
own noise is left out. LO phase noise and the noise that the LO buffers put
on the switch gates during the crossings are not modelled.

The gate resistance of the transconductor fingers is in the input network
and that of the switch fingers on the IF side. The estimate is 5.58 dB
(ss_cold) to 7.28 dB (ff_hot) against the 15 dB limit
(model bench in ``make signoff``).

Area
----

``bqm_core`` is 60.60 um by 341.13 um, 20673 um2, from the LVS check of
``signoff run signoff/bqm_core.toml``. The bias cell, the LO buffers and the
coils are not drawn.

.. image:: bqm_core_layout.png
   :alt: bqm_core layout

Model
-----

``bqm/model.py`` is run at every corner by the model bench
(``python3 -m bqm.model``). It simulates the extracted core with the bias
cell and the LO buffers, through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, in three decks:

- an LO run of the whole mixer with the RF port terminated, which gives the
  gate, quad source and load voltages over one LO period (32 states,
  averaged over 100 to 120 ns) and the load's transimpedance from a 20 uA
  test current at 20 MHz with the quads commutating;
- the core at each LO state, wired to the coils and LO buffers through the
  same gate resistance as the mixer, with the quad gates, quad sources and loads
  held on that trajectory through chokes, for .ac at 1.82 GHz and 20 MHz,
  .noise and the IIP3 sweeps, and the sensitivities to each device's
  mismatch;
- a conversion transient on the same netlist, whose gain is the transistors'
  figure in ``cg_error_db``.

The conversion gain is

.. math::

   G = \frac{\left| \kappa \, c_{-1} \right| \, \left| Z_{run} \right|}{\left| P_0 \right|},
   \qquad
   c_{-1} = \frac{1}{N} \sum_{k=0}^{N-1} H_k \, e^{\,j 2 \pi k / N}

where :math:`H_k` is the current into a short across the loads per volt of
source EMF at state :math:`k`, :math:`P_0` the mean port voltage per volt of
EMF, :math:`Z_{run}` the running load transimpedance and :math:`\kappa` the
factor by which the quad source node, solved as a time-varying node, lowers
the fundamental. IIP3 is
:math:`\sqrt{4/3 \, |a_1/a_3|}` on the gate-source voltage, with
:math:`a_3/a_1` the ratio of the LO fundamentals of the states' cubic and
linear coefficients plus the follower's cubic referred through the
switching, divided by the mean gate-source voltage per volt of EMF and
converted to available power into 100 ohm.

Its tests, ``tests/test_model.py``, check each equation against a known
answer: an ideal square-wave switch gives 2/pi, a pure cubic gives the
textbook intercept, a noiseless mixer gives 0 dB and a matched shunt resistor
3 dB, and unequal I and Q are taken in both orders. A missing or garbled
simulation output stops the bench with an error.

Plots
-----

.. image:: bqm_s11.png
   :alt: S11 over the band at each corner

.. image:: bqm_conversion_gain.png
   :alt: Conversion gain of I and Q by corner

.. image:: bqm_iip3.png
   :alt: Model IIP3 by corner

.. image:: bqm_if_spectrum.png
   :alt: IF spectrum of the conversion run at tt

.. image:: bqm_headroom.png
   :alt: Headroom by corner and device class

``make plots`` draws them with ``doc/plots.py`` from the sign-off run named
above, and ``make band-plot`` draws the band plot from ``make band``. Each
title gives its source and corners.

What was not run
----------------

- The model's conversion gain is 0.86 dB and 0.70 dB at ff and ff_hot above the transistors,
  against the 0.5 dB limit. The row is open in ``signoff/pending``.
- The model's IIP3 reads 4.5 dB (tt) and 5.6 dB (ss)
  above the two-tone transistor transient, against the 1 dB that the design
  review allows. This is open in ``signoff/pending``.
- The gate resistance left costs 0.53 dB at tt against an aim of 0.3 dB.
  This is open in ``signoff/pending``.
- The two-tone transient ran at tt and ss only. The other corners have the
  model's figure alone.
- The noise figure is an estimate from .noise with the switches static. No
  transient noise run was made, and the LO path's noise is not modelled.
- The matching at ss and ff_hot rests on 30 samples, whose 3-sigma figure
  carries a scatter of several tens of percent. Only tt was run with 300, on
  the previous core.
- Extraction is of wiring capacitance only. The gate resistance of the
  transconductor and switch fingers is computed from the layout and added
  outside the core. The resistance of the other gates, of the source, drain
  and load wiring and of the supply buses is not modelled.
- The bias cell and the LO buffers are simulated from their schematics with
  estimated wire loads. They are not drawn.
- The coils are ideal lumped models with a Q of 8 and no coupling between
  them.
