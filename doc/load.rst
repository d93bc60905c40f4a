Quad load and IF follower (bqm_load)
====================================

Design
------

The cell turns the output currents of the switching quad into the IF voltage
and buffers it for the baseband. Each quad output is pulled up to ``vdd`` by a
``res_high_po`` load of about 520 ohm. A pfet bleed beside each load carries
0.33 mA of the quad current past the resistor, so the load drop, and with it
the follower and sink headroom, no longer scales with the full quad current.
A MIM capacitor across the two load nodes filters the differential LO-sum
product at 3.6 GHz, and one MIM capacitor from each load node to ``vdd``
filters its common-mode part. Two nfet source followers drive the IF outputs,
each biased by a 0.5 mA sink mirrored from the shared ``vbn`` reference.

The cell is written by hand in ``spice/bqm_load.spice``. It is drawn as part
of ``bqm_core``.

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
     - Quad output nodes, 1.0 mA DC each (about 1.2 mA with the LO running)
   * - ``out_p``, ``out_n``
     - output
     - IF outputs, for a 10 kohm and 1 pF differential load
   * - ``vbn``
     - bias
     - Gate of the shared 100 uA reference diode (12 um fingers at 50 uA)
   * - ``vbleed``
     - bias
     - Gate of the bleed reference, a 60 um pfet at 50 uA

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Loads
     - Two ``res_high_po`` segments in parallel a side, w = 10 um,
       l = 30.6 um
     - Wide segments hold the mismatch near 0.1 % a load
   * - Bleeds
     - ``pfet_01v8``, w = 400 um, l = 0.5 um, 8 fingers of 50 um
     - 0.33 mA at 0.83 uA/um, where Vdsat stays near 0.15 V, so the bleed
       keeps saturation on the load node's IF swing and ripple
   * - Differential LO-sum filter
     - ``cap_mim_m3_1``, 18 um by 18 um (0.66 pF)
     - Differential pole near 230 MHz, well clear of the 20 MHz IF
   * - Common-mode LO-sum filter
     - ``cap_mim_m3_1``, 16 um by 16 um (0.52 pF), one a side to ``vdd``
     - Rejects the quad's common-mode ripple at twice the LO
   * - Followers
     - ``nfet_01v8``, w = 180 um, l = 0.5 um, 12 fingers of 15 um
     - Low overdrive, so the sinks stay in saturation at ss
   * - Sinks
     - ``nfet_01v8``, w = 120 um, l = 0.5 um, 10 fingers of 12 um
     - 0.5 mA at the reference diode's own finger and density

The body of every nfet is at ``vss``, so the follower threshold carries the
body effect. Every mirror keeps the finger width of its reference, because the
kit's models move the current by several percent between 5 um and 10 um
fingers at equal density.

Results by corner
-----------------

Every figure below comes from the schematic, from the testbench
``benches/blocks/load.sp`` run with ``make block_load CORNER=...``
(``signoff sim signoff/bidquadmixer.toml block_load --corner CORNER``). The
testbench feeds each input with 1.1 mA DC from an ideal current source, adds a
differential AC current, makes ``vbn`` and ``vbleed`` from ideal 100 uA and
50 uA sources into copies of the bias cell's reference devices, and loads the outputs with
10 kohm (``res_high_po``) and 1 pF (``cap_mim_m3_1``) differential.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
   * - Input common mode, ``in_cm_v`` (V)
     - 1.391
     - 1.145
     - 1.165
     - 1.635
     - 1.260
   * - Output common mode, ``out_cm_v`` (V)
     - 0.583
     - 0.382
     - 0.358
     - 0.786
     - 0.507
   * - Sink Vds minus Vdsat, ``sink_margin_v`` (V)
     - 0.466
     - 0.242
     - 0.258
     - 0.688
     - 0.370
   * - Bleed Vds minus Vdsat, ``bleed_margin_v`` (V)
     - 0.294
     - 0.347
     - 0.351
     - 0.242
     - 0.234
   * - Transimpedance at 20 MHz, ``zt_if_ohm`` (ohm)
     - 413
     - 474
     - 452
     - 351
     - 361
   * - Follower gain at 20 MHz, ``follower_db`` (dB)
     - -1.67
     - -1.81
     - -1.77
     - -1.56
     - -1.78
   * - Differential LO-sum rejection at 3.6 GHz (dB)
     - 42.5
     - 46.2
     - 44.7
     - 38.5
     - 40.2
   * - Common-mode LO-sum rejection at 3.6 GHz (dB)
     - 21.7
     - 24.5
     - 23.6
     - 19.0
     - 19.9

The transimpedance is the differential output voltage over the differential
input current. The LO-sum rejection figures compare 3.6 GHz with 20 MHz in the
same mode. The static margins above are larger than the running ones, which
the conversion bench measures with the LO on and the IF swinging (the
``headroom`` row).

Offset
------

The offset testbench ``benches/blocks/load_offset.sp`` solves the operating
point of the same circuit with 1.1 mA into each input and prints the
differential output offset ``offset_mv`` and the load-node offset
``input_offset_mv``. The result below comes from the schematic, from
``make load-offset-300`` (300 fixed-seed mismatch samples at tt, with the 60 um
bleed reference). The mean and sigma were computed from the 300 run logs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean (mV)
     - Sigma (mV)
     - 3 sigma (mV)
     - Range (mV)
   * - ``offset_mv``
     - -0.04
     - 1.35
     - 4.06
     - -4.72 to 3.45
   * - ``input_offset_mv``
     - -0.06
     - 1.45
     - 4.36
     - -4.54 to 3.64

The bleeds now set most of the cell's offset, because their current mismatch
flows straight into the loads. Before the bleed was added the same run gave
0.90 mV of sigma. The cell still sits well inside its 11.6 mV share of the
offset budget at 3 sigma.
