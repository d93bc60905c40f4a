Verification
============

Every row of the specification is judged by ``signoff`` on the benches below,
at every corner, with the three drawn cells simulated from their extracted
layouts. Only SIGNOFF PASS is signed off. This page lists the benches, the
planted faults, the headroom probes with the crossings of the specification's
ranges, the block benches and the longer runs made outside CI.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - What it prints
   * - conversion
     - ``benches/conversion.sp``, then ``bqm.fft``
     - cg_i_db, cg_q_db, cg_min_db, supply_ma, iq_phase_deg, gm_i_run_ma, gm_q_run_ma, headroom_v and its margins by device class, at -30 dBm available or at the level that ``--at prf_dbm=...`` sets
   * - band_edge
     - ``benches/band_edge.sp``, then ``bqm.fft band_edge``
     - cg_i_db, cg_q_db, cg_min_db and iq_phase_deg at RF 1.90 GHz, LO 1.88 GHz, or at the frequencies that ``--at rf_hz=... --at lo_hz=...`` sets
   * - s11
     - ``benches/s11.sp``, .ac with the LO pins at DC
     - s11_db (worst over the band), s11_1g8_db, gm_i_op_ma, gm_q_op_ma, and the complex S11 over the band in s11.dat for the Touchstone files
   * - s11_transient
     - ``benches/s11_transient.sp``, then ``bqm.fft``
     - s11_db, s11_re and s11_im at 1.8 GHz with the LO running, and the LO leakage at the port with the RF off (lo_leakage_dbm, lo_leakage_lo_dbm, lo_leakage_harmonic, lo_leakage_cm_mv)
   * - mismatch
     - ``benches/mismatch.sp``, then ``bqm.fft``, one transient a sample
     - offset_i_mv, offset_q_mv, imbalance_db, cg_i_db, cg_q_db, iq_phase_deg, and the LO leakage at the port in the offset window, as s11_transient prints it
   * - sleep
     - ``benches/sleep.sp``, 11.1 ns transient from the operating point with en low, reference from its own source
     - sleep_ua (the current of vdd alone, averaged over 10 LO periods from 5.56 ns), if_sleep_v, ibias_v
   * - wake_up
     - ``benches/wake_up.sp``, then ``bqm.wake``
     - bias_settle_ns, lo_swing_settle_ns, if_settle_ns and wake_up_ns, the latest of the three, from en rising
   * - model
     - ``python3 -m bqm.model``, decks in ``benches/model/``
     - iip3_dbm, nf_dsb_db, cg_error_db, the model's and the transistors' gains by channel, the quad's conversion and node, each stage's intercept, offset and imbalance at 3 sigma, the noise figure at 10 kHz, 100 kHz and 1 MHz with its two corners (if_side_corner_khz, output_corner_khz) and the switch flicker terms, and the CPU seconds of its reference transient (reference_s) and of its own decks (model_s); the noise curve goes to noise_curve.csv in the run folder
   * - block_*
     - ``benches/blocks/*.sp``
     - one leaf cell each, with its next stage as load

The conversion transient settles for 60 ns and takes the gain over the next 100
ns, which holds 182 RF periods, 180 LO periods and 2 IF periods. RF is -30 dBm
available at 1.82 GHz, and the LO is 1.8 GHz. The band_edge transient has the
same settling and window, which holds 190 RF, 188 LO and 2 IF periods. The
mismatch transient reads the offsets with the RF port terminated from 30 to 40
ns (18 LO periods), turns the RF on at 40 ns and takes the gains from 50 to 150
ns. The s11_transient run reads the LO leakage at the port from 20 to 30 ns,
turns the RF on at 30 ns and takes S11 from 35 to 45 ns, after subtracting the
leakage.

The LO leakage is read with the RF source off, its EMF at zero, so the port
voltage drives the source's 100 ohm alone. The extractor takes the power
delivered into that 100 ohm at 1 to 6 times the LO (1.8 to 10.8 GHz, inside
the 1 to 12.75 GHz of the spurious-emission requirement) and prints the
largest as ``lo_leakage_dbm``, with the harmonic that gave it and the
common-mode voltage of the two pins at the LO frequency. It also reads each
component on both halves of the window and refuses one within 20 dB of the
largest that differs by more than 20 % between them, because a tone near the
LO is not stationary at the LO: the RF at 1.82 GHz projects about 93 % onto
1.8 GHz over 10 ns, and its phasors on the two halves differ by about 36
degrees. The window must therefore hold an even number of LO periods.

The sign-off transients take steps of at most 10 ps and solve with
KLU. Against 5 ps steps at tt, ss and ff_hot the 10 ps steps moved the gains by
0.01 dB, the headroom by 0.1 mV and the offsets by 0.01 mV, and KLU gave the
conversion bench's figures at tt to the last printed digit (one-off runs, not
kept). The model's states deck keeps the default solver, because KLU breaks
.noise. The two-tone transient keeps 5 ps steps.

``bqm/fft.py`` is the extractor behind these benches. It projects each tone
over a window of whole periods with the trapezoidal rule on the raw,
non-uniform time steps, and it fails on a missing, garbled or truncated file
and on a window that is not whole or is under-sampled. The band_edge extraction
takes the RF and LO frequencies as arguments and the IF as their difference.
Its tests are in ``tests/test_fft.py``, with their inputs in ``tests/cases/``.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Check that catches it
   * - quad_uncrossed
     - the second switch pair of each quad on the wrong outputs, in ``spice/bqm_quad.spice`` and ``layout/bqm_core.py`` together, with the GDS rebuilt
     - function_typical (the mixer stops converting)
   * - q_lo_on_i_pins
     - the Q LO buffer on the I LO pins, in ``spice/bqm.spice``
     - iq_quadrature_typical, the quadrature row at tt alone, so that the fault reruns one conversion transient
   * - q_quad_on_i_lo
     - the Q quad's gate straps on the I LO net, in ``layout/bqm_core.py``, with the GDS rebuilt
     - LVS of bqm_core
   * - replica_resistor_tenth
     - both vlo_cm replica resistors at a tenth of their length, in ``spice/bqm_bias.spice`` and ``layout/bqm_bias.py`` together, with the GDS rebuilt
     - model_agreement_slow, the agreement row at ss alone (vlo_cm falls from 1.152 V to 0.827 V at ss, the transistors' gain at ss falls from 18.80 dB to 17.34 dB, and the model, whose transconductor is linearised at a held drain, reads 0.82 dB above them)
   * - reference_not_diverted
     - the switch that diverts the reference in sleep left out, in ``spice/bqm_bias.spice`` and ``layout/bqm_bias.py`` together, with the GDS rebuilt
     - sleep_current_typical, the sleep row at tt alone, so that the fault reruns one short sleep transient (2.80 mA asleep under it, against 0.59 nA)
   * - lo_pair_drain_on_wrong_side
     - the drain stripes of the LO buffer's p-side pair transistor on the other drain bus, in ``layout/bqm_lo_buffer.py``
     - LVS of bqm_lo_buffer
   * - switch_unit_on_opposite_lo
     - one of the two units of the I quad's switch sw_i1 strapped to the loi_n gate bus, in ``layout/bqm_core.py``, with ``spice/bqm_quad.spice`` and ``spice/bqm_core.spice`` patched to match, so LVS passes and every centroid stays where it was
     - lo_leakage_typical, the leakage row at tt from s11_transient, so that the fault reruns one short transient rather than 30 samples (-44.06 dBm under it, against -74.27 dBm, ``signoff sim`` at tt on a patched copy)
   * - xmsd_gate_on_en
     - the reference diversion switch gated from en instead of en_b, in ``layout/bqm_bias.py``
     - LVS of bqm_bias

The bias-slice fault of the previous core (two thirds of the slice's fingers)
is no longer caught by any row: on this core the model's IIP3 at ss stays at
-9.34 dBm under it, above the -11 dBm limit (model bench on a patched copy).
Slices of half and of twice the fingers, and a reference diode of one or four
fingers, gave -9.22 to -4.19 dBm, so the replica resistor took its place. On
the rebuilt model the replica fault leaves the IIP3 at -7.73 dBm at ss, above
the -11 dBm limit, so it is judged on ``model_agreement_slow``, which reads
0.82 dB under it against its 0.5 dB limit (model bench at ss and block_bias at
ss on a patched copy of commit f51b264, with all three cells extracted).

Headroom and crossings
----------------------

The ``headroom`` row is taken from the conversion transient, with the LO
running and -30 dBm of RF, over the 100 ns gain window. A one-finger kit device
in the bench, outside the IP, copies the terminal voltages of each switch,
transconductor, follower, sink and bleed of both channels through controlled
sources, so it runs at that device's current density and its Vdsat is the
device's. Only the core's named nets and ports are read, which survive
extraction. The switch and transconductor probes read the core side of the gate
resistors (``g_p``, ``loi_p`` and their kin), so they see each device's own
gate. The row holds the least Vds - Vdsat of all 24 devices to 0.1 V at every
corner.

With the three cells extracted the least margin is 0.127 V (ss_rc_low_hot,
``make signoff`` on commit 2628659). The crossings of the specification's
ranges that no locked corner holds were run with ``make -j8 crossings`` on
commit 872c1a7 (8 runs side by side): the conversion and s11 benches on the
extracted cells, the bias and LO buffer benches on their extracted layouts, and
the transconductor, quad and load benches on their schematics. The bias and LO
buffer benches were also run on their schematics at every crossing (``signoff
sim benches/crossings.toml BENCH --corner CROSSING --schematic``), where
``vlo_in`` stays between 1.022 V and 1.079 V and the LO swing at the quad gates
between 0.708 V and 0.917 V. Every block works and every row holds there. The
static switch and sink margins are from the quad and load block benches, the
headroom from the conversion transient. The block_gm S11 comes from the
schematic transconductors with the drawn gate wiring as an estimated load and
without the gate resistance, so it reads 1 to 2 dB worse than the extracted S11
beside it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - Gain (dB)
     - Headroom (V)
     - I/Q phase (deg)
     - block_gm S11 (dB)
     - S11, extracted (dB)
     - LO at quad, extracted (V)
     - LO pair Vds min, extracted (V)
     - vlo_cm, extracted (V)
     - vlo_in, extracted (V)
     - Static switch margin (V)
     - Static sink margin (V)
   * - ss_rc_low_hot
     - ss, res and cap low, 1.62 V, 85 C
     - 16.86
     - 0.127
     - 89.984
     - -9.7
     - -11.4
     - 0.675
     - 0.502
     - 1.060
     - 1.023
     - 0.708
     - 0.339
   * - ss_rc_low_cold
     - ss, res and cap low, 1.62 V, -20 C
     - 17.56
     - 0.123
     - 89.990
     - -10.7
     - -12.4
     - 0.653
     - 0.545
     - 1.079
     - 1.026
     - 0.772
     - 0.351
   * - ff_rc_high_hot
     - ff, res and cap high, 1.62 V, 85 C
     - 17.99
     - 0.184
     - 89.966
     - -8.6
     - -10.4
     - 0.809
     - 0.272
     - 1.086
     - 1.051
     - 0.538
     - 0.272
   * - ff_rc_high_cold
     - ff, res and cap high, 1.98 V, -20 C
     - 20.62
     - 0.282
     - 89.966
     - -9.4
     - -11.3
     - 0.829
     - 0.561
     - 1.120
     - 1.078
     - 0.933
     - 0.592
   * - tt_low_hot
     - tt, 1.62 V, 85 C
     - 17.72
     - 0.199
     - 89.981
     - -9.4
     - -11.2
     - 0.757
     - 0.364
     - 1.071
     - 1.037
     - 0.622
     - 0.304
   * - tt_low_cold
     - tt, 1.62 V, -20 C
     - 18.65
     - 0.197
     - 89.982
     - -10.1
     - -11.9
     - 0.738
     - 0.398
     - 1.088
     - 1.037
     - 0.689
     - 0.317

Blocks
------

Each leaf cell has a bench of its own in ``benches/blocks/``, loaded by its
next stage. The figures below come from the schematic at tt on commit 872c1a7:
``make blocks`` (``signoff sim signoff/bidquadmixer.toml BENCH --corner tt``)
for the transconductor, quad and load, and the same with ``--schematic`` for
the bias cell and the LO buffer, which the configuration otherwise takes from
their extracted layouts. The load, LO buffer and bias notes in ``doc/`` give
them at every corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Bench
     - Figures at tt
   * - bqm_bias
     - block_bias
     - vgm 0.733 V, vlo_cm 1.098 V, vlo_in 1.050 V, vbleed 0.738 V, replica source 0.296 V, 0.63 mA besides the reference
   * - bqm_lo_buffer
     - block_lo_buffer
     - 0.828 V differential peak at the quad gates on the schematic without wire loads and 0.753 V extracted, duty cycle 50.00 %, tail 1.15 mA
   * - bqm_gm
     - block_gm
     - 0.963 mA a device, drain at 0.306 V, 40.5 mS steered at 0.6 V, S11 -9.9 dB balanced and -12.4 dB steered (with the drawn gate wiring as a load, without the gate resistance)
   * - bqm_quad
     - block_quad
     - source at 0.309 V balanced and 0.513 V steered, 100 % steering at 0.6 V, switch 0.82 V above Vdsat
   * - bqm_load
     - block_load
     - 413 ohm transimpedance at 20 MHz, follower -1.67 dB, LO sum rejected by 42.5 dB differential and 21.7 dB common mode, sink 0.47 V and bleed 0.29 V above Vdsat

The transconductor devices are 240 um by 0.15 um in 48 fingers of 5 um, each
with its own 1.5 nH source coil, behind an 8.2 nH gate coil a side. The bias
cell sets their gate from a 6-finger slice of the same fingers at the same
density, with a switch finger stacked on the slice drain and gated from vlo_cm,
so the slice drain sits where the quad holds the transconductor drain. The quad
gate common mode vlo_cm comes from a 10 um switch finger at the quad's balanced
density over 2.4 kohm, which holds the transconductor drain near 0.3 V. Every
mirror keeps the finger width of its reference, because the kit's models move
the current by several percent between 5 um and 10 um fingers. The bleed
reference is one 60 um pfet finger at 50 uA, so each 50 um bleed finger carries
42 uA.

Longer runs
-----------

These runs are made by hand, outside CI, and recorded in the datasheet and the
block notes with the commit they ran on. Each ``signoff sim`` run has its own
folder under ``build/``, so the targets can run side by side with ``make -j``.

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
   * - ``make -j8 crossings``
     - each block bench and the conversion and s11 benches at the crossings of the specification's ranges, from ``benches/crossings.toml``
   * - ``make -j3 band``, then ``make band-plot``
     - the band_edge bench from 1.70 to 1.90 GHz with the LO 20 MHz below, at every corner
   * - ``make -j3 compression``, then ``make compression-plot``
     - the conversion bench at -30 to -5 dBm available at every corner, and the input P1dB of each corner from ``bqm/compression.py``
   * - ``make -j3 touchstone``, then ``make smith-plot``
     - the s11 bench at every corner, written as ``doc/touchstone/bqm_rf_CORNER.s1p`` by ``bqm/touchstone.py``, and the Smith chart
   * - ``make pad-cap``
     - the s11 bench with a capacitance from each RF pin to ground (``benches/s11_pad.sp``), swept at ff_hot and tt, then the gate coil swept with 150 fF a pin
   * - ``make mismatch-300``, ``make -j2 mismatch-corners``
     - 300 mismatch samples at tt, and 30 at ss and ff_hot
   * - ``make two-tone``
     - the two-tone transient at tt and ss, from ``benches/cross_checks.toml``
   * - ``make iip2``
     - the iip2 bench (``benches/iip2.sp``, from ``benches/cross_checks.toml``) on the 30 sign-off mismatch samples at tt and without mismatch, on the extracted cells and on the schematic, then the worst and the median sample of each channel again at -31 dBm a tone and at 5 ps steps with reltol 1e-5 (``bqm/iip2.py``)
   * - ``make -j6 wake-up``
     - the wake_up bench at every corner, where CI runs ss alone
   * - ``make load-offset-300``
     - the load's offset over 300 samples
   * - ``make ledger``
     - the CPU ledger of the README, each bench alone at tt, one after another, with nothing else on the machine
   * - ``make plots``
     - the datasheet's plots from the last ``make signoff``
