Design review
=============

The plan was reviewed twice before design work, by reading and hand
calculation against the requirements, with no simulation. Each case below
names the run or test that covers it and what that run gave. Every figure
comes from the schematic (estimated wire loads and junction areas), from the
command named beside it, on this tree. None comes from an extracted layout or
from the model, which do not exist yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - 1
     - A transconductance from .ac with the LO static sees balanced quads,
       while in operation each pair is steered for most of the LO period.
       The model would read 0.8 to 1.1 dB high against the 0.5 dB
       agreement limit.
     - serious
     - The model is to be quasi-static over the LO cycle: .ac of coils,
       transconductor and quad at static quad gate differentials spanning
       the LO waveform, at the running gate common mode.
     - ``make block_gm`` prints the transfer balanced and steered at tt.
       The model_agreement row at every corner.
     - Block run at tt: 0 balanced (as it must be for the difference of
       the load currents), 33.8 mS at 0.3 V and 35.6 mS at 0.6 V steered.
       model_agreement not run, because the model is not built.
   * - 2
     - CI time once the core is drawn: 30 mismatch samples of two
       3-minute extracted transients alone take 180 CPU minutes.
     - serious
     - One transient a mismatch sample, a short s11_transient, faults on
       short rows, CPU time of each bench recorded.
     - Timed ``signoff sim`` of each bench and a timed whole run, in the
       README.
     - Schematic: conversion 9 s a corner, mismatch 285 CPU s for 30
       samples, whole ``signoff run`` 50 s wall. The extracted timing is not
       run, because the core is not drawn.
   * - 3
     - The gain chain left out the Miller term on Cgd and the follower's
       body effect. ff was named as the worst gain corner.
     - minor
     - Budget corrected and gain recovered on the transconductor side.
     - Conversion bench at tt and ff. ``make block_load`` for the
       load and follower at 20 MHz.
     - Gain 18.50 dB at tt and 18.70 dB at ff. The load falls to 313 ohm
       of transimpedance at ff against 368 ohm at tt, but the
       transconductor runs 1.41 mA there with the LO on, so tt is the
       worst gain corner of this design.
   * - 4
     - Headroom at ss and ss_cold with the LO running. The switches keep
       only about 0.2 V if the transconductor drain sits one Vgs up.
     - minor
     - A replica stack holds the transconductor drain near 0.3 V.
     - ``make headroom``: least Vds - Vdsat over 18 LO periods, run once
       outside CI at ss and ss_cold (and tt and ff for reference).
     - ss: switch 0.168 V, transconductor 0.228 V, follower 1.14 V, sink
       0.068 V, replica pfet 0.258 V. ss_cold: 0.284, 0.219, 1.19, 0.096
       and 0.292 V. Every device keeps a positive margin. The follower sink
       at ss is the tightest.
   * - 5
     - With the LO running the quad source node rides up and the
       transconductor current rises 10 to 15 %, so static runs misstate
       gain, current and headroom.
     - minor
     - The model uses the running gate common mode. Supply current and
       headroom are taken with the LO running.
     - Period-averaged transconductor current from the conversion bench
       beside the .op current of the s11 bench, each corner.
     - Running against static, per device: tt 1.164 against 0.979 mA
       (+19 %), ss 1.074 against 0.949 mA (+13 %), ss_cold 1.053 against
       0.899 mA (+17 %), ff 1.410 against 1.065 mA (+32 %). The rise is
       larger than the plan expected, most of all at ff.
   * - 6
     - The res_high_po head mismatch and the larger nfet threshold mismatch
       at short, narrow channels put the offset above the plan's estimate.
     - minor
     - Loads from parallel wide segments, followers and sinks at
       L = 0.5 um with fingers of 5 um or more.
     - ``make load-offset-300``: a 300-sample DC run of bqm_load at tt,
       outside CI. The dc_offset rows.
     - bqm_load alone: 2.68 mV at 3 sigma (mean 0.08 mV). Whole mixer, 30
       samples: 6.93 mV (I) and 5.89 mV (Q) at 3 sigma against 20 mV.
   * - 7
     - ngspice reports the supply current as a negative number in amps,
       which a 12 mA maximum would wrongly pass.
     - minor
     - The extractor prints the mean supply current as a positive number
       in mA, over the gain window with the LO running.
     - ``tests/test_fft.py``: the same supply waveform of 9.4 mA in both
       signs. The supply_current row.
     - Both signs give 9.4 mA. The mixer draws 9.21 mA at tt.
   * - 8
     - The input-match text had the loaded Q and the resonance wrong.
     - minor
     - Text corrected.
     - The s11 row at every corner.
     - -12.11 dB (ff) to -14.05 dB (ss_cold) worst over the band with the
       LO static. -23.2 dB or better at 1.8 GHz with the LO running.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - 1
     - No row checks that I and Q are in quadrature. A Q buffer on the I
       LO pins, or a swapped Q pair, passes every amplitude row while the
       receiver can no longer separate the sidebands. The port table did
       not say which LO leads.
     - serious
     - The port table states the order. The extractor measures the phase
       of IF_Q against IF_I, and the project's row ``iq_quadrature`` holds
       it to 85 to 95 degrees at every corner.
     - The iq_quadrature row. The planted fault ``q_lo_on_i_pins``. The
       extractor tests with IF_Q at +96, -90 and 0 degrees.
     - 90.003 to 90.007 degrees over the corners. The planted fault fails
       the row. The tests read each phase back exactly.
   * - 2
     - Only the transconductors were common-centroid. Mirrored quads and
       side-by-side loads and followers turn a linear gradient straight
       into I/Q error and offset, which no random-mismatch run shows.
     - serious
     - The drawn core must interleave the quads, loads and followers too,
       so that I and Q and the two halves of each share one centroid, and
       the layout script must assert it.
     - Not built yet. The rule is in the ``drawn_core`` item of
       ``signoff/pending``.
     - Not run.
   * - 3
     - IIP3 from the transconductor's Taylor coefficients alone ignores the
       switches, load and follower, which clip first at ss.
     - serious
     - The model is to take its coefficients from a sweep through the
       transconductor, steered quad, load and loaded follower together, and
       be compared once with a two-tone transistor transient at ss.
     - Not built yet. The rule is in the ``model_bench`` item of
       ``signoff/pending``.
     - Not run. The headroom run supports the case: the follower sink at
       ss keeps only 0.068 V above Vdsat at -30 dBm.
