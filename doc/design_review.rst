Design review
=============

The plan was reviewed three times, by reading and hand calculation against the
requirements, with no simulation: before design work, after the first cut, and
before the core was drawn. The drawn core and the model were then reviewed with
one-off runs on the extracted core, and the plan that followed from it was
reviewed by reading and hand estimates. Each case below names the run or test that covers
it and what that run gave. Every figure says where it comes from. "Extracted"
means the bqm_core layout extracted by Magic with its wiring capacitance,
with the bias cell, the LO buffers and the coils on the schematic. "Schematic"
means the hand-written netlists with junction areas and, outside the core,
estimated wire loads. "Model" means ``bqm/model.py`` through the model bench,
which simulates the same extracted core. The results of findings 1 to 17
were recorded on the previous core, with 10 um transconductor fingers
contacted at one end and no gate resistance, and are kept as they were. The
results of findings 18 to 29, the matching table and the crossings are from
this core: the sign-off in the clean-clone ``.ci/run`` of commit 56dcbab, or
the command named. The model's figures of findings 20 and 26 and of the
matching table are from the rebuilt model, in the clean-clone ``.ci/run`` of
commit 8ce5217.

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
     - Extracted: 89.973 to 89.994 degrees over the corners. The
       planted fault fails the row's twin at tt, iq_quadrature_typical,
       which CI reruns under the fault instead of the six-corner row. The
       tests read each phase back exactly.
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

Review of the drawn core and the model
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - 18
     - Every transconductor and switch finger was a 10 um poly line
       contacted at one end, about 1.07 kohm a finger, so 22 ohm sat in
       series with each side of the input and 134 ohm at each LO pin of a
       quad. The kit's fet models carry no gate resistance and the
       extraction is C-only, so no run saw it. With that estimate on the
       gate nets the gain fell to 14.66 dB at tt and 12.74 dB at ff_hot.
     - serious
     - The transconductor fingers are 5 um, 48 a device, and every
       transconductor and switch finger is contacted at both ends. The
       layout script computes each gate net's resistance from the drawn
       poly, contacts, buses and trunks and prints it with the centroids.
       ``spice/bqm_gate_res.spice`` carries the figures between the coils
       or LO buffers and the core, in the mixer and in the model's states
       deck, so LVS of the core is unchanged. The gate coils were retuned
       to 8.2 nH for the wiring capacitance that the second straps add.
     - ``make layout``, which prints the resistances, and
       ``tests/test_gate_resistance.py``, which holds the netlist to them.
       Every row at every corner with the resistors in. The model's noise
       runs.
     - 2.22 ohm and 2.20 ohm on ``g_p`` and ``g_n``, 43.58 ohm at each LO
       pin. The resistance left costs 0.54 dB at tt (18.52 dB
       with it, 19.06 dB with the transconductor gate resistors
       shorted, extracted cells, conversion bench at tt on commit 5b89596, the shorted run on a copy), against an aim of 0.3 dB.
       The poly of the 5 um fingers alone is 1.5 ohm a side, and shorter
       fingers would take CI past its CPU bar (finding 22), so the design
       stops here. The arrangements tried are in the design failure note
       "Gate resistance left out of every run". Every row but the model's
       agreement, which was open before, is met at every
       corner (sign-off run of this tree). In the model's noise runs at tt
       the two transconductor gate resistors give 1.7 % of the output
       noise with the switches static at the first LO state, against
       37.5 % from the source. The LO gate resistors give under 0.01 %.
   * - 19
     - At RF 1.90 GHz with the LO at 1.88 GHz the gain was 0.8 to 0.9 dB
       below the 1.82 GHz figure at ss and ff_hot, and the gain row, taken
       at 1.82 GHz, would not see a loss at the upper band edge.
     - serious
     - The project row gain_band_edge holds the lower of the I and Q gains
       at 1.90 GHz (LO 1.88 GHz) to 12 dB at every corner, from its own
       transient with the conversion bench's settling and window. The
       extractor takes the RF and LO frequencies as arguments.
       ``make band`` runs the gain from 1.72 to 1.90 GHz at every corner.
     - gain_band_edge at every corner in CI, and ``make -j3 band``, drawn
       by ``make band-plot`` into the datasheet.
     - gain_band_edge 15.59 dB at worst (ff_hot),
       extracted. Over the band the lower of I and Q stays between
       15.59 and 19.90 dB at every corner (``make band``).
   * - 20
     - The model reads the gain 0.13 to 0.62 dB high at all six corners and
       IIP3 3.6 dB (tt) and 7.8 dB (ss) above the two-tone transient, and
       its bench takes longer than the transient that it models.
     - serious
     - The model is rebuilt on block runs that hold the LO's time
       variation: a transient of the quads commutating with two tones
       driven into their sources and the transconductor gates held at RF
       (conversion, running node impedance, intercept current), .ac of the
       transconductor and input network with the quads' running admittance
       added on the drains, a DC sweep for the transconductor's cubic, and
       the intercepts cascaded in phase.
     - model_agreement at every corner, the model's IIP3 against
       ``make two-tone`` and the model bench's time.
     - model_agreement met at every corner: 0.25 dB (ss_rc_low_hot) to
       0.44 dB (ff_hot), above the 0.2 dB aimed at (listed in
       ``signoff/pending`` with three forms tried). IIP3 -4.89 dBm at tt
       and -5.76 dBm at ss against -4.23 and -6.68 dBm from
       ``make two-tone`` at -30 dBm a tone, 0.66 dB low and 0.92 dB high.
       The failure note "Model gain read 0.3 to 0.4 dB high on the quad
       run" locates the residue in the transconductor's drive into the
       running node.
   * - 21
     - The LO path has never been seen extracted, and the IP has no
       power-down mode.
     - minor
     - The LO buffer and the bias cell are drawn, each with its own
       configuration of kind analog and a row at every corner, and both are
       simulated from their extracted layouts in the mixer's configuration.
       An ``en`` pin cuts the current at the reference, the mirrors, the
       tails and the quad gates.
     - ``signoff/bqm_lo_buffer.toml``, ``signoff/bqm_bias.toml``, the rows
       sleep_current_typical, sleep_current and wake_up.
     - Both blocks give SIGNOFF PASS, with their layout faults caught by
       LVS. Drawn and extracted, the LO buffer gives 0.753 V of LO swing at
       the quad gates at tt against 0.762 V on the schematic with its
       estimated wire loads, and a duty cycle of 50.013 % against 50.004 %
       (block_lo_buffer). In the whole mixer at tt, with the LO buffer
       extracted against the same mixer with the LO buffer on its schematic
       and the other two cells extracted, the gain reads 18.53 dB against
       18.60 dB and the offset without mismatch 0.08 mV (I) and -0.66 mV (Q)
       against 0.15 mV and -0.70 mV (mismatch bench without samples, runs
       outside CI on commit 872c1a7). With the bias cell's power-down
       switches added and all three cells extracted, the gain at tt moved
       from 18.55 dB to 18.52 dB, the worst gain from 16.53 dB to 16.38 dB
       (ff_hot), and the 3-sigma offsets from -9.51 and 10.01 mV to 9.67
       and -9.28 mV (``make signoff`` on commit 872c1a7, SIGNOFF PASS for
       the mixer and each drawn cell).

Review of the plan for the gate resistance, the model and the power-down mode
-----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - 22
     - Fingers short enough for a 0.3 dB gate resistance cost, and the
       band-edge transient at six corners, take CI past 7,200 CPU seconds.
     - serious
     - The bar is 9,000 CPU seconds on 8 cores, about 75 minutes on 2
       cores. The transconductor fingers stop at 5 um. The sign-off
       transients run at 10 ps steps instead of 5 ps, which moved the gain
       by 0.01 dB, the headroom by 0.1 mV and the offsets by 0.01 mV at tt,
       ss and ff_hot (one-off runs at both steps), and solve with KLU,
       which gave the same figures about a tenth faster. The quadrature
       fault is judged on a twin of the quadrature row at tt alone, and
       the model's fault on the one-corner IIP3 row. The mismatch
       transient reads the offsets from 30 to 40 ns and the gains from 50
       to 150 ns, 20 ns earlier than before.
     - The CPU ledger by bench in the README, before and after.
     - ``.ci/run`` on a clean clone of commit 56dcbab: 6,881 CPU seconds
       and 1,471 s of wall time on 8 cores. The same run before the solver,
       the quadrature fault's row and the mismatch windows changed (commit
       74ca4b7) took 10,298 CPU seconds.
   * - 23
     - A sleep that pulls every bias net to its rail takes about 400 ns to
       wake.
     - serious
     - The current is cut at the reference, the mirrors, the tails and the
       quad gates. ``vgm``, ``vlo_in`` and the nets behind their coupling
       caps keep their charge, because their discharge paths open in sleep.
       The slice's switch finger and the ``vlo_in`` diodes' path switch take
       their gate from a fast replica that wakes with the pfet mirror, and
       the switch gate replica runs at twice its current (see Wake-up
       budget and the failure notes). The RF pins take a DC-floating source
       or DC blocks of 22 pF to 100 pF, and the wake-up bench uses the
       largest.
     - The wake-up budget below, and the row wake_up at ss, where the
       budget puts the slowest wake-up.
     - 197.2 ns at ss, extracted, against 300 ns (``make signoff`` on
       commit 872c1a7). ``vlo_cm`` settles last among the bias nets
       (191 ns) and the IF outputs follow it. ``make -j6 wake-up`` on commit
       f51b264 gave 130.0 to 197.2 ns over the six corners, ss the
       slowest, as the budget put it.
   * - 24
     - A wake-up judged on the differential IF DC cannot fail.
     - serious
     - Each single-ended IF output is held to 5 mV, the bias nets and the
       nets behind coupling caps to 1 % and the LO swing at the quad gates
       to 0.1 dB, each against an en-high reference run in the same bench,
       a period at a time. The reference run floats the RF termination, as
       a transformer balun would, so that its own LO start settles within
       it, and is read over its last 20 ns.
     - The row wake_up, and ``tests/test_wake.py``.
     - The IF outputs are the last to settle at ss (197 ns). A DC-floating
       and a DC-blocked port share one steady state, and the floating
       reference read 0.4 mV from the blocked one's at tt (schematic, runs
       outside CI).
   * - 25
     - A sleep current taken as supply less reference, or a fault of nA,
       cannot be judged against 10 uA.
     - serious
     - The sleep bench feeds the reference from its own source, so
       ``vdd`` carries the IP's current alone, and averages it over a
       window of ten LO periods of a transient started from the operating
       point with ``en`` low. The figure is listed in the bench's
       as_printed. The planted fault leaves out the reference diversion
       switch.
     - The rows sleep_current_typical and sleep_current, and the fault
       reference_not_diverted.
     - 0.59 nA at tt and 7.77 nA at worst (ff_hot), extracted, and the
       fault is caught at 2.80 mA (``make signoff`` on commit 872c1a7).
   * - 26
     - The model bench cannot reach 150 s a corner with the
       specification's tones.
     - serious
     - The model's own runs are held to no more than its reference
       transient. The quad run's tones are at LO + 20 and LO + 30 MHz, read
       over 100 ns from 36 ns, with one channel's noise at 8 static states
       and one device a role for the mismatch sensitivities.
     - The model bench's time, and the quad's IM3 against
       ``make two-tone``.
     - Alone at tt the model's own decks took 73.0 CPU s against 86.0 s for
       its reference transient (0.85), and the bench two conversion runs.
       Inside CI they took 0.84 to 0.96 of the reference (commit 8ce5217)
       and 0.87 to 1.14 (commit 12f7768), over it at ss and ss_rc_low_hot
       (listed in ``signoff/pending``). The cuts, one after another: gmin
       stepping from the start of every operating point, 8 noise states and
       a 21-point sweep took the states deck at ff from 46.6 s to 16.7 s;
       sensitivity runs limited to what each role moves and the quad window
       from 36 ns instead of 40 ns; one channel's noise and one device a role
       for the sensitivities, 5.5 to 8 s. A one-off quad run at tt
       with the tones at 1.82 and 1.822 GHz over 500 ns gave an intercept
       current 0.3 dB (I) and 0.1 dB (Q) above the bench's, so the quad's
       product does not depend on the spacing within that.
   * - 27
     - The transistors keep 4.0 dB of IIP3 margin at ss, and gain won back
       at the input spends it.
     - minor
     - Run ``make two-tone`` at ss on the final circuit.
     - ``make two-tone``.
     - -6.68 dBm at ss and -4.23 dBm at tt at -30 dBm a tone
       (-6.12 and -3.91 dBm at -25 dBm), worse of I and Q,
       extracted, against the model's -1.09 dBm at ss and the
       -11 dBm limit.
   * - 28
     - The headroom probes read ``xdut.g_p`` and ``xdut.loi_p`` as the
       gates, and a resistor between them and the core would move the
       switch gate by about 5 % at the LO peak.
     - minor
     - The core side of the gate resistors keeps the names ``g_p``,
       ``g_n`` and ``loi_p`` to ``loq_n``, and the coil and buffer sides are
       ``gc_p``, ``gc_n``, ``bi_p`` to ``bq_n``.
     - The headroom row at every corner.
     - The probes read the core-side nets, so each switch and
       transconductor probe sees its device's own gate. Headroom
       0.121 V at worst (ss_rc_low_hot, extracted).
   * - 29
     - A reference left flowing in sleep sends 100 uA into vss.
     - minor
     - The ports table asks for the reference to be off while ``en`` is
       low, and says that a reference left on flows to vss through the
       diversion switch (180 uW at 1.8 V).
     - The ports table in the README and the datasheet.
     - Stated.

Review of the landed tree and the direct-conversion plan
--------------------------------------------------------

The landed tree was run as a new user would and read. Runs outside the project
on its extracted core then gave the leakage, compression and pad figures that
the findings quote, and the plan for the direct-conversion figures was
reviewed against them by reading and hand estimates. Finding 41 came from
runs outside the project of the IIP2 method on the landed tree, before the
IIP2 target was built. The results below are from the runs of this tree that
each row names.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 20 20 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
   * - 30
     - CI's CPU in seconds moved 1.5 to 2.5 times between machines of one
       kind (16,864 CPU s on one, 6,622 s on another), so a bar in seconds
       neither holds nor warns. Counted in conversion runs CI was about 63,
       which is 95 to 120 minutes on a 2-core machine.
     - serious
     - The README's CPU ledger counts conversion runs, measured as a ratio
       in one sitting. CI stays at or under 65, and every new bench or
       fault names its count. The mismatch, offset and leakage rows stay on
       extracted samples (finding 36).
     - ``make ledger`` and the README's CPU ledger.
     - The CPU ledger's sitting on the tree of commit 6b45104 counts CI at
       60.7 conversion runs (163.3 CPU s a conversion run alone at tt),
       60.4 without this change's one added run, the leakage fault's
       s11_transient at tt. The previous sitting, on commit 872c1a7,
       counted 62.9, so ratios move by a few conversion runs between
       sittings.
   * - 31
     - The gain row and band plot started at 1.72 GHz, and the band starts
       at 1.70 GHz.
     - minor
     - ``make band`` and its plot include 1.70 GHz.
     - ``make -j2 band`` and ``make band-plot``.
     - At 1.70 GHz the lower of the I and Q gains is 16.88 dB (ff_hot)
       to 20.08 dB (ss_cold), 19.13 dB at tt, and across the band at least
       15.46 dB (ff_hot, 1.90 GHz). Extracted cells, ``make -j2 band``
       started on commit 5b89596. The plot starts at 1.70 GHz.
   * - 32
     - Two figures for the gate resistance's cost (0.55 dB in the failure
       note, 0.53 dB in the README and the pending list), and a netlist
       comment of 1.9 ohm a side where the layout prints 2.22 and 2.20 ohm.
     - minor
     - One figure from a run of the tree as landed, in every place. The
       transconductor's netlist comment names the printed resistance.
     - The conversion bench at tt on commit 5b89596, whose circuit is the
       landed one, and the same on a copy with the transconductor gate
       resistors at 1 mohm.
     - 18.52 dB with the resistors and 19.06 dB without, a cost of
       0.54 dB (extracted cells). The README, the datasheet, the pending
       list, the failure note and finding 22 give that figure, and
       ``spice/bqm_gm.spice`` names 2.22 ohm and 2.20 ohm.
   * - 33
     - The RF pins meet a pad and its ESD diodes, 100 to 250 fF each, which
       the match never saw, and the datasheet stated no budget.
     - minor
     - The datasheet states the pin capacitance that the match tolerates at
       the worst corner, with the coil that restores it, and gives the RF
       port as Touchstone files per corner, which CI rewrites from the
       sign-off's s11 runs and compares.
     - ``make pad-cap`` on commit 877785d (ff_hot and tt), ``make -j3
       touchstone`` on commit f40c5d5, and ``make touchstone-check`` in
       ``make test``.
     - At ff_hot the worst in-band S11 reaches -10 dB at 70 fF a pin and
       -8 dB at 596 fF, and 150 fF gives -9.66 dB. An 8.5 nH gate coil
       brings all six corners back to their figures without the pad with
       150 fF (ff_hot -10.41 dB against -10.30 dB). Extracted cells.
   * - 34
     - Compression was nowhere stated.
     - minor
     - ``make compression`` gives the input P1dB of every corner, with the
       gain referred to the available power (finding 40), and the
       datasheet plots it.
     - ``make -j3 compression`` on commit 4e7787f.
     - Input P1dB from -14.98 dBm (ss_cold) to -11.92 dBm (tt), extracted
       cells. The datasheet gives each corner with its bracketing levels.
   * - 35
     - The direct-conversion figures were missing: the LO power leaving the
       RF port, the second-order intercept set by mismatch, and the noise
       at the 0 to 0.7 MHz where an LTE-M channel lands.
     - serious
     - A project row on the LO leakage at the RF port from the mismatch
       samples' offset window, with no new transient. IIP2 over the
       sign-off samples and the noise figure against IF follow as later
       work.
     - The rows ``lo_leakage`` and ``lo_leakage_typical`` in the sign-off.
     - ``lo_leakage``: -64.58 dBm at worst and -70.61 dBm median of the 30
       samples at tt. ``lo_leakage_typical``: -74.27 dBm. Extracted cells,
       ``make signoff`` on commit 2628659, SIGNOFF PASS. IIP2 and the noise
       against IF: findings 37, 38 and 41.
   * - 36
     - Moving the mismatch samples to the schematic to save CPU takes the
       leakage row off the drawn wiring, where about 3 fF of unbalanced
       coupling from a switch gate to ``g_p`` reaches -57 dBm.
     - serious
     - The mismatch, offset and leakage rows stay on extracted samples.
     - The mismatch bench in the sign-off, on the extracted cells.
     - The 30 samples ran on the extracted cells, and the leakage row is
       read from them (``make signoff`` on commit 2628659).
   * - 37
     - IIP2 at 1.83 and 1.84 GHz puts the product at 10 MHz, one period in
       100 ns, where a drift of the offset reads as a product (100 uV of
       drift reads as about +51 dBm), a fifth-order product shares the bin,
       and a mismatch-free run shows no floor at all.
     - serious
     - Tones at 1.83 and 1.85 GHz, so the product stands alone at 20 MHz with
       two periods in the window. A DC level and a ramp are fitted with the
       tones. The worst and the median sample of each channel are run again
       at -31 dBm a tone, where the product must fall 2:1, and at 5 ps steps
       with reltol 1e-5, where it must move less than 1 dB. The
       mismatch-free extracted tree gives the layout's own figure.
     - ``make iip2`` and ``tests/test_iip2.py`` (a known product with a ramp,
       the tones in both orders, a truncated window, which fails).
     - Slopes 1.89 and 1.95 (I worst and median), 1.83 and 1.97 (Q), moves
       at the finer step of +0.05 to -0.28 dB, all four accepted. Without
       mismatch +44.98 dBm (I) and +57.88 dBm (Q), extracted. ``make iip2``
       on the tree committed as 91b4ce5.
   * - 38
     - Flicker of the switches weighted by the average of the squared
       transfer over static states, which is right for white noise only:
       slow noise reaches the IF through the mean transfer, and the
       indirect term through the quad source capacitance, as large as the
       direct one, is in no static state.
     - serious
     - Each pair's flicker from the direct term 4I/(S T) and the indirect
       term 2 f_LO C_P of Darabi and Abidi, with I and S from the quad run,
       C_P from the quad source nets of the extracted core at the LO
       crossing, and each switch's gate-referred flicker from a .noise run
       of its extracted fingers at the crossing bias. The static states keep
       the switches' white noise.
     - The model bench at every corner, and ``tests/test_noise.py`` (the
       direct term against a shifted crossing, the indirect term against the
       charge of each crossing, the curve and its corners on known
       densities, a noise run without a role or a flicker part, which
       fails).
     - Direct 1.02 to 1.25 mS and indirect 0.87 to 1.25 mS over the corners,
       of the same size at each. C_P 240 to 347 fF. The 8 static states gave
       1.44e-17 V^2/Hz of switch flicker at 20 MHz at tt, near the direct
       term alone (1.35e-17) rather than 4 to 6 times above it, because they
       miss most of the crossing. With both terms, 5.53e-17 V^2/Hz, and the
       noise figure at 20 MHz moved from 5.73 to 6.66 dB at tt. Model bench
       on commit cd1d3c3.
   * - 39
     - A leakage fault made by a switch twice its partner's width moves its
       centroid and stops the layout script, which counts as no catch.
     - serious
     - One of the two units of the I quad's switch sw_i1 is strapped to
       the opposite LO bus, with the schematic patched to match, so LVS
       passes and every centroid stays. A nominal twin of the leakage row
       from the RF-off window of s11_transient at tt catches it.
     - Fault ``switch_unit_on_opposite_lo`` in the sign-off.
     - Caught by ``lo_leakage_typical`` at -44.06 dBm against -74.27 dBm
       (``make signoff`` on commit 2628659). The patched copy's layout
       script keeps every centroid, and its LVS passes.
   * - 40
     - The spurious requirement covers 1 to 12.75 GHz, so LO harmonics
       count. A 1.82 GHz tone projects 93 % onto 1.8 GHz in 10 ns and
       would be read as leakage. Compression referred to the port voltage
       misreads P1dB as the match moves. Committed Touchstone files go
       stale with nothing to check them.
     - minor
     - The leakage is the largest of 1 to 6 times the LO in one window.
       The extractor reads each component on both halves of its window
       and refuses one that moves. Compression is referred to half the
       source EMF. CI rewrites the Touchstone files and compares them.
     - ``tests/test_fft.py`` (known leakage and harmonics, an odd and a
       non-whole window, an RF tone in the window), ``tests/test_compression.py``,
       ``tests/test_touchstone.py`` and ``make touchstone-check``.
     - The extractor's tests pass, the RF tone at 1.82 GHz refused in both
       benches. At -30 dBm the gain referred to half the EMF is 17.04 dB at
       tt against 18.52 dB referred to the port. ``make
       touchstone-check`` against ``make signoff`` on commit 2628659: every
       corner within 0.0000 dB and 0.0000 deg. The model prints both noise
       corners at every corner: the IF side's at 5.75 to 6.48 MHz and the
       whole output's at 3.18 to 3.68 MHz (model bench on commit cd1d3c3).
   * - 41
     - A second-order product read from one two-tone run. On the
       mismatch-free schematic, which has no differential even-order
       product, the 20 MHz bin holds a component that flips with the RF
       source and does not move with the time step: it is odd in the RF,
       left by the settling under the window, and a fit of DC and a ramp
       does not remove it.
     - serious
     - Each IIP2 sample is a pair of runs on the same draw, the second with
       the RF reversed. The product is read from the even part and the tones
       from the odd part. The mismatch-free schematic's even part is printed
       as the floor, and a sample within 10 dB of it is printed as a bound.
     - ``make iip2`` and ``tests/test_iip2.py`` (a linear 20 MHz component
       0.23 % of the tone that the pair must cancel, a pair whose runs
       differ in length and a second run that is not reversed, both of
       which fail).
     - On the schematic the odd component is -68.0 dBV (I) against tones of
       -13.2 dBV, which one run would read as +29.9 dBm. The even part gives
       -137.5 dBV (I) and -128.0 dBV (Q), +99.3 and +89.8 dBm, the floor.
       Every extracted sample lies 29.3 dB or more above it. ``make iip2``
       on the tree committed as 91b4ce5.
   * - 42
     - Tried as a new user would, the README's ``make test`` stopped at
       "No module named pytest", because only ``.ci/run`` installed the
       Python packages.
     - minor
     - The Makefile makes the project's own environment in ``.venv`` on
       first use from ``requirements.txt``, and ``.ci/run`` calls the same
       (``make venv``).
     - ``make pytest`` on a fresh clone of commit dd34f71 with an empty
       HOME and no ``.venv``, and the clean-clone ``.ci/run``.
     - ``make pytest`` made ``.venv`` from ``requirements.txt`` and passed
       its 220 tests. ``.ci/run`` makes the same environment through ``make
       venv``.
   * - 43
     - The README promised a 300 ns wake-up after any sleep, and the
       datasheet's tt matching row gave an older circuit's sign-off.
     - minor
     - Each names its sleep or run.
     - ``make signoff`` on commit 2628659.
     - Stated.

Wake-up budget
--------------

Each net that must settle after ``en`` rises is charged from its own source,
first at that source's current (C dV / I) and then with its own time constant,
about 4.6 time constants to 1 %. The capacitances are estimates from the gate
areas and the capacitors drawn, before the runs.

.. list-table::
   :header-rows: 1

   * - Net
     - Charged C
     - Swing
     - Source
     - Slew
     - To 1 %
   * - ``vbn``: reference diode and mirror gates
     - 2.5 pF
     - 0 to 0.73 V
     - 100 uA
     - 18 ns
     - 27 ns
   * - LO buffer tail filters, behind 10 kohm
     - 1.7 pF each
     - 0 to 0.73 V
     - ``vbn``
     -
     - 105 ns
   * - ``vbp``: pfet mirror gates
     - 1.0 pF
     - 1.8 to 0.66 V
     - 100 uA
     - 11 ns
     - 45 ns
   * - ``vlo_rep``: slice switch gate
     - 0.05 pF
     - 0 to 1.1 V
     - 25 uA
     - 2 ns
     - 45 ns
   * - ``vgm``, held, closed loop
     - 1.8 pF
     - a few mV
     - 125 uA
     -
     - 45 ns
   * - ``vlo_in`` and the LO coupling nodes, held, behind 16 kohm
     - 1.8 pF and 4 x 1.5 pF
     - a droop of tens of mV
     - 100 uA
     -
     - 110 ns
   * - ``vbleed``
     - 7 pF
     - 1.0 to 0.74 V
     - 50 uA
     - 38 ns
     - 90 ns
   * - ``vlo_cm`` and the quad gates, behind 16 kohm
     - 1.8 pF and 4 x 1.1 pF
     - 0 to 1.1 V
     - 250 uA
     - 34 ns
     - 160 ns
   * - ``g_p``, ``g_n``, held behind the DC blocks
     - 100 pF
     - a kick of 0.5 mV
     - 10 kohm
     -
     - 1 us

``vlo_cm`` is the longest: the quad-gate coupling caps must swing 1.5 V
(from ``vdd`` on the LO buffer side and ground on the gate side in sleep), about
8.5 pC with ``vlo_cm``'s own cap, before the 18 ns time constant of the 16 kohm
bias resistors. The IF outputs follow it, because the quad gate level sets the
transconductor drains. Its resistors are highest and its threshold slowest at
ss, so the row runs there in CI. The held gates of the transconductors take a
kick of about 0.3 V of drain swing through Cgd when the quads turn on, which
returns through the 10 kohm gate bias with the DC block's time constant. It
moves the IF outputs by about 7 mV for each mV left, which is why the DC blocks
must be either small enough to return fast or large enough to take little
(see the failure note "DC blocks of 10 pF held the IF outputs off at 300 ns").

At ss on the extracted cells (sign-off run on commit 1c535a8, of the same
circuit as commit 872c1a7, whose sign-off gave the same 197.2 ns) the nets settled
to their bounds at: ``vbn`` 57 ns, ``vgm`` 45 ns, ``vbleed`` 87 ns, ``vlo_in``
102 ns, the LO coupling nodes 129 ns, the LO swing 157 ns, ``vlo_cm`` 191 ns and
the IF outputs 197 ns. ``g_p`` and ``g_n`` stayed within 0.6 mV throughout.

The nets keep their charge only while leakage leaves it. In sleep at ss and
ff_hot, ``g_p`` and ``vgm`` drift by about 0.08 mV a millisecond and ``vlo_in``
by up to 64 mV a millisecond (2 us sleep runs on the schematic, outside CI). After
a sleep long enough for every held net to reach its leakage level (a wake run
from the operating point with ``en`` low, schematic, ss), the LO coupling nodes
take 340 ns and the 100 pF DC blocks recharge through the 10 kohm gate bias with
a 1 us time constant. The IF outputs had not settled when that 1 us run ended:
they take several microseconds, past the 300 ns of the wake-up row, whose sleep
lasts 85 ns. The datasheet states both cases.

Matching, model against transistors
-----------------------------------

The model's imbalance and offset come from each device's sensitivity (one
threshold or resistance step on all fingers of the device, on the extracted
core) and the kit's own mismatch expressions for each finger. The transistor
figures are 3 sigma about the mean of fixed-seed mismatch transients on the
extracted core, with the LO buffer and the bias cell on their schematics, before
they were drawn: the sign-off's 30 samples at tt (commit 56dcbab) and
``make mismatch-corners`` (30 samples) at ss and ff_hot, summarised with
``python3 -m bqm.samples``, beside ``make mismatch-300`` at tt on the previous
core. ``make mismatch-corners`` ran with the windows 20 ns later than the
sign-off's present ones (offsets from 50 to 60 ns, gains from 70 to 170 ns). The image rejection is the one that the 3-sigma gain and phase errors
leave together, untrimmed.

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
     - transistors, 30 samples (sign-off on commit 56dcbab)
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
     - 0.192
     - 6.45
     - 6.49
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
     - 0.217
     - 6.50
     - 6.72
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
     - 0.122
     - 6.14
     - 5.97
     - not modelled
     - 

The model reads the imbalance 0.04 to 0.09 dB above the 30-sample figures and
the offset at 60 to 68 % of them (the model bench in the sign-off of the
clean-clone ``.ci/run`` of commit 8ce5217). It counts the loads, bleeds, followers and
sinks and the shift of each switch pair's LO crossings, and leaves out LO
self-mixing and the products of transconductor mismatch with switch mismatch,
so it reads low. Its figures are printed by the model bench without a row.

Crossings
---------

Extracted core for the conversion and s11 benches, schematic for the block
benches, from ``make -j4 crossings`` on this tree (the s11 bench joined the
target afterwards and was run with the same command). Gain is the lower of I
and Q. Headroom is the least Vds - Vdsat of the 24 signal-path devices. The
block_gm S11 is the schematic transconductors' with the drawn gate wiring as an
estimated load and without the gate resistance.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - Gain (dB)
     - Headroom (V)
     - I/Q phase (deg)
     - block_gm S11 (dB)
     - S11, extracted (dB)
     - LO at quad (V)
     - LO pair Vds min (V)
     - vlo_cm (V)
     - Static switch margin (V)
     - Static sink margin (V)
   * - ss_rc_low_hot
     - ss, res and cap low, 1.62 V, 85 C
     - 16.78
     - 0.121
     - 89.994
     - -9.7
     - -11.4
     - 0.683
     - 0.489
     - 1.059
     - 0.708
     - 0.339
   * - ss_rc_low_cold
     - ss, res and cap low, 1.62 V, -20 C
     - 17.45
     - 0.115
     - 89.988
     - -10.6
     - -12.3
     - 0.661
     - 0.532
     - 1.079
     - 0.772
     - 0.351
   * - ff_rc_high_hot
     - ff, res and cap high, 1.62 V, 85 C
     - 18.08
     - 0.149
     - 89.963
     - -8.7
     - -10.6
     - 0.820
     - 0.265
     - 1.086
     - 0.538
     - 0.272
   * - ff_rc_high_cold
     - ff, res and cap high, 1.98 V, -20 C
     - 20.76
     - 0.272
     - 89.966
     - -9.6
     - -11.4
     - 0.837
     - 0.555
     - 1.121
     - 0.933
     - 0.592
   * - tt_low_hot
     - tt, 1.62 V, 85 C
     - 17.77
     - 0.197
     - 89.984
     - -9.4
     - -11.2
     - 0.767
     - 0.353
     - 1.071
     - 0.622
     - 0.304
   * - tt_low_cold
     - tt, 1.62 V, -20 C
     - 18.67
     - 0.199
     - 89.978
     - -10.1
     - -12.0
     - 0.747
     - 0.388
     - 1.088
     - 0.689
     - 0.317


Every figure of every crossing run, as ``make crossings`` printed it:

.. code-block:: text

   block_bias ss_rc_low_hot: vgm_v=0.73406, vlo_cm_v=1.0594, vlo_in_v=1.0105, vbleed_v=0.64137,
      vrep_v=0.25391, slice_drain_v=0.23885, replica_pfet_margin_v=0.36177,
      gm_pfet_margin_v=0.6863, bias_ma=0.38106
   block_lo_buffer ss_rc_low_hot: first_rise=2.0007e-07, first_fall=2.0035e-07, last_fall=2.1979e-07,
      last_rise=2.1951e-07, duty_pct=50.004, lo_swing_v=0.68317,
      drain_swing_v=0.76216, gate_cm_v=1.05, offset_mv=-0.00033214,
      tail_ma=1.1478, cell_ma=1.1472, settle_mv=-0.00020318,
      tail_min_v=0.29213, drain_min_v=0.92132, pair_vds_min_v=0.48932,
      quad_source_v=0.34646, vbn_ripple_mv=0.34809
   block_gm ss_rc_low_hot: id_gm_ma=0.94691, vd_gm=0.25873, supply_ma=4.2687,
      s11_worst=-12.443..-9.6772, gm_load=8.8324e-16..39.036, vsteer=0..0.6
   block_quad ss_rc_low_hot: source_v=0.2582, load_cm_v=1.3037, steer_pct=99.999,
      steered_source_v=0.45371, switch_vds_v=0.85004, switch_margin_v=0.70815
   block_load ss_rc_low_hot: in_cm_v=1.2611, out_cm_v=0.47939, sink_margin_v=0.33862,
      follower_margin_v=1.0199, bleed_margin_v=0.23086, cell_ma=3.1683,
      zt_if_ohm=359.67, follower_db=-1.8029, if_droop_db=0.052094,
      lo_sum_rejection_db=40.397, lo_sum_cm_rejection_db=20.624
   conversion ss_rc_low_hot: gm_i_run_ma=0.99283, gm_q_run_ma=0.99276, switch_margin_v=0.65831,
      gm_margin_v=0.16034, follower_margin_v=0.92774, sink_margin_v=0.32491,
      bleed_margin_v=0.12068, headroom_v=0.12068, cg_i_db=16.781,
      cg_q_db=16.785, cg_min_db=16.781, supply_ma=8.6742, iq_phase_deg=89.994
   s11 ss_rc_low_hot: gm_i_op_ma=0.91582, gm_q_op_ma=0.91582, s11_db=-11.351, s11_1g8_db=-12.839
   block_bias ss_rc_low_cold: vgm_v=0.78657, vlo_cm_v=1.0785, vlo_in_v=1.016, vbleed_v=0.46547,
      vrep_v=0.22834, slice_drain_v=0.21503, replica_pfet_margin_v=0.37753,
      gm_pfet_margin_v=0.66869, bias_ma=0.36257
   block_lo_buffer ss_rc_low_cold: first_rise=2.0007e-07, first_fall=2.0034e-07, last_fall=2.1979e-07,
      last_rise=2.1951e-07, duty_pct=49.995, lo_swing_v=0.66083,
      drain_swing_v=0.73665, gate_cm_v=1.0501, offset_mv=-0.00036857,
      tail_ma=1.1358, cell_ma=1.1353, settle_mv=-0.00012168,
      tail_min_v=0.27314, drain_min_v=0.9524, pair_vds_min_v=0.53164,
      quad_source_v=0.3117, vbn_ripple_mv=0.33356
   block_gm ss_rc_low_cold: id_gm_ma=0.89412, vd_gm=0.23443, supply_ma=4.039,
      s11_worst=-13.169..-10.599, gm_load=3.9388e-16..43.843, vsteer=0..0.6
   block_quad ss_rc_low_cold: source_v=0.22999, load_cm_v=1.3123, steer_pct=100,
      steered_source_v=0.43469, switch_vds_v=0.87757, switch_margin_v=0.77249
   block_load ss_rc_low_cold: in_cm_v=1.2762, out_cm_v=0.45118, sink_margin_v=0.35086,
      follower_margin_v=1.0836, bleed_margin_v=0.23928, cell_ma=3.1557,
      zt_if_ohm=343.72, follower_db=-1.7471, if_droop_db=0.046361,
      lo_sum_rejection_db=38.896, lo_sum_cm_rejection_db=19.818
   conversion ss_rc_low_cold: gm_i_run_ma=0.95306, gm_q_run_ma=0.95298, switch_margin_v=0.73905,
      gm_margin_v=0.16457, follower_margin_v=0.97805, sink_margin_v=0.341,
      bleed_margin_v=0.11474, headroom_v=0.11474, cg_i_db=17.455,
      cg_q_db=17.459, cg_min_db=17.455, supply_ma=8.4506, iq_phase_deg=89.988
   s11 ss_rc_low_cold: gm_i_op_ma=0.85726, gm_q_op_ma=0.85726, s11_db=-12.329, s11_1g8_db=-13.807
   block_bias ff_rc_high_hot: vgm_v=0.67363, vlo_cm_v=1.0864, vlo_in_v=1.0422, vbleed_v=0.67508,
      vrep_v=0.34408, slice_drain_v=0.30743, replica_pfet_margin_v=0.33937,
      gm_pfet_margin_v=0.75087, bias_ma=0.3864
   block_lo_buffer ff_rc_high_hot: first_rise=2.0007e-07, first_fall=2.0035e-07, last_fall=2.198e-07,
      last_rise=2.1952e-07, duty_pct=50.004, lo_swing_v=0.82044,
      drain_swing_v=0.89294, gate_cm_v=1.0501, offset_mv=0.0065022,
      tail_ma=1.1532, cell_ma=1.1526, settle_mv=-0.0055897,
      tail_min_v=0.32784, drain_min_v=0.72066, pair_vds_min_v=0.2654,
      quad_source_v=0.44647, vbn_ripple_mv=0.2391
   block_gm ff_rc_high_hot: id_gm_ma=0.99455, vd_gm=0.33566, supply_ma=4.4646,
      s11_worst=-11.325..-8.7428, gm_load=2.5007e-15..32.42, vsteer=0..0.6
   block_quad ff_rc_high_hot: source_v=0.34641, load_cm_v=1.2024, steer_pct=100,
      steered_source_v=0.5432, switch_vds_v=0.65925, switch_margin_v=0.53798
   block_load ff_rc_high_hot: in_cm_v=1.1431, out_cm_v=0.40975, sink_margin_v=0.27211,
      follower_margin_v=1.0935, bleed_margin_v=0.35085, cell_ma=3.1531,
      zt_if_ohm=475.57, follower_db=-1.7821, if_droop_db=0.13708,
      lo_sum_rejection_db=46.006, lo_sum_cm_rejection_db=23.793
   conversion ff_rc_high_hot: gm_i_run_ma=1.219, gm_q_run_ma=1.2189, switch_margin_v=0.30922,
      gm_margin_v=0.22367, follower_margin_v=1.0902, sink_margin_v=0.14939,
      bleed_margin_v=0.34666, headroom_v=0.14939, cg_i_db=18.078,
      cg_q_db=18.087, cg_min_db=18.078, supply_ma=9.5697, iq_phase_deg=89.963
   s11 ff_rc_high_hot: gm_i_op_ma=1.042, gm_q_op_ma=1.042, s11_db=-10.565, s11_1g8_db=-11.722
   block_bias ff_rc_high_cold: vgm_v=0.7025, vlo_cm_v=1.1211, vlo_in_v=1.0737, vbleed_v=0.85357,
      vrep_v=0.34068, slice_drain_v=0.31036, replica_pfet_margin_v=0.69305,
      gm_pfet_margin_v=1.1103, bias_ma=0.39999
   block_lo_buffer ff_rc_high_cold: first_rise=2.0007e-07, first_fall=2.0035e-07, last_fall=2.1979e-07,
      last_rise=2.1951e-07, duty_pct=49.995, lo_swing_v=0.83729,
      drain_swing_v=0.90744, gate_cm_v=1.0501, offset_mv=0.0057522,
      tail_ma=1.1579, cell_ma=1.1574, settle_mv=-0.0053672,
      tail_min_v=0.36739, drain_min_v=1.0923, pair_vds_min_v=0.55488,
      quad_source_v=0.47737, vbn_ripple_mv=0.25386
   block_gm ff_rc_high_cold: id_gm_ma=1.0497, vd_gm=0.35023, supply_ma=4.6989,
      s11_worst=-13.226..-9.6148, gm_load=2.922e-15..44.2, vsteer=0..0.6
   block_quad ff_rc_high_cold: source_v=0.36109, load_cm_v=1.5822, steer_pct=100,
      steered_source_v=0.58747, switch_vds_v=0.99473, switch_margin_v=0.93292
   block_load ff_rc_high_cold: in_cm_v=1.5226, out_cm_v=0.69036, sink_margin_v=0.59242,
      follower_margin_v=1.2052, bleed_margin_v=0.35426, cell_ma=3.1906,
      zt_if_ohm=463.61, follower_db=-1.5559, if_droop_db=0.12135,
      lo_sum_rejection_db=44.313, lo_sum_cm_rejection_db=22.798
   conversion ff_rc_high_cold: gm_i_run_ma=1.3702, gm_q_run_ma=1.37, switch_margin_v=0.59364,
      gm_margin_v=0.27161, follower_margin_v=1.245, sink_margin_v=0.37573,
      bleed_margin_v=0.39858, headroom_v=0.27161, cg_i_db=20.763,
      cg_q_db=20.771, cg_min_db=20.763, supply_ma=10.273, iq_phase_deg=89.966
   s11 ff_rc_high_cold: gm_i_op_ma=1.1046, gm_q_op_ma=1.1046, s11_db=-11.445, s11_1g8_db=-13.213
   block_bias tt_low_hot: vgm_v=0.70561, vlo_cm_v=1.0708, vlo_in_v=1.0271, vbleed_v=0.65816,
      vrep_v=0.30003, slice_drain_v=0.27643, replica_pfet_margin_v=0.35269,
      gm_pfet_margin_v=0.71686, bias_ma=0.38368
   block_lo_buffer tt_low_hot: first_rise=2.0007e-07, first_fall=2.0035e-07, last_fall=2.1979e-07,
      last_rise=2.1952e-07, duty_pct=50.004, lo_swing_v=0.76659,
      drain_swing_v=0.84334, gate_cm_v=1.0501, offset_mv=0.0012047,
      tail_ma=1.1521, cell_ma=1.1516, settle_mv=-0.00098352,
      tail_min_v=0.31467, drain_min_v=0.80954, pair_vds_min_v=0.35343,
      quad_source_v=0.40297, vbn_ripple_mv=0.28644
   block_gm tt_low_hot: id_gm_ma=0.96128, vd_gm=0.3009, supply_ma=4.3288, s11_worst=-11.955..-9.4341,
      gm_load=1.6769e-14..36.636, vsteer=0..0.6
   block_quad tt_low_hot: source_v=0.3042, load_cm_v=1.2512, steer_pct=99.999,
      steered_source_v=0.49929, switch_vds_v=0.75194, switch_margin_v=0.62174
   block_load tt_low_hot: in_cm_v=1.2002, out_cm_v=0.44294, sink_margin_v=0.30376,
      follower_margin_v=1.0584, bleed_margin_v=0.29278, cell_ma=3.1607,
      zt_if_ohm=420.46, follower_db=-1.787, if_droop_db=0.087311,
      lo_sum_rejection_db=43.372, lo_sum_cm_rejection_db=22.348
   conversion tt_low_hot: gm_i_run_ma=1.0794, gm_q_run_ma=1.0793, switch_margin_v=0.49255,
      gm_margin_v=0.19731, follower_margin_v=0.9897, sink_margin_v=0.25098,
      bleed_margin_v=0.21077, headroom_v=0.19731, cg_i_db=17.77, cg_q_db=17.776,
      cg_min_db=17.77, supply_ma=9.0287, iq_phase_deg=89.984
   s11 tt_low_hot: gm_i_op_ma=0.96842, gm_q_op_ma=0.96842, s11_db=-11.243, s11_1g8_db=-12.54
   block_bias tt_low_cold: vgm_v=0.7549, vlo_cm_v=1.0878, vlo_in_v=1.0294, vbleed_v=0.48117,
      vrep_v=0.26967, slice_drain_v=0.25004, replica_pfet_margin_v=0.36992,
      gm_pfet_margin_v=0.70181, bias_ma=0.36507
   block_lo_buffer tt_low_cold: first_rise=2.0007e-07, first_fall=2.0035e-07, last_fall=2.1979e-07,
      last_rise=2.1951e-07, duty_pct=49.995, lo_swing_v=0.74698,
      drain_swing_v=0.82083, gate_cm_v=1.0501, offset_mv=0.00072529,
      tail_ma=1.1414, cell_ma=1.1409, settle_mv=-0.00075565,
      tail_min_v=0.30131, drain_min_v=0.84221, pair_vds_min_v=0.38803,
      quad_source_v=0.37182, vbn_ripple_mv=0.27913
   block_gm tt_low_cold: id_gm_ma=0.90726, vd_gm=0.27245, supply_ma=4.0941, s11_worst=-12.645..-10.148,
      gm_load=1.6531e-15..42.436, vsteer=0..0.6
   block_quad tt_low_cold: source_v=0.27057, load_cm_v=1.2609, steer_pct=100, steered_source_v=0.47936,
      switch_vds_v=0.78153, switch_margin_v=0.6886
   block_load tt_low_cold: in_cm_v=1.2176, out_cm_v=0.41643, sink_margin_v=0.31743,
      follower_margin_v=1.1199, bleed_margin_v=0.29857, cell_ma=3.1471,
      zt_if_ohm=401.56, follower_db=-1.7361, if_droop_db=0.078003,
      lo_sum_rejection_db=41.861, lo_sum_cm_rejection_db=21.58
   conversion tt_low_cold: gm_i_run_ma=1.0595, gm_q_run_ma=1.0594, switch_margin_v=0.56524,
      gm_margin_v=0.19909, follower_margin_v=1.0406, sink_margin_v=0.26084,
      bleed_margin_v=0.20504, headroom_v=0.19909, cg_i_db=18.67, cg_q_db=18.675,
      cg_min_db=18.67, supply_ma=8.884, iq_phase_deg=89.978
   s11 tt_low_cold: gm_i_op_ma=0.9143, gm_q_op_ma=0.9143, s11_db=-11.995, s11_1g8_db=-13.335
