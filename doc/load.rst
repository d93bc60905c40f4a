Quad load and IF follower (bqm_load)
====================================

Design
------

The cell turns the output currents of the switching quad into the IF voltage
and buffers it for the baseband. Each quad output is pulled up to ``vdd`` by a
``res_high_po`` load of about 450 ohm. A MIM capacitor across the two load
nodes filters the LO-sum product at 3.6 GHz. Two nfet source followers drive
the IF outputs, and each follower is biased by a 0.5 mA sink mirrored from the
shared ``vbn`` reference.

The cell is written by hand in ``spice/bqm_load.spice``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground
   * - ``in_p``, ``in_n``
     - input
     - Quad output nodes, 1.0 mA DC each (about 1.1 mA with the LO running)
   * - ``out_p``, ``out_n``
     - output
     - IF outputs, for a 10 kohm and 1 pF differential load
   * - ``vbn``
     - bias
     - Gate of the shared 100 uA reference diode (24 um by 0.5 um, 4 fingers)

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Loads
     - Two ``res_high_po`` segments in parallel a side, w = 10 um,
       l = 26.4 um (449 ohm a side at tt)
     - Wide segments hold the mismatch near 0.1 % a load
   * - LO-sum filter
     - ``cap_mim_m3_1``, 18 um by 18 um (0.66 pF), differential
     - Differential pole near 270 MHz, well clear of the 20 MHz IF
   * - Followers
     - ``nfet_01v8``, w = 180 um, l = 0.5 um, 30 fingers of 6 um
     - Low overdrive, so the sinks stay in saturation at ss
   * - Sinks
     - ``nfet_01v8``, w = 120 um, l = 0.5 um, 20 fingers of 6 um
     - 0.5 mA at 25 uA a finger from the shared reference
   * - Wire loads
     - 10 fF on each of ``in_p``, ``in_n``, ``out_p``, ``out_n``
     - Routing estimate until the core is drawn

The wire loads are plain capacitors named ``cw_*`` at the end of the
subcircuit. Remove them once the extracted layout replaces the schematic.

The follower width is set by headroom, not by matching. At ss (1.62 V, 85 C,
high resistance) the load reads 527 ohm, so the follower gates sit near 1.04 V
and every millivolt of follower overdrive comes out of the sink's drain
voltage. The body of every nfet is at ``vss``, so the follower threshold also
carries the body effect.

Results by corner
-----------------

Every figure below comes from the schematic, from the testbench
``benches/blocks/load.sp`` run with
``signoff sim signoff/bidquadmixer.toml block_load --corner CORNER``.
The testbench feeds each input with 1.1 mA DC from an ideal current source,
adds a differential AC current, makes ``vbn`` from an ideal 100 uA source into
the reference diode, and loads the outputs with 10 kohm (``res_high_po``) and
1 pF (``cap_mim_m3_1``) differential.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - Input common mode, ``in_cm_v`` (V)
     - 1.306
     - 1.040
     - 1.070
     - 1.566
   * - Output common mode, ``out_cm_v`` (V)
     - 0.509
     - 0.294
     - 0.276
     - 0.726
   * - Sink Vds minus Vdsat, ``sink_margin_v`` (V)
     - 0.391
     - 0.152
     - 0.175
     - 0.627
   * - Follower Vds minus Vdsat, ``follower_margin_v`` (V)
     - 1.190
     - 1.208
     - 1.260
     - 1.169
   * - Transimpedance at 20 MHz, ``zt_if_ohm`` (ohm)
     - 368
     - 422
     - 403
     - 313
   * - Follower gain at 20 MHz, ``follower_db`` (dB)
     - -1.70
     - -1.89
     - -1.84
     - -1.58
   * - IF droop, 1 MHz to 20 MHz, ``if_droop_db`` (dB)
     - 0.031
     - 0.055
     - 0.048
     - 0.017
   * - Differential LO-sum rejection at 3.6 GHz, ``lo_sum_rejection_db`` (dB)
     - 38.9
     - 42.7
     - 41.2
     - 35.0
   * - Common-mode LO-sum rejection at 3.6 GHz, ``lo_sum_cm_rejection_db`` (dB)
     - 10.3
     - 13.1
     - 12.1
     - 7.9
   * - Supply current, ``cell_ma`` (mA)
     - 3.170
     - 3.134
     - 3.123
     - 3.195

The transimpedance is the differential output voltage over the differential
input current, taken as the difference of the two input currents. The LO-sum
rejection figures compare 3.6 GHz with 20 MHz in the same mode. The supply
current is measured at the cell's ``vdd`` pin, so it includes the 2.2 mA that
the quad draws through the loads. The rest is the two sinks, which carry
0.485 mA each at tt and 0.461 mA at ss_cold.

The sinks and followers stay in saturation at all four corners. The tightest
case is ss, where the sink has 0.29 V across it and 0.15 V above Vdsat.

Offset
------

The offset testbench ``benches/blocks/load_offset.sp`` solves the operating
point of the same circuit with 1.1 mA into each input and prints the
differential output offset ``offset_mv`` and the load-node offset
``input_offset_mv``. The following result comes from the schematic, from
``signoff sim signoff/bidquadmixer.toml block_load_offset --corner tt
--samples 300``, a mismatch Monte Carlo with fixed seeds. The mean and sigma
were computed from the 300 run logs under
``build/signoff/bidquadmixer.sim.block_load_offset/``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean (mV)
     - Sigma (mV)
     - 3 sigma (mV)
     - Range (mV)
   * - ``offset_mv``
     - 0.08
     - 0.895
     - 2.68
     - -2.91 to 2.16
   * - ``input_offset_mv``
     - 0.04
     - 0.721
     - 2.16
     - -1.96 to 2.15

The block's offset budget is 5 mV from the loads, 10 mV from the followers
and 3 mV from the sinks, 11.6 mV RSS at 3 sigma. The cell meets it with a
3 sigma offset of 2.68 mV.

The contributions below were computed by hand from the kit's mismatch
coefficients and checked against the Monte Carlo. The kit varies the
``res_high_po`` body by 2.06 % over sqrt(w l) and its head by 6.3 % over
sqrt(w), and the ``nfet_01v8`` threshold by 3.356 mV over sqrt(w l) with small
geometry factors. It varies nothing else in these devices. Two small-signal
factors at tt convert device mismatch to output offset. The follower gain of
0.822 is ``follower_db`` from ``block_load`` at tt. The 106 ohm from a current
injected at one output to the differential output, and the sink gm/Id of
13.8 /V, come from a separate operating-point run of the same schematic with
the tt models, a one-off deck that is not kept in the repository.

.. list-table:: Offset contributions at tt, 3 sigma
   :header-rows: 1

   * - Source
     - Device sigma
     - Output (mV)
     - Budget (mV)
   * - Loads
     - 0.101 % a load
     - 1.75
     - 5
   * - Followers
     - 0.383 mV threshold
     - 1.34
     - 10
   * - Sinks
     - 0.469 mV threshold, 13.8 /V gm/Id
     - 1.41
     - 3
   * - RSS
     -
     - 2.61
     - 11.6

The hand RSS is within 3 % of the Monte Carlo sigma, which is inside the
sampling error of 300 runs. The load term also matches the Monte Carlo
``input_offset_mv`` sigma (0.709 mV computed, 0.721 mV simulated).

Design iterations
-----------------

.. list-table::
   :header-rows: 1

   * - Version
     - Change
     - Result
   * - 1
     - Followers 60 um wide, 12 fingers, loads l = 27.1 um
     - Sink margin 0.063 V at ss and 0.099 V at ss_cold (``block_load``,
       schematic), too little headroom. No Monte Carlo was run.
   * - 2
     - Followers widened to 180 um, 30 fingers
     - Sink margin 0.140 V at ss. ``block_load_offset`` at tt with 300
       samples gave a sigma of 0.898 mV (2.69 mV at 3 sigma).
   * - 3
     - Loads shortened to l = 26.4 um to bring the tt load from 461 ohm to
       449 ohm, IF load trimmed to 10 kohm and 1 pF
     - The figures in this document.

Limitations
-----------

The filter capacitor sits across the load nodes, so it rejects only the
differential LO-sum product. A common-mode 3.6 GHz ripple from the quad reaches
the outputs attenuated by only 8 dB to 13 dB, set by parasitic capacitance.
If the quad produces a large common-mode ripple, split the filter into two
capacitors to ``vss``. Note that each capacitor to ground needs twice the value
of the differential one for the same differential pole, so the total area grows
fourfold.

The testbench models the quad as an ideal current source, so its output
capacitance is not included. That capacitance lowers the filter pole. The IF
droop of 0.055 dB at ss leaves room for it.

In layout, the MIM bottom plate will load one side more than the other. Split
the filter into two half-size capacitors with opposite orientation to keep the
load nodes balanced.

The sinks run at 0.28 V to 0.29 V drain voltage at ss and ss_cold, against
0.73 V to 0.77 V on the reference diode. Their current is therefore 6.6 % (ss)
and 7.7 % (ss_cold) below the 0.5 mA target, as derived from ``cell_ma``.
