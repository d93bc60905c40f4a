Design review
=============

The plan was reviewed three times, by reading and hand calculation against the
requirements, with no simulation: before design work, after the first cut, and
before the core was drawn. Each case below names the run or test that covers
it and what that run gave. Every figure says where it comes from. "Extracted"
means the bqm_core layout extracted by Magic with its wiring capacitance,
with the bias cell, the LO buffers and the coils on the schematic. "Schematic"
means the hand-written netlists with junction areas and, outside the core,
estimated wire loads. "Model" means ``bqm/model.py`` through the model bench,
which simulates the same extracted core. The signoff figures are from
``signoff run signoff/bidquadmixer.toml`` on this tree, unless another command
is named.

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
     - Block run at tt (schematic): 0 balanced (as it must be for the
       difference of the load currents), 31.8 mS at 0.3 V and 34.0 mS at
       0.6 V steered. The quasi-static model alone read 1.54 dB above the
       transistors at tt. With the nets held on the LO run's trajectory, the
       load read with the quads commutating and the quad source node solved
       as a time-varying node, it reads 0.39 dB high at tt, 0.19 dB at ss,
       0.13 dB at ss_cold, 0.20 dB at ss_rc_low_hot, 0.62 dB at ff and
       0.59 dB at ff_hot. The row fails at ff and ff_hot and is listed in
       ``signoff/pending`` with the four attempts.
   * - 2
     - CI time once the core is drawn: 30 mismatch samples of two
       3-minute extracted transients alone take 180 CPU minutes.
     - serious
     - One transient a mismatch sample, a short s11_transient, faults on
       short rows, fingers of 10 um to 15 um (50 um on the bleeds), CPU time
       of each bench recorded.
     - Timed ``signoff sim`` of each bench and a timed clean-clone CI run,
       in the README.
     - Extracted: conversion 99 CPU s a corner, mismatch about
       115 CPU s a sample, the model bench 205 s to 385 s a corner. The
       whole CI run took 1416 s (23.6 min) wall on 8 cores.
   * - 3
     - The gain chain left out the Miller term on Cgd and the follower's
       body effect. ff was named as the worst gain corner.
     - minor
     - Budget corrected and gain recovered on the transconductor side.
     - Conversion bench at every corner. ``make block_load`` for the
       load and follower at 20 MHz.
     - Extracted: lowest gain 16.35 dB at ff_hot, the fifth
       corner (finding 9), against 18.03 dB at tt. The load reads
       360 ohm of transimpedance at ff_hot against 412 ohm at tt
       (``block_load``, schematic). The model also puts the lowest gain at
       ff_hot (16.94 dB).
   * - 4
     - Headroom at ss and ss_cold with the LO running. The switches keep
       only about 0.2 V if the transconductor drain sits one Vgs up.
     - minor
     - A replica stack holds the transconductor drain near 0.3 V.
     - The ``headroom`` row (finding 10) at every corner.
     - Extracted, least margin of all 24 devices: 0.206 V at ss
       and 0.204 V at ss_cold. The transconductor drain sits at
       0.31 V at tt (``block_quad``, schematic).
   * - 5
     - With the LO running the quad source node rides up and the
       transconductor current rises 10 to 15 %, so static runs misstate
       gain, current and headroom.
     - minor
     - The model uses the running gate common mode. Supply current and
       headroom are taken with the LO running.
     - Period-averaged transconductor current from the conversion bench
       beside the .op current of the s11 bench at tt.
     - Extracted, per device at tt: 1.151 mA running against
       0.993 mA static. Finding 13 gives the other corners. The model's
       static states alone gave 1.24 mA steered and 0.98 mA balanced, so it
       now holds the quad sources and loads on the LO run's trajectory,
       where the mean is 1.14 mA at tt (model bench).
   * - 6
     - The res_high_po head mismatch and the larger nfet threshold mismatch
       at short, narrow channels put the offset above the plan's estimate.
     - minor
     - Loads from parallel wide segments, followers and sinks at
       L = 0.5 um with fingers of 12 um and 15 um.
     - ``make load-offset-300``: 300 samples of bqm_load at tt, outside CI
       (schematic). The dc_offset rows, and ``make mismatch-300``.
     - bqm_load alone: 4.21 mV at 3 sigma (mean -0.05 mV), most of it from
       the bleeds. Whole mixer, extracted, 30 samples: -10.73 mV (I)
       and 11.36 mV (Q) at 3 sigma against 20 mV. The 300-sample
       run is in the second review's finding 2.
   * - 7
     - ngspice reports the supply current as a negative number in amps,
       which a 12 mA maximum would wrongly pass.
     - minor
     - The extractor prints the mean supply current as a positive number
       in mA, over the gain window with the LO running.
     - ``tests/test_fft.py``: the same supply waveform of 9.4 mA in both
       signs. The supply_current row.
     - Both signs give 9.4 mA. The mixer draws 9.35 mA at tt
       (extracted core).
   * - 8
     - The input-match text had the loaded Q and the resonance wrong.
     - minor
     - Text corrected.
     - The s11 and s11_transient rows at every corner.
     - Extracted: -13.8 dB or better over the band with the LO static
       (worst at ff_hot), -20.5 dB or better at 1.8 GHz
       with the LO running. The schematic read -10.8 dB at ff_hot, with
       its resonance at 1.885 GHz. The core's wiring capacitance on the
       gates pulled it into the band.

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
     - Extracted: 89.994 to 90.015 degrees over the corners. The
       planted fault fails the row. The tests read each phase back exactly.
   * - 2
     - Only the transconductors were common-centroid. Mirrored quads and
       side-by-side loads and followers turn a linear gradient straight
       into I/Q error and offset, which no random-mismatch run shows.
     - serious
     - The drawn core interleaves I+, I-, Q+ and Q- of the
       transconductors, switches, bleeds, load resistors, followers and
       sinks in point-symmetric arrays. ``layout/bqm_core.py`` computes the
       centroid of every device from its drawn gate or resistor-body area
       and stops with an error if two centroids of a matched set differ by
       more than 2.5 nm.
     - ``make layout`` prints the centroids. The iq_imbalance and
       dc_offset rows on the extracted core, and ``make mismatch-300``
       (300 samples at tt on the extracted core, outside CI).
     - Every set shares one centroid on the core's axis (x = 0) to within
       the 5 nm grid, for example the transconductors at y = 42.64 um and
       the followers at y = 250.37 um. Without mismatch, the extracted
       I and Q gains differ by 0.001 dB at tt. Imbalance at the end
       of mean +/- 3 sigma farther from zero:
       -0.141 dB from the 30 CI samples and -0.151 dB from 300
       (mean -0.006 dB). Offset at 3 sigma from 300 samples:
       -8.08 mV (I, mean -0.08 mV) and 8.65 mV (Q, mean
       0.21 mV), beside -10.73 mV and 11.36 mV from
       the 30 CI samples.
   * - 3
     - IIP3 from the transconductor's Taylor coefficients alone ignores the
       switches, load and follower, which clip first at ss.
     - serious
     - The model is to take its coefficients from a sweep through the
       transconductor, steered quad, load and loaded follower together, and
       be compared once with a two-tone transistor transient at ss.
     - The model bench fits each LO state's transconductor and quad
       current to the input, with the loads held, and the follower and sink
       at the steered state with the loads free. The two-tone target of
       finding 12 is the comparison.
     - Model: 0.80 dBm at ss, -0.94 dBm at tt. The comparison in finding
       12 shows the model 3.6 dB (tt) to 7.8 dB (ss) optimistic.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - 9
     - The four corners first locked missed the lowest gain. ff
       transistors at 1.62 V and 85 C with res and cap low gave 16.38 dB
       against 18.50 dB at tt on the first cut, so the stretch row would
       be judged 2 dB high.
     - serious
     - The locked limits hold a fifth corner, ff_hot (ff, 1.62 V, 85 C, res
       and cap low).
     - Every row at ff_hot in CI. The crossing runs for the rest.
     - ff_hot is the lowest gain corner: 16.35 dB extracted,
       against 17.50 dB on the schematic before the layout. The lowest
       crossing gives 16.52 dB (finding 11).
   * - 10
     - With the LO running and -30 dBm of RF, the follower sink kept 68 mV
       above Vdsat at ss, and at ff with 1.62 V, 85 C and res and cap high
       it kept 36 mV and the switch 119 mV. Two tones of -20 dBm each
       compressed the gain by 2.6 dB at ss.
     - serious
     - A pfet bleed beside each load carries 0.36 mA of the quad current,
       the load rose from 450 ohm to 520 ohm, and a MIM capacitor from each
       load node to vdd filters the common-mode LO-sum ripple. The project
       row ``headroom`` holds the least Vds - Vdsat of every switch,
       transconductor, follower, sink and bleed of both channels to 0.1 V
       at every corner. It is read on the extracted core through
       one-finger probe devices in the bench (finding 15).
     - The headroom row at every corner. ``make crossings``.
     - Extracted: 0.117 V at worst (ss_rc_low_hot, the
       project's corner) and 0.169 V at ff_hot, the worst locked
       corner. The two-tone compression was not run
       again. It belongs to the two-tone transient of finding 12.
   * - 11
     - The crossings of the ranges were not run: passives against
       transistors and the temperature ends at the other supply.
     - minor
     - ``make crossings`` runs each block bench and the conversion bench
       (which carries the headroom figures) at ss with res and cap low
       (85 C and -20 C), ff with res and cap high (1.62 V at 85 C, 1.98 V
       at -20 C) and tt at 1.62 V (85 C and -20 C). The corners are in
       ``benches/crossings.toml``, outside ``signoff/``.
     - ``make -j8 crossings`` on the final tree, extracted core. The table
       below.
     - Every block works and every row holds at every crossing. The bleed
       lost its margin at ss with res and cap low at 85 C after extraction
       (0.098 V). The bleed reference was mended, and that crossing is now
       a corner of ``signoff/bidquadmixer.toml``, so every row is held there
       in CI.
   * - 12
     - The IIP3 row depends on the model alone, and nothing measures the
       transistors' two-tone response at ss, where the follower sink clips
       first.
     - minor
     - A two-tone transistor transient (1.82 and 1.822 GHz) at ss as a make
       target outside CI, recorded beside the model's IIP3.
     - ``make two-tone``: the whole mixer on the extracted core at tt and
       ss, -30 and -25 dBm a tone, 500 ns of whole periods after 60 ns of
       settling. Its extractor is tested in ``tests/test_two_tone.py``.
     - Transistors, worse of I and Q at -30 dBm a tone: -4.58 dBm at tt
       and -7.00 dBm at ss (IM3 slope 2.83 and 2.81 between the levels).
       The model reads -0.94 and 0.80 dBm. A two-tone run that saved the
       load nodes put the same IM3 there as at the output (-51.0 against
       -50.9 dBc at tt), and holding the load nodes 0.3 V apart moved the
       quad's conversion by 0.3 % at tt and ss (one-off runs, not kept).
       The product therefore comes from the transconductor and quad. Three
       forms of the model were tried at tt: a single sweep at the steered
       state (3.19 dBm), a sweep at each of the 32 LO states with the loads
       held (-0.94 dBm, the one kept), and a single-tone compression
       transient at 1.82 GHz at each LO state, one-off and not kept
       (1.81 dBm). None comes within 1 dB, so the product forms while the
       quads commutate, which no static LO state holds. The gap is listed
       in ``signoff/pending``. The transistors meet the -11 dBm row at ss
       by 4 dB.
   * - 13
     - The LO-sum capacitor rejected the common-mode 3.6 GHz ripple by 8 to
       13 dB only, and the transconductor current rose 13 to 32 % with the
       LO running, so static figures misstate the running ones.
     - minor
     - A MIM capacitor from each load node to vdd. The headroom row uses
       running conditions. The ripple is recorded in the datasheet.
     - ``make block_load`` at every corner. The conversion bench's running
       currents beside the s11 bench's static ones.
     - Common-mode rejection 19.0 dB (ff) to 24.4 dB (ss) (schematic).
       Running against static current per device, extracted:
       tt 1.151 against 0.993 mA (+16 %), ss 1.046 against 0.934 mA (+12 %), ss_cold 1.020 against 0.880 mA (+16 %), ff 1.351 against 1.075 mA (+26 %), ff_hot 1.210 against 1.030 mA (+17 %), ss_rc_low_hot 1.037 against 0.937 mA (+11 %).

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - 14
     - Once bqm_core has its layout every row simulates the extracted
       netlist, so a fault that patches only the quad's schematic is not
       seen.
     - serious
     - ``quad_uncrossed`` patches ``spice/bqm_quad.spice`` and
       ``layout/bqm_core.py`` together, and its build remakes the GDS.
       The layout fault ``q_quad_on_i_lo`` moves the Q quad's gate straps
       onto the I LO net.
     - The faults checks of both configurations.
     - quad_uncrossed fails function_typical on the extracted core.
       q_quad_on_i_lo fails the LVS of bqm_core, which reports the I LO
       ports with two gates too many and the Q LO ports with two too few.
   * - 15
     - The first headroom bench probed device Vdsat inside the core by
       name, which the flat, renumbered extracted netlist does not keep,
       and read only the I channel's plus side.
     - serious
     - The conversion bench reads only the core's named nets and ports.
       Each class's Vdsat comes from a one-finger kit device in the bench
       that copies the terminal voltages of one core device, for all 24
       signal-path devices of both channels.
     - The headroom row on the extracted core at every corner.
     - It runs on the extracted core at every corner (0.117 V at
       worst). On the schematic at tt, a one-off deck that is not kept
       compared each probe's Vdsat with the core device's own over 20 ns
       for one device of each class. They agreed within 0.7 mV. The
       internal nets are labelled in the layout's top cell,
       so they survive a layout fault too.
   * - 16
     - A model bench that lists bqm_gm, bqm_quad and bqm_load stops once
       they are inside the drawn core, and a model built on the schematic
       misses the extraction's loss, about 1.2 dB at tt.
     - serious
     - The model bench lists bqm_core, bqm_bias and bqm_lo_buffer, includes
       the extracted core through ``$SIGNOFF_NETLIST``, and reaches it
       through its ports, its named nets and the coils outside it. Its
       transistor reference is a conversion transient on the same netlist.
     - The model bench at every corner, in CI.
     - It runs on the extracted core at all six corners. Its conversion
       transient gives the conversion bench's own gain at tt (18.03 dB).
   * - 17
     - The drawn core's configuration, of kind analog, could not include
       the locked limits, which are of kind models, so its corners would be
       typed by hand.
     - serious
     - A second locked file, ``signoff/bqm_core.limits.toml``, holds the
       kind, the five corners and the row core_function.
     - ``signoff run signoff/bqm_core.toml``.
     - SIGNOFF PASS: zero DRC errors in KLayout's deck and in Magic's,
       LVS matches (42 devices after merging, 19 ports), core_function
       16.35 dB at worst (ff_hot, extracted), and the layout fault
       is caught.

Matching, model against transistors
-----------------------------------

The model's imbalance and offset come from each device's sensitivity (one
threshold or resistance step on all fingers of the device, on the extracted
core) and the kit's own mismatch expressions for each finger. The transistor
figures are 3 sigma about the mean of fixed-seed mismatch transients on the
extracted core: ``make mismatch-300`` at tt and ``make mismatch-corners`` (30
samples) at ss and ff_hot, summarised with ``python3 -m bqm.samples``. The
image rejection is the one that the 3-sigma gain and phase errors leave
together, untrimmed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source
     - Imbalance (dB)
     - Offset I (mV)
     - Offset Q (mV)
     - Phase error (deg)
     - Image rejection (dB)
   * - tt
     - transistors, 300 samples
     - 0.151
     - 8.08
     - 8.65
     - 0.81
     - 39.0
   * - tt
     - model
     - 0.153
     - 5.67
     - 5.67
     - not modelled
     -
   * - ss
     - transistors, 30 samples
     - 0.134
     - 11.28
     - 12.16
     - 0.77
     - 39.8
   * - ss
     - model
     - 0.165
     - 5.86
     - 5.86
     - not modelled
     -
   * - ff_hot
     - transistors, 30 samples
     - 0.117
     - 10.07
     - 10.54
     - 0.72
     - 40.8
   * - ff_hot
     - model
     - 0.113
     - 4.87
     - 4.87
     - not modelled
     -

The imbalance agrees within 0.03 dB. The model's offset is 65 % of the
300-sample figure at tt and about half of the 30-sample figures at ss and
ff_hot. It counts the loads, bleeds, followers and sinks and the shift of
each switch pair's LO crossings, and leaves out LO self-mixing and the
products of transconductor mismatch with switch mismatch, so it reads low.
Its figures are printed by the model bench without a row.

Crossings
---------

Extracted core for the conversion bench, schematic for the block benches,
from ``make -j8 crossings`` on this tree. Gain is the lower of I and Q.
Headroom is the least Vds - Vdsat of the 24 signal-path devices.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - Gain (dB)
     - Headroom (V)
     - I/Q phase (deg)
     - block_gm S11 (dB)
     - LO at quad (V)
     - LO pair Vds min (V)
     - vlo_cm (V)
     - Static switch margin (V)
     - Static sink margin (V)
   * - ss_rc_low_hot
     - ss, res and cap low, 1.62 V, 85 C
     - 16.52
     - 0.117
     - 90.008
     - -11.5
     - 0.683
     - 0.489
     - 1.059
     - 0.720
     - 0.349
   * - ss_rc_low_cold
     - ss, res and cap low, 1.62 V, -20 C
     - 16.93
     - 0.118
     - 90.004
     - -12.7
     - 0.661
     - 0.532
     - 1.079
     - 0.783
     - 0.361
   * - ff_rc_high_hot
     - ff, res and cap high, 1.62 V, 85 C
     - 17.78
     - 0.159
     - 90.013
     - -11.3
     - 0.820
     - 0.265
     - 1.086
     - 0.554
     - 0.286
   * - ff_rc_high_cold
     - ff, res and cap high, 1.98 V, -20 C
     - 20.05
     - 0.278
     - 90.003
     - -12.6
     - 0.837
     - 0.555
     - 1.121
     - 0.948
     - 0.606
   * - tt_low_hot
     - tt, 1.62 V, 85 C
     - 17.44
     - 0.201
     - 90.008
     - -11.4
     - 0.767
     - 0.353
     - 1.071
     - 0.635
     - 0.316
   * - tt_low_cold
     - tt, 1.62 V, -20 C
     - 18.06
     - 0.199
     - 90.002
     - -12.8
     - 0.747
     - 0.388
     - 1.088
     - 0.701
     - 0.329


Every figure of every crossing run, as ``make crossings`` printed it:

.. code-block:: text

   block_bias ss_rc_low_hot: vgm_v=0.70953, vlo_cm_v=1.0594, vlo_in_v=1.0105, vbleed_v=0.63433
      vrep_v=0.25391, slice_drain_v=0.23763, replica_pfet_margin_v=0.36177
      gm_pfet_margin_v=0.71076, bias_ma=0.38127
   block_lo_buffer ss_rc_low_hot: first_rise=2.0007e-07, first_fall=2.0035e-07, last_fall=2.1979e-07
      last_rise=2.1951e-07, duty_pct=50.004, lo_swing_v=0.68317
      drain_swing_v=0.76216, gate_cm_v=1.05, offset_mv=-0.00033214
      tail_ma=1.1478, cell_ma=1.1472, settle_mv=-0.00020318
      tail_min_v=0.29213, drain_min_v=0.92132, pair_vds_min_v=0.48932
      quad_source_v=0.34646, vbn_ripple_mv=0.34809
   block_gm ss_rc_low_hot: id_gm_ma=0.95066, vd_gm=0.25839, supply_ma=4.2839
      s11_worst=-17.2..-11.467, gm_load=1.2283e-15..33.088, vsteer=0..0.6
   block_quad ss_rc_low_hot: source_v=0.25861, load_cm_v=1.3157, steer_pct=99.999
      steered_source_v=0.4542, switch_vds_v=0.86151, switch_margin_v=0.71984
   block_load ss_rc_low_hot: in_cm_v=1.2736, out_cm_v=0.48976, sink_margin_v=0.34898
      follower_margin_v=1.0094, bleed_margin_v=0.21427, cell_ma=3.1699
      zt_if_ohm=358.9, follower_db=-1.7968, if_droop_db=0.051873
      lo_sum_rejection_db=40.374, lo_sum_cm_rejection_db=20.59
   conversion ss_rc_low_hot: gm_i_run_ma=1.0368, gm_q_run_ma=1.0367, switch_margin_v=0.62744
      gm_margin_v=0.17297, follower_margin_v=0.9279, sink_margin_v=0.31411
      bleed_margin_v=0.11671, headroom_v=0.11671, cg_i_db=16.523
      cg_q_db=16.525, cg_min_db=16.523, supply_ma=8.8474
      iq_phase_deg=90.008
   block_bias ss_rc_low_cold: vgm_v=0.77575, vlo_cm_v=1.0785, vlo_in_v=1.016, vbleed_v=0.46
      vrep_v=0.22834, slice_drain_v=0.21452, replica_pfet_margin_v=0.37753
      gm_pfet_margin_v=0.67948, bias_ma=0.36264
   block_lo_buffer ss_rc_low_cold: first_rise=2.0007e-07, first_fall=2.0034e-07, last_fall=2.1979e-07
      last_rise=2.1951e-07, duty_pct=49.995, lo_swing_v=0.66083
      drain_swing_v=0.73665, gate_cm_v=1.0501, offset_mv=-0.00036857
      tail_ma=1.1358, cell_ma=1.1353, settle_mv=-0.00012168
      tail_min_v=0.27314, drain_min_v=0.9524, pair_vds_min_v=0.53164
      quad_source_v=0.3117, vbn_ripple_mv=0.33356
   block_gm ss_rc_low_cold: id_gm_ma=0.89839, vd_gm=0.23409, supply_ma=4.0562
      s11_worst=-17.85..-12.671, gm_load=2.9289e-16..36.38, vsteer=0..0.6
   block_quad ss_rc_low_cold: source_v=0.23036, load_cm_v=1.323, steer_pct=100
      steered_source_v=0.43513, switch_vds_v=0.88789
      switch_margin_v=0.78298
   block_load ss_rc_low_cold: in_cm_v=1.2878, out_cm_v=0.46085, sink_margin_v=0.36052
      follower_margin_v=1.0738, bleed_margin_v=0.22412, cell_ma=3.1574
      zt_if_ohm=343.08, follower_db=-1.7408, if_droop_db=0.046171
      lo_sum_rejection_db=38.873, lo_sum_cm_rejection_db=19.79
   conversion ss_rc_low_cold: gm_i_run_ma=1.0062, gm_q_run_ma=1.0062, switch_margin_v=0.71069
      gm_margin_v=0.1728, follower_margin_v=0.98388, sink_margin_v=0.32885
      bleed_margin_v=0.11801, headroom_v=0.11801, cg_i_db=16.934
      cg_q_db=16.936, cg_min_db=16.934, supply_ma=8.6591
      iq_phase_deg=90.004
   block_bias ff_rc_high_hot: vgm_v=0.65381, vlo_cm_v=1.0864, vlo_in_v=1.0422, vbleed_v=0.66812
      vrep_v=0.34408, slice_drain_v=0.30541, replica_pfet_margin_v=0.33937
      gm_pfet_margin_v=0.77064, bias_ma=0.38657
   block_lo_buffer ff_rc_high_hot: first_rise=2.0007e-07, first_fall=2.0035e-07, last_fall=2.198e-07
      last_rise=2.1952e-07, duty_pct=50.004, lo_swing_v=0.82044
      drain_swing_v=0.89294, gate_cm_v=1.0501, offset_mv=0.0065022
      tail_ma=1.1532, cell_ma=1.1526, settle_mv=-0.0055897
      tail_min_v=0.32784, drain_min_v=0.72066, pair_vds_min_v=0.2654
      quad_source_v=0.44647, vbn_ripple_mv=0.2391
   block_gm ff_rc_high_hot: id_gm_ma=0.99077, vd_gm=0.3361, supply_ma=4.4497
      s11_worst=-15.923..-11.319, gm_load=5.8122e-15..27.514, vsteer=0..0.6
   block_quad ff_rc_high_hot: source_v=0.34747, load_cm_v=1.2188, steer_pct=100
      steered_source_v=0.54463, switch_vds_v=0.67417
      switch_margin_v=0.55352
   block_load ff_rc_high_hot: in_cm_v=1.1598, out_cm_v=0.42366, sink_margin_v=0.286
      follower_margin_v=1.0794, bleed_margin_v=0.33008, cell_ma=3.1558
      zt_if_ohm=474.76, follower_db=-1.7725, if_droop_db=0.13635
      lo_sum_rejection_db=45.977, lo_sum_cm_rejection_db=23.747
   conversion ff_rc_high_hot: gm_i_run_ma=1.2153, gm_q_run_ma=1.2153, switch_margin_v=0.28556
      gm_margin_v=0.23423, follower_margin_v=1.0665, sink_margin_v=0.15922
      bleed_margin_v=0.31459, headroom_v=0.15922, cg_i_db=17.78
      cg_q_db=17.784, cg_min_db=17.78, supply_ma=9.5607, iq_phase_deg=90.013
   block_bias ff_rc_high_cold: vgm_v=0.71206, vlo_cm_v=1.1211, vlo_in_v=1.0737, vbleed_v=0.84805
      vrep_v=0.34068, slice_drain_v=0.31118, replica_pfet_margin_v=0.69305
      gm_pfet_margin_v=1.1008, bias_ma=0.39985
   block_lo_buffer ff_rc_high_cold: first_rise=2.0007e-07, first_fall=2.0035e-07, last_fall=2.1979e-07
      last_rise=2.1951e-07, duty_pct=49.995, lo_swing_v=0.83729
      drain_swing_v=0.90744, gate_cm_v=1.0501, offset_mv=0.0057522
      tail_ma=1.1579, cell_ma=1.1574, settle_mv=-0.0053672
      tail_min_v=0.36739, drain_min_v=1.0923, pair_vds_min_v=0.55488
      quad_source_v=0.47737, vbn_ripple_mv=0.25386
   block_gm ff_rc_high_cold: id_gm_ma=1.0361, vd_gm=0.35128, supply_ma=4.6443
      s11_worst=-15.318..-12.606, gm_load=4.635e-15..36.515, vsteer=0..0.6
   block_quad ff_rc_high_cold: source_v=0.36174, load_cm_v=1.5977, steer_pct=100
      steered_source_v=0.58843, switch_vds_v=1.0093, switch_margin_v=0.94769
   block_load ff_rc_high_cold: in_cm_v=1.5381, out_cm_v=0.70354, sink_margin_v=0.60559
      follower_margin_v=1.1919, bleed_margin_v=0.33525, cell_ma=3.1925
      zt_if_ohm=462.67, follower_db=-1.55, if_droop_db=0.12075
      lo_sum_rejection_db=44.287, lo_sum_cm_rejection_db=22.764
   conversion ff_rc_high_cold: gm_i_run_ma=1.3574, gm_q_run_ma=1.3574, switch_margin_v=0.58238
      gm_margin_v=0.27842, follower_margin_v=1.2189, sink_margin_v=0.39213
      bleed_margin_v=0.36473, headroom_v=0.27842, cg_i_db=20.052
      cg_q_db=20.055, cg_min_db=20.052, supply_ma=10.227
      iq_phase_deg=90.003
   block_bias tt_low_hot: vgm_v=0.67645, vlo_cm_v=1.0708, vlo_in_v=1.0271, vbleed_v=0.65116
      vrep_v=0.30003, slice_drain_v=0.27438, replica_pfet_margin_v=0.35269
      gm_pfet_margin_v=0.74594, bias_ma=0.38394
   block_lo_buffer tt_low_hot: first_rise=2.0007e-07, first_fall=2.0035e-07, last_fall=2.1979e-07
      last_rise=2.1952e-07, duty_pct=50.004, lo_swing_v=0.76659
      drain_swing_v=0.84334, gate_cm_v=1.0501, offset_mv=0.0012047
      tail_ma=1.1521, cell_ma=1.1516, settle_mv=-0.00098352
      tail_min_v=0.31467, drain_min_v=0.80954, pair_vds_min_v=0.35343
      quad_source_v=0.40297, vbn_ripple_mv=0.28644
   block_gm tt_low_hot: id_gm_ma=0.96592, vd_gm=0.30043, supply_ma=4.3476
      s11_worst=-17.133..-11.423, gm_load=1.7778e-15..31.108, vsteer=0..0.6
   block_quad tt_low_hot: source_v=0.3049, load_cm_v=1.2654, steer_pct=99.999
      steered_source_v=0.50014, switch_vds_v=0.7653, switch_margin_v=0.63546
   block_load tt_low_hot: in_cm_v=1.2148, out_cm_v=0.45514, sink_margin_v=0.31594
      follower_margin_v=1.046, bleed_margin_v=0.27403, cell_ma=3.1629
      zt_if_ohm=419.66, follower_db=-1.7792, if_droop_db=0.086889
      lo_sum_rejection_db=43.346, lo_sum_cm_rejection_db=22.308
   conversion tt_low_hot: gm_i_run_ma=1.1097, gm_q_run_ma=1.1097, switch_margin_v=0.45898
      gm_margin_v=0.21126, follower_margin_v=0.98452, sink_margin_v=0.24526
      bleed_margin_v=0.20054, headroom_v=0.20054, cg_i_db=17.442
      cg_q_db=17.444, cg_min_db=17.442, supply_ma=9.1487
      iq_phase_deg=90.008
   block_bias tt_low_cold: vgm_v=0.74934, vlo_cm_v=1.0878, vlo_in_v=1.0294, vbleed_v=0.47572
      vrep_v=0.26967, slice_drain_v=0.24969, replica_pfet_margin_v=0.36992
      gm_pfet_margin_v=0.70735, bias_ma=0.36508
   block_lo_buffer tt_low_cold: first_rise=2.0007e-07, first_fall=2.0035e-07, last_fall=2.1979e-07
      last_rise=2.1951e-07, duty_pct=49.995, lo_swing_v=0.74698
      drain_swing_v=0.82083, gate_cm_v=1.0501, offset_mv=0.00072529
      tail_ma=1.1414, cell_ma=1.1409, settle_mv=-0.00075565
      tail_min_v=0.30131, drain_min_v=0.84221, pair_vds_min_v=0.38803
      quad_source_v=0.37182, vbn_ripple_mv=0.27913
   block_gm tt_low_cold: id_gm_ma=0.90953, vd_gm=0.27225, supply_ma=4.1032
      s11_worst=-16.508..-12.836, gm_load=1.8361e-15..35.222, vsteer=0..0.6
   block_quad tt_low_cold: source_v=0.27115, load_cm_v=1.2736, steer_pct=100
      steered_source_v=0.48008, switch_vds_v=0.79357
      switch_margin_v=0.70091
   block_load tt_low_cold: in_cm_v=1.2312, out_cm_v=0.42779, sink_margin_v=0.32878
      follower_margin_v=1.1084, bleed_margin_v=0.28142, cell_ma=3.1493
      zt_if_ohm=400.88, follower_db=-1.7282, if_droop_db=0.077634
      lo_sum_rejection_db=41.835, lo_sum_cm_rejection_db=21.545
   conversion tt_low_cold: gm_i_run_ma=1.0912, gm_q_run_ma=1.0912, switch_margin_v=0.53765
      gm_margin_v=0.20688, follower_margin_v=1.0387, sink_margin_v=0.25629
      bleed_margin_v=0.1993, headroom_v=0.1993, cg_i_db=18.057
      cg_q_db=18.058, cg_min_db=18.057, supply_ma=9.0087
      iq_phase_deg=90.002
