Bias cell (bqm_bias)
====================

The bias cell turns the 100 uA reference current at ``vbn`` into the bias
voltages of the mixer: ``vgm`` for the transconductor gates, ``vlo_cm`` for the
quad gates, ``vlo_in`` for the LO buffer inputs and ``vbleed`` for the load
bleeds. An nfet mirror copies the reference diode into a pfet diode, and the
pfet mirror feeds the transconductor slice, the switch replica stacks and the
LO input diodes. When ``en`` is low, the power-down switches divert the
reference, pull the pfet mirror gate up and pull ``vlo_cm`` down, and the
switch XMSI opens the LO input diodes' path so that ``vlo_in`` keeps its
charge. XMSI takes its gate from the fast replica (``vlo_rep``, the gate of the
slice switch), so at wake-up the diodes sink no current before their pfet
sources it.

The schematic is ``spice/bqm_bias.spice``. The layout is drawn by
``layout/bqm_bias.py`` with the shared drawing helpers into
``build/gds/bqm_bias.gds`` (``make layout``).

======== ========= ====================================================
Port     Direction Function
======== ========= ====================================================
vdd      supply    1.8 V supply (1.62 V to 1.98 V)
vss      supply    ground
vbn      input     100 uA reference current, gate of every nfet mirror
en       input     high to run, low to sleep
vgm      output    transconductor gate bias
vlo_cm   output    quad gate common mode
vlo_in   output    LO buffer input common mode
vbleed   output    gate of the load bleeds
======== ========= ====================================================

Layout
------

.. image:: bqm_bias_layout.png
   :width: 60 %

The picture is written by ``make layout-png`` from the GDS of commit 872c1a7.

The devices are placed in rows stacked upward in one column, and the three
decoupling capacitors (XC1 to XC3, 30 um by 30 um) are placed over them on
met3 and met4. From the bottom, the rows hold:

#. the reference diode XM1 between its nfet mirrors XM2 and XM11
#. the reference diversion switch XMSD, the enable inverter's nfet XMEN_N and
   the replica gate switch XMSR, one row each
#. the transconductor slice XM10 beside the diode path switch XMSI
#. the replica resistors XR1A, XR1B, XR3, XR2A and XR2B, lying along x
#. the LO input diode XM9
#. the replica gate diode XM14 beside the switch XMSC
#. the switch replica XM7 beside the slice switch XM5
#. the pfet mirror, two rows
#. the enable inverter's pfet XMEN_P beside the mirror switch XMSP

Each replica stack (XM7 with XR1A and XR1B, XM14 with XR3, XM9 with XR2A and
XR2B) is placed between its pfet mirror and its resistors. The bleed reference
XM12, one 60 um pfet finger, stands in its own column beyond the right
channel, with a dummy and a tap column on each side of it.

Every net joins a met3 trunk in a channel on one side of the device column.
The bias nets and the replica nodes are on the left, ``en``, ``en_b``,
``vgx``, ``vlr`` and ``vbleed`` on the right, and ``vdd`` and ``vss`` on both.
Every port is labelled on its trunk. The internal nets ``vbp``, ``vrep`` and
``vgx`` are labelled too, so that a testbench can probe them even when the
layout no longer matches the schematic.

The cell is 65.80 um by 103.37 um, 6802 um2 (the LVS check gives
6801.7 um2).

Matching
--------

Each mirror is interleaved with its reference in units of one finger, with a
dummy finger at each end of every row. The script computes the centroid of
every device's gate area from the drawn shapes and stops if two centroids of
a group differ by more than 2.5 nm.

=========== ================================ ================================= ===================
Group       Devices (fingers)                Arrangement                       Centroid (um)
=========== ================================ ================================= ===================
nfet mirror XM1 (2), XM2 (2), XM11 (1),      one row, XM1 XM2 XM11 XM2 XM1     (0, 6.8950)
            12 um by 0.5 um
pfet mirror XM3 (8), XM4 (10), XM6 (20),     two rows of 24, the second the    (0, 90.7725)
            XM8 (8), XM13 (2),               first read backwards
            5 um by 0.5 um
=========== ================================ ================================= ===================

XM12 is not part of the pfet array, because its 60 um finger differs from the
5 um fingers of the others.

Checks
------

The sign-off configuration is ``signoff/bqm_bias.toml``. It includes the
locked block limits (kind analog, five corners) and holds ``vlo_in`` from the
block testbench to 0.96 V to 1.13 V at every corner on the extracted cell.
That window is the input range of the LO buffer pair (LO buffer note, section
"Bias input vlo_in"). Run it from the project root::

    make layout
    signoff run signoff/bqm_bias.toml

While you draw, ``signoff extract signoff/bqm_bias.toml bqm_bias`` runs the
extraction and the LVS match in a few seconds.

``signoff run signoff/bqm_bias.toml`` in ``make signoff`` on commit 872c1a7 gave SIGNOFF PASS.
KLayout's deck and Magic's rules found no DRC error, LVS matched, and the row
was met at every corner. The extracted figures of the block testbench
(``benches/blocks/bias.sp``) from that run are:

========================= ===== ===== ======= ===== ======
Figure                    tt    ss    ss_cold ff    ff_hot
========================= ===== ===== ======= ===== ======
vlo_in_v (V)              1.050 1.085 1.082   1.015 0.989
vgm_v (V)                 0.733 0.731 0.784   0.707 0.680
vlo_cm_v (V)              1.098 1.152 1.162   1.030 0.995
vbleed_v (V)              0.738 0.641 0.465   0.854 0.675
vrep_v (V)                0.296 0.335 0.302   0.257 0.260
slice_drain_v (V)         0.290 0.329 0.296   0.260 0.256
replica_pfet_margin_v (V) 0.521 0.269 0.293   0.785 0.432
gm_pfet_margin_v (V)      0.885 0.688 0.670   1.107 0.746
bias_ma (mA)              0.629 0.614 0.584   0.647 0.626
========================= ===== ===== ======= ===== ======

At tt the schematic gives the same figures to the printed digit
(``signoff sim signoff/bidquadmixer.toml block_bias --corner tt --schematic``
on the same commit). On commit ed7dfdc, before XMSI took its gate from
``vlo_rep``, the schematic differed from the extracted cell by at most 2.6 mV at
the other corners (``vlo_in`` by at most 0.54 mV); that comparison was not
repeated. The row keeps its least margin, 29 mV, at ff_hot.

The pfet margins are read from one-finger copies of XM6 and XM4 outside the
cell, which take the devices' terminal voltages, because the extracted cell
renumbers its devices.

Planted fault
-------------

=============== ================================================ =====================
Fault           Patch                                            Check that catches it
=============== ================================================ =====================
xmsd_gate_on_en the reference diversion switch XMSD gated from   LVS of bqm_bias
                ``en`` instead of ``en_b``, in the layout script
=============== ================================================ =====================

The switch then conducts whenever the cell is enabled and turns every mirror
off. The schematic with the same change gives ``vlo_in`` = 0.051 V at tt.
