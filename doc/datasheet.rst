bidquadmixer datasheet
======================

bidquadmixer is a fully differential, double-balanced Gilbert-cell I/Q
down-conversion mixer for the LTE-M band 3 direct-conversion receiver, on
SKY130 at 1.8 V. It takes 1.7 to 1.9 GHz at a 100 ohm differential port and
delivers I and Q at a 20 MHz IF through source followers. I and Q share one
inductively degenerated input. Each channel has its own LO buffer, switching
quad and res_high_po load with a pfet bleed. The transconductors, quads, loads
and followers of both channels are drawn as one common-centroid core, so the
I/Q gain balance and the IF DC offset hold without calibration. The LO buffer
(placed once for I and once for Q) and the bias cell are drawn too, and every
figure below that names the transistors comes from the three extracted cells.
A pin ``en`` puts the mixer to sleep (see Power-down).

You integrate the cell ``bqm`` (``spice/bqm.spice``). ``make layout`` builds the
drawn cells ``bqm_core``, ``bqm_lo_buffer`` and ``bqm_bias`` into
``build/gds/``. The gate coils (8.2 nH) and source coils (1.5 nH) are lumped
models with a Q of 8 and stay outside the core, so your package or board must
provide them. The wire loads between the cells are estimates in ``bqm``. The
gate resistance of the drawn transconductor, switch and LO buffer pair fingers
is carried in ``bqm`` as resistors outside the drawn cells
(``spice/bqm_gate_res.spice`` and ``spice/bqm_lo_gate_res.spice``), because
neither the kit's models nor the capacitance-only extraction include it.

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
       their own, so the source must be DC-floating: a transformer
       secondary, or DC blocks of 22 pF to 100 pF a side. 100 pF is the
       largest allowed, and the wake-up bench uses it. Blocks near 10 pF
       slow the wake-up past 300 ns, and blocks over 100 pF lengthen the
       recovery after a long sleep (see Power-down).
   * - ``lo_i_p``, ``lo_i_n``
     - input
     - I LO, 0.9 V differential peak at 1.8 GHz from 50 ohm, AC coupled
   * - ``lo_q_p``, ``lo_q_n``
     - input
     - Q LO, the same, a quarter LO period behind the I LO
   * - ``ibias``
     - input
     - 100 uA reference current sourced into the pin. Turn it off while
       ``en`` is low. Left on, it flows to ``vss`` through the diversion
       switch (180 uW at 1.8 V), with the pin at 14 mV to 28 mV.
   * - ``en``
     - input
     - 1.8 V CMOS level, high to run, low to sleep
   * - ``if_i_p``, ``if_i_n``
     - output
     - I follower outputs, for 10 kohm and 1 pF differential. With ``en``
       low they are pulled up by the followers, whose sinks are off, to
       ``vdd`` less a threshold (1.45 V at tt, 1.21 V to 1.54 V over the corners).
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
     - 100 uA into ``ibias``, off while ``en`` is low
   * - Enable
     - ``en`` at ``vdd`` to run, at ``vss`` to sleep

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
     - 18.52
     - 18.80
     - 19.46
     - 19.08
     - 16.38
     - 16.86
     - extracted
   * - Conversion gain, Q (dB)
     - at least 12
     - 18.52
     - 18.80
     - 19.47
     - 19.09
     - 16.38
     - 16.86
     - extracted
   * - Gain at 1.90 GHz, LO 1.88 GHz, lower of I and Q (dB)
     - at least 12
     - 17.68
     - 18.03
     - 18.68
     - 18.32
     - 15.46
     - 16.08
     - extracted
   * - S11, worst over 1.7 to 1.9 GHz, LO static (dB)
     - at most -8
     - -11.79
     - -11.31
     - -12.31
     - -10.99
     - -10.30
     - -11.41
     - extracted
   * - S11 at 1.8 GHz, LO running (dB)
     - at most -8
     - -15.29
     - -15.52
     - -16.61
     - -15.50
     - -13.11
     - -15.03
     - extracted
   * - Supply current (mA)
     - at most 12, tt
     - 9.38
     - 9.00
     - 8.80
     - 10.18
     - 9.58
     - 8.98
     - extracted
   * - IF_Q phase against IF_I (deg)
     - 85 to 95
     - 89.980
     - 89.978
     - 89.983
     - 89.992
     - 89.970
     - 89.984
     - extracted
   * - Headroom, least Vds - Vdsat (V)
     - at least 0.1
     - 0.214
     - 0.212
     - 0.207
     - 0.212
     - 0.165
     - 0.127
     - extracted
   * - Transconductor current, LO running (mA a device)
     - 
     - 1.097
     - 1.017
     - 0.987
     - 1.280
     - 1.154
     - 1.009
     - extracted
   * - Sleep current, en low (nA)
     - at most 1000 at tt, 10000
     - 0.59
     - 5.07
     - 0.35
     - 0.46
     - 7.77
     - 5.07
     - extracted
   * - Two-tone IIP3, available power a tone (dBm)
     - at least -11, ss
     - -5.05
     - -5.60
     - -6.28
     - -4.11
     - -4.19
     - -5.96
     - model
   * - DSB noise figure at 20 MHz (dB), estimate
     - at most 15
     - 6.66
     - 7.08
     - 6.55
     - 5.56
     - 7.50
     - 7.28
     - model
   * - Conversion gain, lower of I and Q (dB)
     - 
     - 18.85
     - 19.10
     - 19.75
     - 19.53
     - 16.84
     - 17.09
     - model
   * - Model less transistors, conversion gain (dB)
     - at most 0.5
     - 0.34
     - 0.32
     - 0.30
     - 0.45
     - 0.46
     - 0.24
     - model and extracted

The figures come from ``make signoff`` on commit 2628659
(``build/signoff/bidquadmixer/spec`` there), which gave SIGNOFF PASS for the
mixer and for each drawn cell, except the noise figure. That row comes from the
model bench at every corner on commit cd1d3c3 (``signoff sim
signoff/bidquadmixer.toml model``), whose model takes the switches' flicker
through their mean transfer over the LO period (see Noise). The model's other
rows there equal those of 2628659 to every printed digit. Of the runs outside CI named below,
``make mismatch-corners`` and ``make two-tone`` were made on commits 74ca4b7
and 8ce5217, before the LO buffer and the bias cell were drawn and before the
power-down switches, and were not repeated. ``make band``, ``make compression``,
``make touchstone`` and ``make pad-cap`` ran on the signed-off circuit. The model's gain
meets the 0.5 dB agreement limit at every corner, 0.24 to 0.46 dB above the
transistors. The LO-sum product at 3.6 GHz on the load nodes is rejected by
38.5 to 46.2 dB differentially and by 19.0 to 24.5 dB in common mode against
the 20 MHz IF, over tt, ss, ss_cold, ff and ff_hot (``make block_load``,
schematic of the load alone, on commit 74ca4b7).

The gain, match, current, headroom and phase come from transistor
simulations with the three drawn cells (``bqm_core``, ``bqm_lo_buffer`` and
``bqm_bias``) extracted from their layouts by Magic (wiring capacitance only),
the drawn gate resistance outside them, and the coils and the wire loads
between the cells as models. IIP3 and the noise figure come from the model.
Transients run 100 ns after 60 ns of settling, with -30 dBm of RF at 1.82 GHz
and the LO at 1.8 GHz, or at 1.90 GHz and 1.88 GHz for the band edge.

What drawing the LO path cost: with only the LO buffer on its schematic and the
other two cells extracted, the gain at tt reads 18.60 dB against 18.53 dB with
all three extracted, and the offset without mismatch 0.15 mV (I) and -0.70 mV
(Q) against 0.08 mV and -0.66 mV (mismatch bench without samples, runs outside
CI on commit 872c1a7). The LO swing at the quad gates reads 0.753 V at tt
extracted against 0.762 V on the schematic with its former estimated wire
loads, and the duty cycle 50.013 % against 50.004 % (block_lo_buffer, LO buffer
note).

Power-down
----------

Pull ``en`` low to sleep and turn the reference off. The enable inverter then
diverts ``vbn`` to ``vss``, lifts ``vbp`` to ``vdd`` and pulls ``vlo_cm`` and the
slice switch's gate to ``vss``, so the mirrors, the LO buffer tails, the
transconductors, the bleeds and the follower sinks carry no current. ``vgm``,
``vlo_in`` and the nets behind coupling capacitors (the RF gates behind their DC
blocks and the LO buffer inputs) keep their charge through a short sleep,
because their discharge paths open instead of being pulled to a rail, and so do
not have to be recharged at wake-up (see "A long sleep" below).

The sleep current is the current of ``vdd`` alone with ``en`` low, averaged
over ten LO periods of a transient from the operating point, with the reference
fed from its own source and the LO sources idle at their mid level (bench
``sleep``). The IF outputs rise to ``vdd`` less a follower threshold.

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
   * - Sleep current (nA)
     - at most 1000 at tt, 10000 at every corner
     - 0.59
     - 5.07
     - 0.35
     - 0.46
     - 7.77
     - 5.07
     - extracted
   * - IF outputs asleep, single-ended (V)
     -
     - 1.446
     - 1.306
     - 1.206
     - 1.543
     - 1.315
     - 1.306
     - extracted
   * - Wake-up after 85 ns of sleep, from ``en`` rising (ns)
     - at most 300
     - 171.1
     - 197.2
     - 190.6
     - 148.9
     - 155.6
     - 130.0
     - extracted
   * - Bias nets within 1 % (ns)
     -
     - 157.2
     - 191.1
     - 183.9
     - 127.8
     - 135.0
     - 130.0
     - extracted
   * - LO swing at the quad gates within 0.1 dB (ns)
     -
     - 137.2
     - 157.2
     - 155.0
     - 120.0
     - 121.1
     - 117.8
     - extracted
   * - Each single-ended IF output within 5 mV (ns)
     -
     - 171.1
     - 197.2
     - 190.6
     - 148.9
     - 155.6
     - 126.7
     - extracted

The sleep figures come from the sign-off run named under Performance. The
wake-up figures come from ``make -j6 wake-up`` on commit f51b264, of the same
circuit; CI runs the bench at ss alone, where the wake-up budget of the design
review puts the slowest wake-up, and the six corners confirm it. The wake-up
bench (``wake_up``) first runs with ``en`` high and the RF termination floating
for a reference, then holds ``en`` low for 85 ns with 100 pF DC blocks and 50
ohm to ground on each RF pin, starts the LO 5 ns before ``en`` rises, and reads
each LO period after ``en`` rises against the reference's last 20 ns. The
wake-up time is the end of the last period after which the bias nets (``ibias``,
``vgm``, ``vlo_cm``, ``vlo_in``, ``vbleed``, the RF gates and the LO buffer
input nodes) stay within 1 %, the LO swing at the quad gates within 0.1 dB and
each single-ended IF output within 5 mV. At ss ``vlo_cm`` settles last among
the bias nets, because the quad-gate coupling capacitors must swing about 1.5 V,
and the IF outputs follow it.

What the power-down does not cover:

- The DC blocks on the RF pins. Outside CI, on the schematic at ss_cold, 4.7 pF
  blocks gave a wake-up of 287 ns, 10 pF 321 ns, 22 pF 176 ns and 100 pF
  193 ns: the quads' turn-on kicks the RF gates through Cgd, and the kick
  returns through the 10 kohm gate bias with the DC block's time constant.
  Blocks of 22 pF to 100 pF are allowed; smaller and larger ones were not run
  at the other corners.
- A long sleep. The held nets keep their charge only while leakage leaves it:
  at ss and ff_hot ``g_p`` and ``vgm`` drift by about 0.08 mV a millisecond
  and ``vlo_in`` by up to 64 mV a millisecond (2 us sleep runs on the
  schematic, outside CI). From a sleep long enough for every held net to reach
  its leakage level (a wake run from the operating point with ``en`` low, on
  the schematic at ss), the LO buffer inputs take 340 ns and the 100 pF DC
  blocks recharge through the 10 kohm gate bias with a 1 us time constant. The
  IF outputs had not settled when that 1 us run ended: they take several
  microseconds, and so fail the 300 ns of the wake-up row. The sleep length at
  which the wake-up first exceeds 300 ns is not known.
- An LO left running into a sleeping mixer. The pairs of the LO buffers then
  pump charge from ``vdd`` into their tail nodes until these reach the peak
  gate level less a threshold: the supply current averaged 0.43 uA over the
  first 55 ns and 25 nA over the last of a 500 ns run (schematic, tt, outside
  CI). Stop the LO while the mixer sleeps.
- A reference left on. It flows to ``vss`` through the diversion switch, 100 uA
  or 180 uW at 1.8 V, with ``ibias`` at about 20 mV.

Gain across the band
~~~~~~~~~~~~~~~~~~~~

``make -j3 band`` runs the band-edge transient with the RF at 1.70, 1.72,
1.76, 1.80, 1.84, 1.88 and 1.90 GHz and the LO 20 MHz below, at every corner,
on the three extracted cells. The lower of the I and Q gains, in dB, from
``make -j2 band`` started on commit 5b89596 (the circuit did not change while
it ran):

.. list-table::
   :header-rows: 1

   * - RF (GHz)
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
     - ss_rc_low_hot
   * - 1.70
     - 19.13
     - 19.28
     - 20.08
     - 19.50
     - 16.88
     - 17.30
   * - 1.72
     - 19.09
     - 19.26
     - 20.03
     - 19.50
     - 16.88
     - 17.29
   * - 1.76
     - 18.94
     - 19.15
     - 19.87
     - 19.41
     - 16.78
     - 17.20
   * - 1.80
     - 18.68
     - 18.94
     - 19.62
     - 19.22
     - 16.54
     - 17.00
   * - 1.84
     - 18.34
     - 18.64
     - 19.29
     - 18.92
     - 16.18
     - 16.70
   * - 1.88
     - 17.91
     - 18.25
     - 18.90
     - 18.54
     - 15.72
     - 16.30
   * - 1.90
     - 17.68
     - 18.03
     - 18.68
     - 18.32
     - 15.46
     - 16.08

The gain falls toward the upper band edge at every corner and stays at least
15.46 dB (ff_hot, 1.90 GHz), above the 15 dB stretch. The 1.90 GHz figures
equal the sign-off's band-edge row.

.. image:: bqm_band_gain.png
   :alt: Conversion gain against RF frequency by corner

Gate resistance
~~~~~~~~~~~~~~~

Each transconductor and switch finger is contacted at both ends, and the
layout script computes each gate net's resistance from the drawn shapes: 2.22
ohm on ``g_p``, 2.20 ohm on ``g_n`` and 43.58 ohm at each quad's LO pin. The
Drawn cells page (``doc/layout.rst``) gives the table and how it is computed.
What is left costs 0.54 dB of gain at tt (18.52 dB with it, 19.06 dB with the
transconductor gate resistors shorted, extracted cells, conversion bench at tt
on commit 5b89596, the shorted run on a copy).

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
     - transistors, 30 samples (sign-off, ``make signoff`` on commit 2628659)
     - 0.157
     - 9.67
     - 9.28
     - 0.94, earlier circuit (sign-off on commit 56dcbab)
     - 39.4, earlier circuit (sign-off on commit 56dcbab)
   * - tt
     - transistors, 300 samples (``make mismatch-300``), previous core
     - 0.151
     - 8.08
     - 8.65
     - 0.81
     - 39.0
   * - tt
     - model (clean-clone ``.ci/run`` of commit 8ce5217), before the LO
       buffer and the bias cell were drawn
     - 0.192
     - 6.45
     - 6.49
     - not modelled
     - 
   * - ss
     - transistors, 30 samples (``make mismatch-corners`` on commit 74ca4b7),
       before the LO buffer and the bias cell were drawn
     - 0.131
     - 9.98
     - 10.47
     - 0.90
     - 39.3
   * - ss
     - model (clean-clone ``.ci/run`` of commit 8ce5217), before the LO
       buffer and the bias cell were drawn
     - 0.217
     - 6.50
     - 6.72
     - not modelled
     - 
   * - ff_hot
     - transistors, 30 samples (``make mismatch-corners`` on commit 74ca4b7),
       before the LO buffer and the bias cell were drawn
     - 0.084
     - 9.32
     - 9.88
     - 0.92
     - 40.5
   * - ff_hot
     - model (clean-clone ``.ci/run`` of commit 8ce5217), before the LO
       buffer and the bias cell were drawn
     - 0.122
     - 6.14
     - 5.97
     - not modelled
     - 

The limits are 0.5 dB of imbalance and 20 mV of offset, judged on the 30
sign-off samples at tt. The earlier circuit is the one before the LO buffer and
the bias cell were drawn and the power-down switches added. No summary of the
phase of the present sign-off's samples was kept, so the phase error and image
rejection at tt are those of the earlier circuit's sign-off. The present
sign-off's imbalance and offsets are its own rows. The other transistor figures
are summarised with ``python3 -m bqm.samples`` from each run's samples.
The 300-sample run at tt was made on the previous core, with 10 um
transconductor fingers contacted at one end and no gate resistance, and was not
repeated on this one. ``make mismatch-corners`` ran on this core with the
offsets read from 50 to 60 ns and the gains from 70 to 170 ns, before the
sign-off's windows moved 20 ns earlier, which moved each sample's offset by at
most 0.11 mV and its imbalance by at most 0.004 dB at tt. The model takes each
device's sensitivity and the kit's own mismatch expressions. On the earlier
circuit it reads the imbalance up to 0.09 dB high and the offset at about two
thirds of the transistors' figure, because it leaves out LO self-mixing and the
products of transconductor and switch mismatch.

Linearity
---------

The IIP3 row is judged on the model at ss. The model cascades the
transconductor's intercept, from a DC sweep with its drains held at their
running mean, with the quad's, from two tones driven into the quad sources with
the LO running, and refers both to the available power at the port (see
Model). The two-tone transient (``make two-tone``, tones at 1.82 and 1.822 GHz)
measures the transistors at tt and ss.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (dBm)
     - Transconductor alone (dBm)
     - Quad alone (dBm)
     - Transistors at -30 dBm a tone (dBm)
     - Transistors at -25 dBm a tone (dBm)
     - IM3 slope
   * - tt
     - -4.89
     - -1.80
     - -1.96
     - -4.23
     - -3.91
     - 2.86 to 2.88
   * - ss
     - -5.76
     - -2.53
     - -2.70
     - -6.68
     - -6.12
     - 2.76 to 2.78

The model's figures are the worse of I and Q, the two stage figures are I's.
The transistor figures are the worse of I and Q from ``make two-tone`` on the
extracted core, 500 ns of whole periods after 60 ns of settling.

The model reads 0.66 dB below the transistors at tt and 0.92 dB above them at
ss at -30 dBm a tone. The two stages contribute about equally, so neither can
be left out of your cascade budget. The quad's figure rests on tones 10 MHz
apart where the transistor test uses 2 MHz. A quad run at tt with the tones
at 1.82 and 1.822 GHz over 500 ns (one-off, not kept) gave an intercept current
0.3 dB (I) and 0.1 dB (Q) above the bench's, and the same conversion within
0.02 dB, so the quad's product does not depend on the spacing within that. Both
the model and the transistors meet the -11 dBm limit at ss, the transistors by
4.3 dB.

Noise
-----

The double-sideband noise figure is an estimate, because ngspice has no
periodic noise analysis and its devices are silent in transient. It is built
from .noise with the switches held static at each of 8 LO states, on the I
channel (the Q channel is the same by the symmetry of the drawn pair), with
each source taken where the switches translate it from. The source, the input
network and the transconductors are taken at 1.82 GHz and folded through the
two sidebands of the LO fundamental (the transconductors through every
harmonic), scaled to the model's conversion. The loads, bleeds, followers,
sinks, bias cell, LO buffers and the switches' white noise are taken at the IF
output and averaged over the states, at 20 MHz and from 10 kHz to 10 MHz. The
transconductors' low-frequency noise is left out of the IF side, because the
switches chop it to the LO.

The switches' flicker is slow against the LO, so it reaches the IF through
each pair's mean transfer over the LO period rather than through the static
states, whose average of the squared transfer is right for white noise only.
It is taken from the two terms of Darabi and Abidi ("Noise in RF-CMOS mixers:
a simple physical model", the switching pair's flicker noise): the direct term,
by which a slow gate voltage moves both crossings of its pair, and the
indirect term, by which the quad source node's capacitance, following the gate
of whichever switch is on, is charged from alternate loads at each crossing.
Each switch's gate-referred flicker density comes from a .noise run of one
switch, as extracted, at its bias at the LO crossing. The Model section gives
the equations and the terms by corner, and the Direct-conversion figures give
the noise figure against IF. The estimate is 5.56 dB (ff) to 7.50 dB (ff_hot)
at 20 MHz against the 15 dB limit (model bench on commit cd1d3c3).

The estimate leaves out:

- LO phase noise and the amplitude noise of your LO source.
- The slow noise that reaches the switch gates from the LO path (the gate
  bias resistors and the bias cell behind them). It is taken through the
  static states like white noise, which overstates it.
- The baseband load's own noise.
- The commutated quad sources' load on the IF side. Its sources reach the
  output through the static states' own transimpedance. At the steered state
  it is 800 ohm at 20 MHz at tt, 7.5 % above the running 744 ohm, which
  overstates those sources by about 15 % in power.
- Any transient noise run: ngspice's devices are silent in transient.

The gate resistance of the transconductor fingers is in the input network
and that of the switch fingers on the IF side.

Direct-conversion figures
-------------------------

In the receiver the mixer faces the antenna through the balun with no
amplifier ahead of it. Its LO leakage at the RF port is therefore radiated,
its compression and second-order intercept set what blockers it can take, its
noise at the few hundred kilohertz where the channel lands sets the
sensitivity, and the board's match needs the port's S-parameters. The
specification names none of these but the noise figure at 20 MHz, so the
figures below are the project's own.

LO leakage at the RF port
~~~~~~~~~~~~~~~~~~~~~~~~~

The LO leakage is the power that the LO puts into the source's 100 ohm at the
RF port while the RF source is off, the largest of its components at 1 to 6
times the LO (1.8 to 10.8 GHz). Two project rows hold it to at most -57 dBm:
``lo_leakage`` on every one of the 30 sign-off mismatch samples at tt, read
from the mismatch bench's offset window (30 to 40 ns, RF port terminated), and
``lo_leakage_typical`` at tt without mismatch, read from the RF-off window of
s11_transient (20 to 30 ns). Both come from transients that the sign-off runs
anyway. The -57 dBm is 10 dB under the general receiver spurious-emission
requirement of 3GPP TS 36.101 ("Receiver spurious emissions", -47 dBm in 1 MHz
from 1 to 12.75 GHz at the antenna connector). The 10 dB leaves room for your
balun and board, which must not raise the leakage by more than that on its way
to the antenna.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Median
     - Worst
     - Best
     - Source
   * - LO leakage, largest of 1 to 6 times the LO, 30 samples at tt (dBm)
     - at most -57
     - -70.61
     - -64.58
     - -78.08
     - extracted
   * - Common-mode voltage of the two pins at the LO, 30 samples at tt (mV)
     -
     - 0.21
     - 0.41
     -
     - extracted

The component at the LO is the largest in 23 of the 30 samples and the one at
4 times the LO (7.2 GHz) in the other 7. Without mismatch the leakage is the
same at every corner to within 0.9 dB, and always largest at the LO:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
     - ss_rc_low_hot
     - Source
   * - LO leakage, largest of 1 to 6 times the LO (dBm)
     - -74.27
     - -73.90
     - -74.27
     - -74.17
     - -74.46
     - -74.71
     - extracted
   * - Common-mode voltage at the LO (mV)
     - 0.097
     - 0.082
     - 0.093
     - 0.086
     - 0.064
     - 0.069
     - extracted

Both tables come from ``make signoff`` on commit 2628659. The row at tt is
``lo_leakage_typical``. The other corners' figures are printed by the same
bench and gate nothing. The mismatch-free figure of -74 dBm is the drawn
layout's own, systematic leakage. The leakage stays on the extracted samples, because about 3 fF of
unbalanced coupling from a switch gate to ``g_p`` would reach -57 dBm, and the
schematic has none of the drawn wiring. The planted fault
``switch_unit_on_opposite_lo`` (one unit of one switch strapped to the opposite
LO bus) raises the typical figure to -44.06 dBm.

Compression
~~~~~~~~~~~

``make -j3 compression`` runs the conversion bench at -30, -20, -15, -12, -10
and -5 dBm of available RF power at every corner, on the extracted cells, and
``bqm/compression.py`` reads the gain of each run against half the source EMF,
that is against the available power, rather than against the port voltage,
because the match moves with the level. The input 1 dB compression point is
the available power at which the lower of the I and Q gains falls 1 dB below
its value at -30 dBm, interpolated linearly between the two levels that
bracket it. The figures come from ``make -j3 compression`` on commit 4e7787f,
whose circuit is the one signed off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at -30 dBm (dB)
     - at -20 dBm
     - at -15 dBm
     - at -12 dBm
     - at -10 dBm
     - at -5 dBm
     - Input P1dB (dBm)
     - Between
   * - tt
     - 17.04
     - 16.97
     - 16.75
     - 16.11
     - 14.36
     - 3.56
     - -11.92
     - -12 and -10 dBm
   * - ss
     - 17.29
     - 17.19
     - 16.58
     - 14.21
     - 10.59
     - -9.76
     - -14.63
     - -15 and -12 dBm
   * - ss_cold
     - 18.27
     - 18.16
     - 17.29
     - 14.16
     - 9.99
     - -12.84
     - -14.98
     - -15 and -12 dBm
   * - ff
     - 17.51
     - 17.35
     - 17.00
     - 16.52
     - 15.84
     - 8.65
     - -11.98
     - -12 and -10 dBm
   * - ff_hot
     - 14.31
     - 14.18
     - 13.87
     - 13.32
     - 12.34
     - 5.42
     - -11.98
     - -12 and -10 dBm
   * - ss_rc_low_hot
     - 15.21
     - 15.14
     - 14.90
     - 14.22
     - 12.82
     - 5.15
     - -11.98
     - -12 and -10 dBm

The gains are the lower of I and Q, which differ by at most 0.01 dB up to
-10 dBm. Referred to the port voltage, as the conversion gain row is, the gain
at -30 dBm reads 18.52 dB at tt and 16.38 dB at ff_hot. The difference is
the factor 1 + S11 between the port voltage and half the EMF. The slow
corners compress first, at -15.0 dBm (ss_cold) and -14.6 dBm (ss). Past
-10 dBm the gain collapses at every corner. The headroom row holds at the
-30 dBm of the sign-off only: in the same runs the least Vds - Vdsat fell
below 0.1 V at -20 dBm at ss (0.067 V), ss_cold (0.064 V) and ss_rc_low_hot
(0.055 V), and at -15 dBm at every corner.

.. image:: bqm_compression.png
   :alt: Conversion gain against available input power at tt, ss and ff_hot

Second-order intercept
~~~~~~~~~~~~~~~~~~~~~~

A strong signal anywhere at the RF port lands on the channel as its own
envelope through the mixer's second-order intercept. The double-balanced cell
has none by symmetry, so its IIP2 is set by mismatch and by the drawn wiring.
``make iip2`` measures it on the 30 sign-off mismatch samples at tt, on the
seeds of the mismatch row, with the three cells extracted. The iip2 deck
places its instances in the mismatch deck's order, so each sample draws the
same mismatch in both: the operating points of sample 2 of the two benches
gave the same I and Q offsets to every printed digit (a one-off check, not
kept). Two tones of -25 dBm available each at 1.83
and 1.85 GHz, with the LO at 1.8 GHz, put the IF tones at 30 and 50 MHz and
the second-order product alone at 20 MHz, with two periods in the 100 ns
window after 60 ns of settling.

Each sample is a pair of transients on the same draw, the second with both
tones reversed. The product is read from the even part of the pair,
(y(v) + y(-v)) / 2, and the tones from the odd part, (y(v) - y(-v)) / 2,
each fitted by least squares over the window together with a DC level, a
ramp, the other multiples of 10 MHz up to 100 MHz and the LO ripple.
IIP2 is P_in + P_tone - P_IM2, with P_in the available power a tone and the
tones' mean in dB, from each channel's differential output. A single run
cannot be read. Its 20 MHz bin holds a component that flips with the RF source,
-68.0 dBV (I) against tones of -13.2 dBV on the mismatch-free schematic, left
by the circuit settling under the window. Read as a product it would give
+29.9 dBm, where the even part of the pair gives +99.3 dBm.

.. list-table::
   :header-rows: 1

   * - Figure
     - I
     - Q
     - Source
   * - IIP2 a tone, worst of 30 samples (dBm)
     - +30.93 (sample 13)
     - +29.85 (sample 23)
     - extracted
   * - IIP2 a tone, median of 30 samples (dBm)
     - +37.86
     - +40.65
     - extracted
   * - IIP2 a tone, best of 30 samples (dBm)
     - +61.61
     - +58.37
     - extracted
   * - IIP2 a tone, no mismatch: the layout's own (dBm)
     - +44.98
     - +57.88
     - extracted
   * - Product without mismatch, the floor of the simulation and the method (dBV)
     - -137.46
     - -127.98
     - schematic
   * - IIP2 at that floor (dBm)
     - +99.31
     - +89.82
     - schematic

The figures come from ``make iip2`` (``IIP2_JOBS=6``), run on the working tree
that was committed as 91b4ce5. The commit differs from it only in how the
summary prints. Every sample's product lies at least 35.5 dB (I) and 29.3 dB
(Q) above the floor, so none is a bound. For the worst and the median sample
of each channel, the target runs the sample's own deck again at -31 dBm a
tone, where the product must fall 2 dB for each dB, and at 5 ps steps with
reltol 1e-5, where it must move less than 1 dB:

.. list-table::
   :header-rows: 1

   * - Sample
     - Product slope from -31 to -25 dBm (dB/dB)
     - Move at 5 ps, reltol 1e-5 (dB)
     - Accepted
   * - I worst, sample 13
     - 1.89
     - +0.05
     - yes
   * - I median, sample 12
     - 1.95
     - +0.13
     - yes
   * - Q worst, sample 23
     - 1.83
     - +0.05
     - yes
   * - Q median, sample 5
     - 1.97
     - -0.28
     - yes

The target accepts a slope of 1.8 to 2.2. The mismatch-free extracted tree
reads +45 dBm on I and +58 dBm on Q, so the drawn wiring alone sets an
intercept that the I channel's samples scatter around. No row holds IIP2. The
figure that your receiver needs depends on its duplexer's rejection of your
own transmitter and on the blockers of your band, and these 30 samples give
+30 dBm at the worst.

Noise across the channel
~~~~~~~~~~~~~~~~~~~~~~~~

An LTE-M channel lands at 0 to 0.7 MHz after direct conversion, where flicker
noise rather than the 20 MHz figure sets the sensitivity. The model gives the
noise figure against IF from 10 kHz to 20 MHz at every corner (see Noise for
the method), with two corners: where the IF side's density is twice its 20 MHz
value, and where the whole output's is.

.. list-table::
   :header-rows: 1

   * - DSB noise figure (dB), estimate
     - Limit
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
     - ss_rc_low_hot
   * - at 10 kHz
     -
     - 29.12
     - 29.30
     - 28.90
     - 27.54
     - 30.18
     - 29.46
   * - at 100 kHz
     -
     - 20.81
     - 21.00
     - 20.60
     - 19.24
     - 21.86
     - 21.16
   * - at 1 MHz
     -
     - 13.06
     - 13.30
     - 12.87
     - 11.59
     - 14.07
     - 13.46
   * - at 20 MHz
     - at most 15
     - 6.66
     - 7.08
     - 6.55
     - 5.56
     - 7.50
     - 7.28
   * - IF side twice its 20 MHz density (MHz)
     -
     - 6.21
     - 6.15
     - 6.48
     - 6.09
     - 5.78
     - 5.75
   * - Whole output twice its 20 MHz density (MHz)
     -
     - 3.53
     - 3.38
     - 3.46
     - 3.18
     - 3.68
     - 3.32

The figures come from the model bench at every corner on commit cd1d3c3
(``signoff sim signoff/bidquadmixer.toml model``), and the 20 MHz point is the
``noise_figure`` row. The two corners are interpolated on a log-log scale
between the sweep's points, three a decade. Below about 5 MHz the switches'
flicker is more than the rest of the output noise together, 8.8 times at
10 kHz at tt. The figure rises about 8 dB a decade down to 10 kHz, so the
channel sees 13 to 29 dB at tt rather than the 20 MHz figure. Your
sensitivity budget must take the noise over that band.

.. image:: bqm_noise.png
   :alt: DSB noise figure against IF at tt, ss and ff_hot, model estimate

RF port and pin capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The RF port (``rf_p``, ``rf_n``) is matched to 100 ohm differential by the
gate coils (8.2 nH, Q of 8), the I and Q transconductor gates in parallel and
their source coils (1.5 nH each). The balun and the board see the port through
its S-parameters, which are given here as Touchstone files, and through the
pad and ESD capacitance that each pin adds ahead of the gate coil.

Every figure below comes from the extracted cells (Magic, wiring capacitance
only), with the coils and the wire loads between the cells as models.

Touchstone files
^^^^^^^^^^^^^^^^

``doc/touchstone/`` holds one file for each corner, ``bqm_rf_CORNER.s1p``. Each
is a one-port file in real and imaginary form against 100 ohm, with the 41
points of the s11 testbench from 1.7 to 1.9 GHz, taken with the LO inputs held
at DC through their 50 ohm. Its comment lines name the command, configuration
and corner of the run, the git commit that was simulated and whether the tree
was clean, and the netlist. The files are generated by ``bqm/touchstone.py``,
so you should rerun it rather than edit them:

.. code-block:: sh

   make -j3 touchstone

This runs the s11 testbench at the six corners, each with its own folder under
``build/touchstone-runs/``, and writes ``doc/touchstone/``. ``make test`` runs
``make touchstone-check`` after the sign-off. It writes the sign-off's own s11
runs afresh into ``build/touchstone/`` and fails if a corner, a file or a
frequency point is missing on either side, or if any point differs from the
committed file by more than 0.1 dB in magnitude or 1 degree in phase. You must
therefore regenerate and commit the files whenever a change moves S11 by more
than that.

The committed files come from ``make -j3 touchstone`` on commit f40c5d5.

============= ================ ======================= ======================
Corner        S11 at 1.8 GHz   S11 at 1.8 GHz (re, im) Worst, 1.7 to 1.9 GHz
============= ================ ======================= ======================
tt            -13.14 dB        -0.2198, -0.0155        -11.79 dB at 1.70 GHz
ss            -12.83 dB        -0.2254, -0.0352        -11.31 dB at 1.70 GHz
ss_cold       -13.85 dB        -0.2023, -0.0165        -12.31 dB at 1.70 GHz
ff            -12.62 dB        -0.2282, -0.0516        -10.99 dB at 1.70 GHz
ff_hot        -11.43 dB        -0.2667, -0.0290        -10.30 dB at 1.70 GHz
ss_rc_low_hot -12.91 dB        -0.2238, -0.0325        -11.41 dB at 1.70 GHz
============= ================ ======================= ======================

Smith chart
^^^^^^^^^^^

.. image:: bqm_smith.png
   :alt: S11 on a Smith chart by corner, LO static and running

The chart shows each corner's S11 across the band with the LO static, from the
Touchstone files, and marks the 1.8 GHz point. Beside each static point it
marks the S11 at 1.8 GHz with the LO running, which the s11_transient testbench
prints as ``s11_re`` and ``s11_im``. The dashed circle is the -8 dB limit of
both rows. Draw it from the Touchstone files and the s11_transient runs of a
spec folder:

.. code-block:: sh

   make smith-plot SMITH_SPEC=build/signoff/bidquadmixer/spec

The plot fails if a Touchstone file or a corner's ``s11_re`` or ``s11_im`` is
missing. The committed chart takes the LO-running points from the
s11_transient runs of ``make signoff`` on commit 2628659.

============= =============== ================ ===============
Corner        S11, LO running s11_re           s11_im
============= =============== ================ ===============
tt            -15.29 dB       -0.1618          0.0584
ss            -15.52 dB       -0.1618          0.0428
ss_cold       -16.61 dB       -0.1323          0.0658
ff            -15.50 dB       -0.1663          0.0230
ff_hot        -13.11 dB       -0.2172          0.0410
ss_rc_low_hot -15.03 dB       -0.1748          0.0288
============= =============== ================ ===============

At 1.8 GHz the running S11 lies 1.7 dB (ff_hot) to 2.9 dB (ff) below the static
one.

Pad capacitance
^^^^^^^^^^^^^^^

The pad and its ESD diodes load each RF pin with a capacitance to ground ahead
of the gate coil. The testbench ``benches/s11_pad.sp`` is the s11 testbench
with a capacitance ``cpad`` from each pin to ground and the gate coil set by
``lg`` (default 8.2 nH), which it passes to ``bqm`` as the subcircuit parameter
``lg``. It belongs to ``benches/cross_checks.toml`` and is not part of CI.

.. code-block:: sh

   make pad-cap

This sweeps the capacitance from 0 to 300 fF a pin at ff_hot, the corner with
the highest in-band S11 in the sign-off, and at tt, then sweeps the gate coil
with 150 fF a pin, and prints both tables. The figures below come from
``make pad-cap`` on commit 877785d. The 0 fF column equals the s11 testbench.

====================== ============ ============
Pad capacitance a pin  ff_hot       tt
====================== ============ ============
0 fF                   -10.30 dB    -11.79 dB
50 fF                  -10.08 dB    -11.52 dB
100 fF                 -9.87 dB     -11.25 dB
150 fF                 -9.66 dB     -10.99 dB
200 fF                 -9.46 dB     -10.74 dB
250 fF                 -9.26 dB     -10.49 dB
300 fF                 -9.06 dB     -10.25 dB
====================== ============ ============

The values are the worst S11 from 1.7 to 1.9 GHz with the 8.2 nH coil, and the
worst point stays at 1.7 GHz. Each 50 fF costs about 0.2 dB at ff_hot and
0.25 dB at tt. At ff_hot the worst S11 reaches -10 dB at 70 fF, interpolated
between 50 fF (-10.08 dB) and 100 fF (-9.87 dB). Neither corner reaches -8 dB
within 300 fF, and tt does not reach -10 dB there either. A wider sweep on the
same commit (0 and 300 fF to 1 pF in 100 fF steps) puts -8 dB at 596 fF at
ff_hot (between 500 and 600 fF) and at 845 fF at tt (between 800 and 900 fF),
and -10 dB at 354 fF at tt (between 300 and 400 fF).

A slightly larger gate coil restores the match, because the pad's shunt
susceptance must be cancelled by a little more series inductance ahead of the
gates. With 150 fF a pin:

========= ============ ============
Gate coil ff_hot       tt
========= ============ ============
8.2 nH    -9.66 dB     -10.99 dB
8.3 nH    -9.91 dB     -11.29 dB
8.4 nH    -10.16 dB    -11.58 dB
8.5 nH    -10.41 dB    -11.88 dB
8.6 nH    -10.65 dB    -12.18 dB
8.7 nH    -10.90 dB    -12.41 dB
8.8 nH    -10.95 dB    -12.21 dB
8.9 nH    -10.80 dB    -12.00 dB
9.0 nH    -10.64 dB    -11.77 dB
9.1 nH    -10.47 dB    -11.54 dB
9.2 nH    -10.29 dB    -11.30 dB
9.3 nH    -10.10 dB    -11.05 dB
9.4 nH    -9.91 dB     -10.81 dB
========= ============ ============

The worst point moves from 1.7 GHz to 1.9 GHz at 8.7 nH (tt) and 8.8 nH
(ff_hot), where each corner has its best figure. 8.5 nH is the smallest coil in
0.1 nH steps that brings both corners back to their 0 fF figures (-10.41 dB
against -10.30 dB at ff_hot, -11.88 dB against -11.79 dB at tt). 8.8 nH gives
the best worst-case figure, -10.95 dB at ff_hot. A run of all six corners with
150 fF and 8.5 nH on the same commit (``signoff sim benches/cross_checks.toml
s11_pad --at cpad=150f --at lg=8.5n``) meets every corner's 0 fF figure, as
follows:

============= =============== ==============
Corner        0 fF, 8.2 nH    150 fF, 8.5 nH
============= =============== ==============
tt            -11.79 dB       -11.88 dB
ss            -11.31 dB       -11.39 dB
ss_cold       -12.31 dB       -12.40 dB
ff            -10.99 dB       -11.06 dB
ff_hot        -10.30 dB       -10.41 dB
ss_rc_low_hot -11.41 dB       -11.49 dB
============= =============== ==============

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - ``bqm_core``
     - 60.60 um by 341.13 um
     - 20673 um2
   * - ``bqm_lo_buffer``, placed twice
     - 88.40 um by 55.77 um
     - 4930 um2
   * - ``bqm_bias``
     - 65.80 um by 103.37 um
     - 6802 um2

The areas are those of the LVS checks in ``make signoff`` on commit 2628659.
The cells take 37,335 um2 together, the LO buffer counted twice, before the
coils and the wiring between the cells, which are not drawn.

.. image:: bqm_core_layout.png
   :alt: bqm_core layout

.. image:: bqm_lo_buffer_layout.png
   :alt: bqm_lo_buffer layout

.. image:: bqm_bias_layout.png
   :alt: bqm_bias layout

Model
-----

The model is run at every corner by the model bench (``python3 -m bqm.model``).
It is a cascade of block figures, each from a simulation of the extracted core
with the bias cell and the LO buffers through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, and none from the conversion transient that it is
compared with. ``bqm/model.py`` holds the equations below, ``bqm/core.py``
reads and classifies the extracted core, ``bqm/kit.py`` evaluates the kit's
mismatch expressions and ``bqm/ngspice.py`` writes the decks and reads what
ngspice prints. The bench runs three decks:

- the quad run (``benches/model/quad.sp``), a transient of the mixer with the
  RF port terminated in 100 ohm, the transconductor gates held at RF by 1 nF
  behind the gate resistance, the LO running through the buffers, and two
  tones of 0.45 mA each at 1.82 GHz and 1.83 GHz driven into each quad's
  source nets. It is read from 36 ns over 100 ns, which holds whole periods of
  the LO, the tones, the IF tones at 20 MHz and 30 MHz and their third-order
  products at 10 MHz and 40 MHz. A 20 uA test current at 60 MHz into the loads
  gives their transimpedance with the quads commutating;
- the states deck (``benches/model/states.sp``), the core at 8 static LO states
  for .noise, the sensitivities to mismatch at the steered state, and the drain
  runs: the quads off, the transconductor drains and ``vgm`` held at their
  running means through chokes, with .ac at 1.82 GHz driving in turn the source
  EMF, a test current into each channel's drains with the gates free and held
  at RF, and a distortion current across each channel's transconductors, and
  a DC sweep of the EMF over 50 mV;
- a conversion transient on the same netlist, whose gain is the transistors'
  figure in ``cg_error_db``.

The quad run gives, for each channel, the conversion :math:`Z_c` from the
current :math:`I` of the 1.82 GHz tone to the IF voltage at 20 MHz, the running
impedance :math:`Z_n` of the quad source node and the quad's intercept current:

.. math::

   Z_c = \frac{V_{20}}{I \, (1 + 3 \, \mathrm{Re}\,\rho)}, \qquad
   \rho = \frac{V_{10} V_{30}}{V_{20}^2}, \qquad
   Z_n = \frac{V_d(1.82\,\mathrm{GHz})}{I}, \qquad
   I_{IP3} = I \left| \frac{V_{20} V_{30}}{V_{10} V_{40}} \right|^{1/4}

where :math:`V_f` is the IF phasor at :math:`f` and :math:`V_d` the
differential quad source voltage. The factor :math:`1 + 3\,\mathrm{Re}\,\rho`
takes out the two-tone compression of a cubic, 1.4 % at tt.

The drain runs give, per volt of EMF, the drain voltages :math:`v_o` with only
the static node on the drains, and per amp of test current the drain
impedances :math:`\mathbf{Z}` (2 by 2 over I and Q, gates free) and
:math:`\mathbf{Z}_h` (gates held). In Norton form the transconductor and
input network drive :math:`\mathbf{i} = \mathbf{Z}^{-1} v_o` into the drains
through :math:`\mathbf{Y} = \mathbf{Z}^{-1}`. Each drain gets the admittance
that makes its held node the quad run's running node,
:math:`Y_x = 1/Z_n - [\mathbf{Z}_h^{-1}]_{kk}`, and the drain voltage, port
voltage and gain are

.. math::

   v = (\mathbf{Y} + \mathrm{diag}\,Y_x)^{-1} \mathbf{i}, \qquad
   P = P_o + \mathbf{p}\,\mathbf{Y} (v - v_o), \qquad
   G = \frac{|v \, Z_c / Z_n|}{|P|}

with :math:`P_o` the port voltage per volt of EMF and :math:`\mathbf{p}` the
port voltage per amp of test current. The gate-source voltage :math:`x` per
volt of EMF follows in the same way as :math:`P`.

IIP3 cascades the transconductor's intercept with the quad's, both as source
EMF amplitudes:

.. math::

   E_1 = \frac{1}{|x|} \sqrt{\frac{4}{3} \left| \frac{a_{1,e}}{a_3} \right|}, \quad
   a_{1,e} = \frac{|v / x|}{|d|}, \qquad
   E_2 = I_{IP3} \frac{|Z_n|}{|v|}, \qquad
   \frac{1}{E^2} = \frac{1}{E_1^2} + \frac{1}{E_2^2}

where :math:`a_3` is the cubic of the differential drain current against the
differential gate-source voltage from the DC sweep (a degree-7 fit), and
:math:`d` the drain voltage per amp of distortion current across the
transconductors, with :math:`Y_x` in place. The two products are taken in
phase, which is the worst case. The IIP3 is :math:`E^2/(8 \cdot 100\,\Omega)`
in dBm. The drain runs at the mean drain state stand for the whole LO period:
averaging them over eight drain states moved the gain by 0.004 dB at tt and
the transconductor's intercept by 0.01 dB at ss (one-off runs on this tree).

The noise estimate takes .noise with the switches held static at 8 LO states,
on the I channel. The Q channel is left out because the drawn pair is
symmetric: with both run the estimates at tt were 5.731 dB and 5.728 dB. The
source, the input network (with the transconductor gate resistance) and the
transconductors are taken at 1.82 GHz as currents into a short across the
loads, and the rest at the IF output, at 20 MHz and from 10 kHz to 10 MHz at
three points a decade. The RF part is folded through the LO fundamental of the
static states' transfer :math:`H_k`, scaled so that it gives the cascade's
conversion:

.. math::

   F(f) = \frac{\sigma S + \sigma N + T + [\overline{O}(f) + O_s(f)] / |Z_e|^2}{\sigma S}, \qquad
   \sigma = \frac{2 |c_{-1}|^2}{\overline{|H_k|^2}}, \qquad
   c_{-1} = \frac{1}{N} \sum_{k} H_k \, e^{\,j 2 \pi k / N}, \qquad
   Z_e = \frac{v \, Z_c / Z_n}{c_{-1}}

with :math:`S`, :math:`N` and :math:`T` the mean load-short densities of the
source, the input network and the transconductors, :math:`\overline{O}(f)`
the mean output density of the IF side without the switches' flicker, and
:math:`O_s(f)` the switches' flicker. A switch's slow gate voltage :math:`v_n`
moves the differential load current of its pair by

.. math::

   i = \left( \frac{4 I}{S_{LO} T} + 2 f_{LO} C_P \right) v_n, \qquad
   O_s(f) = 4 \left( \frac{4 I}{S_{LO} T} + 2 f_{LO} C_P \right)^2 \overline{v_n^2}(f)
            \, \frac{|Z_r(f)|^2}{4}, \qquad
   \frac{1}{Z_r(f)} = \frac{1}{Z_s(f)} + \frac{1}{Z_q} - \frac{1}{Z_s(f_t)}

The first term is the direct one, with :math:`I` the running current of one
transconductor, :math:`S_{LO}` the slope of the differential LO at the quad
gates at their crossings and :math:`T` the LO period, all from the quad run.
The second is the indirect one, with :math:`C_P` the capacitance of each quad
source node from the imaginary part of their differential impedance at 1.8 GHz
(the floating test current sees the two nodes in series), taken in the states
deck with the gates at the rising crossing of the quad run and the
transconductor gates held. Both terms draw the current from the switch's own
load, so they add. :math:`\overline{v_n^2}(f)` is one switch's gate-referred
1/f density, the flicker parts of its output over the squared transfer from
its gate, from a .noise run of the switch's extracted fingers at the quad
run's crossing bias (``benches/model/switch.sp``). The four switches add in
power, and a differential load current :math:`i` acts as a floating test
current of :math:`i/2`. :math:`Z_r` is the IF transimpedance with the quads
commutating: the static one :math:`Z_s(f)` at the steered state, with the
admittance that the commutation adds, found at the quad run's test frequency
:math:`f_t` = 60 MHz where :math:`Z_q` is its running value. The model prints
the terms:

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
     - ss_rc_low_hot
   * - :math:`4 I / (S_{LO} T)` (mS)
     - 1.090
     - 1.057
     - 1.021
     - 1.102
     - 1.247
     - 1.030
   * - :math:`2 f_{LO} C_P` (mS)
     - 1.117
     - 1.234
     - 1.193
     - 0.866
     - 1.001
     - 1.251
   * - :math:`C_P` (fF)
     - 310.4
     - 342.7
     - 331.4
     - 240.4
     - 278.0
     - 347.3
   * - Gate-referred flicker of one switch at 10 kHz (nV/sqrt(Hz))
     - 110.3
     - 106.1
     - 102.9
     - 114.5
     - 114.5
     - 108.0

These are ``switch_direct_ms``, ``switch_indirect_ms``, ``quad_source_cap_ff``
and ``switch_flicker_10khz_nv`` from the model bench on commit cd1d3c3. The two
terms are of the same size at every corner. At tt, :math:`I` is 1.095 mA and
:math:`S_{LO}` is 7.24 V/ns. Before this treatment the switches' flicker was
taken through the static states like the rest of the IF side. Their 8 states
gave 1.44e-17 V^2/Hz at the output at 20 MHz at tt, against 5.53e-17 V^2/Hz from
the two terms and 1.35e-17 V^2/Hz from the direct term alone. The 8 states
miss most of the narrow crossing, where the transfer peaks, so on this grid the
static average fell near the direct term rather than 4 to 6 times above it,
and the indirect term is in no static state. The noise figure at 20 MHz moved
from 5.73 dB to 6.66 dB at tt. The bench writes the curve, its parts and
:math:`|Z_r|` to ``noise_curve.csv`` in its run folder.

``tests/test_noise.py`` checks the sweep's IF side on synthetic noise runs,
the curve and its corners on known densities, the direct term against a
shifted crossing and the indirect one against the charge of each crossing, and
fails a noise run that lacks a role or a switch's flicker part.

Offset and imbalance take each device's sensitivity (one threshold or
resistance step on all its fingers, at the steered state) with the kit's own
mismatch expressions for each finger. The drawn pair is symmetric, so each
role is stepped on the p side of I alone and its sensitivity stands for the
other three devices (at tt the 24 sensitivities agreed within 1 %). The
switch pairs' threshold mismatch enters through the shift of their LO
crossings, with the crossing slope and the running currents from the quad
run. LO self-mixing is left out, because it needs the LO's coupling into the RF
path, which the drawn wiring sets and neither the static states nor the quad
run (whose transconductor gates are held) hold. The products of
transconductor and switch mismatch are left out too. What they cost is the
gap to the transistors: at tt, in the clean-clone ``.ci/run`` of commit
8ce5217, before the LO buffer and the bias cell were drawn, the model read
6.45 mV at 3 sigma against 9.51 mV (I) from the same run's 30 sign-off samples,
so about 7 mV of the transistors' 3-sigma offset, taken in quadrature, is not
modelled.

The bench prints ``reference_s`` and ``model_s``, the CPU seconds of its
reference transient and of its own two decks.

Tests in ``tests/test_model.py`` check each equation against a known case: the
quad run's extraction on a synthetic memoryless cubic quad of known
conversion and intercept (compressive and expansive), the cascade of two known
intercepts in phase and in antiphase against a numerical two-tone test, the
transconductor's intercept without and with feedback, the drive into the drains
against a direct solution of two coupled nodes, the mean of drain states, and
the static limit, where a quad node without capacitance gives the quasi-static
gain (switching fundamental times transimpedance over port voltage). A quad run
that is truncated, lacks a column or has no product, and a drain run that lacks
a value, each stop the bench with an error. ``tests/test_ngspice.py``,
``tests/test_core.py`` and ``tests/test_kit.py`` cover the printed values, the
core's classification and the kit's mismatch expressions.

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

``make plots`` draws them, and the noise figure against IF in Noise across
the channel, with ``doc/plots.py`` from the sign-off run named above (the
noise plot from the model bench on commit cd1d3c3). ``make band-plot``, ``make compression-plot`` and ``make smith-plot``
draw the band, compression and Smith charts from ``make band``, ``make
compression`` and the Touchstone files. Each title gives its source and
corners.

What was not run
----------------

- The model's conversion gain reads 0.24 to 0.46 dB above the transistors,
  inside the 0.5 dB limit but above the 0.2 dB aimed at. This is open in
  ``signoff/pending``.
- The model bench's own decks took up to 1.34 times its reference transient
  under load and 1.09 times alone at tt (commit cd1d3c3), against the aim of
  no more than it, and 0.83 to 0.97 times in ``make signoff`` on commit
  2628659. This is open in ``signoff/pending``.
- The model's offset leaves out LO self-mixing and the products of
  transconductor and switch mismatch, and reads about two thirds of the
  transistors' figure.
- The gate resistance left costs 0.54 dB at tt against an aim of 0.3 dB.
  This is open in ``signoff/pending``.
- The two-tone transient ran at tt and ss only. The other corners have the
  model's figure alone.
- The noise figure is an estimate from .noise with the switches static and
  each switch pair's flicker through its mean transfer. No transient noise
  run was made, and the LO path's noise is not modelled (see Noise for what
  the estimate leaves out).
- The matching at ss and ff_hot rests on 30 samples, whose 3-sigma figure
  carries a scatter of several tens of percent. Only tt was run with 300, on
  the previous core.
- Extraction is of wiring capacitance only. The gate resistance of the
  transconductor, switch and LO buffer pair fingers is computed from the layout
  and added outside the drawn cells. The resistance of the other gates, of the source, drain
  and load wiring and of the supply buses is not modelled.
- The wire loads between the drawn cells are estimates, because the cells are
  not placed and wired together. The mixer's top level is not drawn.
- The figures from ``make mismatch-corners``, ``make two-tone`` and ``make
  mismatch-300`` come from trees before the LO buffer and the bias cell were
  drawn, and were not repeated.
- IIP2 ran at tt alone, on the 30 sign-off samples, and no row holds it. The
  other corners and more samples were not run.
- Compression, the Touchstone files and the pad capacitance budget are
  from runs outside CI. CI checks only that the committed Touchstone files
  match the sign-off's own s11 runs.
- The coils are ideal lumped models with a Q of 8 and no coupling between
  them.
