LO buffer
=========

The LO buffer (``bqm_lo_buffer``) turns the 1.8 GHz LO from the pins into the
gate drive of one switching quad. It is a resistively loaded nfet differential
pair that is hard-switched by the LO. The LO is AC-coupled onto the pair gates,
which are biased from ``vlo_in``. A 1.2 mA tail is mirrored from ``vbn``. The
drains are AC-coupled to the quad gates, which are biased from ``vlo_cm``.
Because both sides of the cell are AC-coupled, the DC level of the LO source and
the drain level of the pair have no effect on the quad bias. Each channel (I and
Q) has its own buffer.

Ports
-----

======== ========= ==========================================================
Port     Direction Function
======== ========= ==========================================================
vdd      supply    1.8 V supply (1.62 V to 1.98 V)
vss      supply    ground
lo_p     input     LO input, positive side, any DC level
lo_n     input     LO input, negative side, any DC level
out_p    output    drive for two quad switch gates, positive side
out_n    output    drive for two quad switch gates, negative side
vbn      bias      gate and drain of the 100 uA reference diode in the bias cell
vlo_in   bias      common-mode level of the pair gates, 1.05 V
vlo_cm   bias      common-mode level of the quad gates, 1.0 V to 1.1 V
in_p     output    coupling node of XCIN_P and XRIN_P, to gate_p through bqm_lo_gate_res
in_n     output    coupling node of XCIN_N and XRIN_N, to gate_n through bqm_lo_gate_res
gate_p   input     gate of XMP, from in_p through bqm_lo_gate_res
gate_n   input     gate of XMN, from in_n through bqm_lo_gate_res
======== ========= ==========================================================

None of the bias inputs carries DC current into the cell. The coupling node and
the pair gate of each side are separate ports, and are not joined inside the
cell. The level above must join them through ``bqm_lo_gate_res``, which holds
the gate resistance of the drawn pair fingers (see Layout).

Devices
-------

Resistor and capacitor values were read from the kit models at 1 MHz and DC
(tt, ss at 85 C with high resistance and capacitance, ff at -20 C with low
resistance and capacitance).

=============== ====================================== ================== ====================================================
Device          Size                                   Value (tt/ss/ff)   Reason
=============== ====================================== ================== ====================================================
XCIN_P, XCIN_N  cap_mim_m3_1, 27 um by 27 um           1.47/1.66/1.30 pF  high-pass corner near 6 MHz with XRIN
XRIN_P, XRIN_N  res_high_po, w=0.35 l=16               16.9/19.2/14.6 k   light load on the LO pins
XMP, XMN        nfet_01v8, w=20 l=0.15 nf=4            5 um fingers       short channel for speed, fingers wide enough to match
XMTAIL          nfet_01v8, w=288 l=0.5 nf=24           12 times vbn       24 mirror fingers of 12 um by 0.5 um at 50 uA
XRVBN, XCVBN    res_high_po w=0.35 l=10, MIM 16 by 16  10.9 k, 0.52 pF    keeps the tail kick off the shared vbn
XRL_*           res_high_po, w=1 l=3.2, two per side   710/818/605 ohm    0.82 V steps at tt, pair saturated at ss
XCOUT_P, _N     cap_mim_m3_1, 22 um by 22 um           0.98/1.10/0.87 pF  about ten times the quad gate load
XROUT_P, _N     res_high_po, w=0.35 l=16               16.9/19.2/14.6 k   high-pass corner near 10 MHz, negligible drain load
=============== ====================================== ================== ====================================================

The pair uses L = 0.15 um rather than the 0.5 um used for the other matched
nfets of the mixer. The pair is hard-switched with 60 ps LO edges, so its
threshold mismatch shifts the crossing time only slightly, and the shorter
channel keeps the drain capacitance low.

The output swing is set mainly by the load resistance, because the pair switches
the full tail current. In trial runs, widening the pair or enlarging the output
capacitors gained little, while the swing rose nearly in proportion to the load.
At tt the differential fundamental is 0.84 V peak at the drains and 0.76 V at
the quad gates, which implies about 0.1 pF of quad gate and wire load behind
each 1 pF output capacitor. A larger load raises the swing at every corner but
pushes the pair toward triode at ss, where the resistance is highest and the
supply lowest. At 710 ohm the on-side drain-source voltage stays above 0.3 V at
ss (``pair_vds_min_v``). A DC operating point of one pair transistor at 1.2 mA
in the ss corner gives a saturation voltage of 0.21 V.

The tail node moves at twice the LO rate, and ``vbn`` is shared with the other
mirrors of the mixer. With the tail gate tied straight to ``vbn``, the
gate-drain capacitance of the tail puts 12 mV to 15 mV peak to peak of that
ripple on ``vbn`` (the same testbench with XRVBN and XCVBN left out). The RC
formed by XRVBN and XCVBN is placed in front of the tail gate to avoid this. The
residual ripple on ``vbn`` is 0.23 mV to 0.37 mV peak to peak.

Before the cell was drawn, its wire loads were estimated at 0.1 fF per um of
minimum metal1 and placed in the subcircuit as ``cw_*`` capacitors (15 fF on
each output). They were removed when the cell was drawn, because the extraction
now supplies them. The wiring from the outputs to the quads lies outside the
cell and stays estimated at the top level.

Bias input vlo_in
-----------------

The pair wants ``vlo_in`` = 1.05 V at every corner. Two limits bound it. The
lower one keeps at least 0.2 V across the tail mirror at the LO crossings, when
the tail node is lowest. The upper one keeps at least 0.25 V across the on-side
pair transistor at its low output. The swing changes by less than 3 % over the
window.

======== ================================ ================================
Corner   Lowest vlo_in (tail >= 0.2 V)    Highest vlo_in (pair >= 0.25 V)
======== ================================ ================================
tt       below 0.95 V                     above 1.15 V
ss       below 0.95 V                     1.13 V
ss_cold  0.96 V                           above 1.15 V
ff       below 0.95 V                     above 1.15 V
======== ================================ ================================

The common window is 0.96 V to 1.13 V, so the bias cell must hold ``vlo_in``
within 1.05 V +/- 80 mV over the corners. These limits come from the schematic
with the sweep
``signoff sim signoff/bidquadmixer.toml block_lo_buffer --corner tt,ss,ss_cold,ff --at vlo_in_bias=0.95,1.0,1.1,1.15``
(limits interpolated between the swept points).

Testbench
---------

The testbench ``benches/blocks/lo_buffer.sp`` (bench ``block_lo_buffer``) drives
the buffer with a 0.9 V differential peak trapezoid at 1.8 GHz with 60 ps edges
from 50 ohm on each side. Each output drives two quad switches
(``nfet_01v8 w=40 l=0.15 nf=4``) whose drains are held at 1.35 V (1.04 V at the
1.62 V corners) and whose sources are fed by 1.5 mA nfet sinks, which stand in
for the transconductor. ``vbn`` comes from a 100 uA current into the reference
diode, and ``vlo_in`` and ``vlo_cm`` come from ideal sources because they are
bias outputs of the bias cell. Each coupling node reaches its pair gate through
``bqm_lo_gate_res`` (instance ``XGATE``), as at the top level.

The LO starts from its mean level, so the operating point is consistent with the
charged coupling capacitors. The run then settles for 360 LO periods (200 ns,
against time constants of 15 ns to 50 ns) and measures over the next 36 periods.
The fundamental is taken from the sine and cosine integrals over the window, and
the duty cycle from the zero crossings of the differential output in the first
and last period. The ``settle_mv`` figure compares the fundamental of the two
halves of the window. A run takes about 3 s of ngspice CPU time on one thread.

Run it from the project root, one corner at a time::

    signoff sim signoff/bqm_lo_buffer.toml block_lo_buffer --corner tt

This runs the extracted cell. Add ``--schematic`` to run the schematic instead.

Results
-------

All figures in this section come from the schematic with its estimated wire
loads, before the cell was drawn, with ``vlo_in`` = 1.05 V and
``vlo_cm`` = 1.05 V, each from
``signoff sim signoff/bidquadmixer.toml block_lo_buffer --corner CORNER``.

==================================== ====== ====== ======= ======
Figure                               tt     ss     ss_cold ff
==================================== ====== ====== ======= ======
lo_swing_v (V, differential peak)    0.762  0.823  0.807   0.691
drain_swing_v (V, differential peak) 0.837  0.896  0.878   0.767
duty_pct (%)                         50.00  50.00  50.00   50.00
offset_mv (mV)                       0.001  0.006  0.004   0.000
gate_cm_v (V)                        1.050  1.050  1.050   1.050
tail_ma (mA)                         1.152  1.150  1.139   1.162
cell_ma (mA)                         1.152  1.149  1.139   1.161
tail_min_v (V)                       0.317  0.285  0.267   0.377
pair_vds_min_v (V)                   0.536  0.310  0.349   0.730
drain_min_v (V)                      1.004  0.729  0.760   1.285
quad_source_v (V)                    0.398  0.374  0.349   0.443
settle_mv (mV)                       -0.001 -0.004 -0.003  0.000
==================================== ====== ====== ======= ======

The swing meets the 0.6 V target at every corner. The duty cycle is 50 % within
the 0.01 % resolution of the crossing measurement.

The mismatch Monte Carlo at tt,
``signoff sim signoff/bidquadmixer.toml block_lo_buffer --corner tt --samples 300``,
gives a duty cycle of 50.00 % with a sigma of 0.039 % (0.22 ps, so 0.12 % at
3 sigma), a swing of
0.761 V with a sigma of 12 mV, and a tail current of 1.151 mA with a sigma of
0.017 mA. The spread includes the mismatch of the quad switches in the
testbench.

Layout
------

``layout/bqm_lo_buffer.py`` draws the cell into ``build/gds/bqm_lo_buffer.gds``
with the drawing module that the core script shares (``make layout``), and
``make layout-png`` writes the picture below from that GDS.

.. image:: bqm_lo_buffer_layout.png
   :width: 100%

The cell is mirrored about its vertical centre line, with every positive-side
net on the left and every negative-side net on the right. The input caps sit in
the lower corners with their bias resistors lying under them, and the output
caps sit in the upper corners with their bias resistors lying over them. The
``vlo_in`` and ``vlo_cm`` lines cross the cell along its lower and upper edges.
The middle column holds, from the bottom, the ``vbn`` filter cap with its
resistor beside it, the tail mirror, the pair and the loads. The tail row is
drawn upside down, so that its gate bus faces the filter cap and its tap rail
faces the pair's. The tail current runs up the centre line on metal3 from the
mirror's drain bus to the pair's source bus. Each drain leaves the pair row on
its own side, rises on metal3 to its drain line under the loads and crosses on
metal4 to the top plate of its output cap.

The pair is one row of two-finger units in the order XMP, XMN, XMN, XMP, with a
one-finger dummy at each end whose source, drain and gate are tied to ``vss``.
Every pair finger (5 um by 0.15 um) is contacted at both ends, with two contact
rows in each strap. Each side's upper and lower gate buses are joined on a
metal3 riser outside the row, where the gate port is labelled. The four load
segments (1 um by 3.2 um) lie in the order XRL_P, XRL_N, XRL_N, XRL_P, with a
dummy segment at each end whose heads are tied to ``vdd``. The script computes
the centroids of the drawn gates and resistor bodies and stops if the two sides
of either group differ by more than 2.5 nm. Both sides of both groups print the
same centroid. The 24 tail fingers (12 um by 0.5 um) sit in one row with a
dummy finger at each end and tap columns at the ends and the middle. LVS drops
the shorted dummies, so the schematic needs none.

Each pair finger acts as a twelfth of its 1607 ohm of poly, behind half of its
24 ohm neck, when it is contacted at both ends. A two-finger unit is then 73 ohm
of poly and 16.5 ohm of straps (six poly contacts and three metal1 contacts in
each strap), the two units of a side in parallel give 44.7 ohm, and the gate
buses and risers add 0.5 ohm. ``spice/bqm_lo_gate_res.spice`` carries the
printed figure, and a test checks that the two agree.

============================== ======================================= ===================================
Figure                         Value                                   Source
============================== ======================================= ===================================
Cell size                      88.40 um by 55.77 um, 4930 um2          layout script at commit a5f6c29
Gate resistance, each side     45.25 ohm (4 fingers, both ends)        layout script at commit a5f6c29
Wiring capacitance             416.5 fF                                ``signoff run`` at commit 4c110bc
DRC                            no violation, KLayout and Magic decks   ``signoff run`` at commit 4c110bc
LVS                            17 devices and 13 ports match           ``signoff run`` at commit 4c110bc
Planted pair drain fault       caught by LVS                           ``signoff run`` at commit 4c110bc
============================== ======================================= ===================================

The figures below come from ``signoff run signoff/bqm_lo_buffer.toml`` at
commit 4c110bc, which simulates the extracted cell with ``bqm_lo_gate_res`` in
the testbench. The schematic rows come from the same testbench on the schematic
without wire loads (``signoff sim signoff/bqm_lo_buffer.toml block_lo_buffer
--schematic`` at the same commit).

============================== ====== ====== ======= ====== ======
Figure                         tt     ss     ss_cold ff     ff_hot
============================== ====== ====== ======= ====== ======
lo_swing_v (V), extracted      0.753  0.805  0.786   0.692  0.686
lo_swing_v (V), schematic      0.828  0.907  0.883   0.739  0.739
drain_swing_v (V), extracted   0.821  0.870  0.849   0.760  0.757
duty_pct (%), extracted        50.013 50.022 50.022  50.004 50.013
duty_pct (%), schematic        50.004 50.004 50.004  49.995 50.004
tail_ma (mA), extracted        1.149  1.138  1.125   1.168  1.163
tail_min_v (V), extracted      0.337  0.303  0.287   0.406  0.363
pair_vds_min_v (V), extracted  0.546  0.325  0.368   0.733  0.430
============================== ====== ====== ======= ====== ======

The configuration ``signoff/bqm_lo_buffer.toml`` holds ``lo_swing_v`` to at
least 0.6 V at every corner, because the quads steer their current fully at that
drive (``block_quad``) and the gain chain assumes it. The least extracted swing,
0.686 V at ff_hot, is 14 % above that limit. Extraction costs 9 % to 11 % of
the swing against the schematic without wire loads, and up to 3 % against the
schematic with its estimated wire loads (Results). The extracted duty cycle
reads up to 0.02 % (0.1 ps) above 50 %, which is about half the mismatch sigma.

While you edit the script, ``signoff extract signoff/bqm_lo_buffer.toml
bqm_lo_buffer`` runs the LVS match in seconds, and ``signoff run
signoff/bqm_lo_buffer.toml`` runs every check, the testbench at all five
corners and the planted fault in under a minute.

Known limitations
-----------------

The tail current is 1.14 mA to 1.16 mA rather than 1.2 mA. The tail node
(0.27 V to 0.38 V at its lowest) sits well below the 0.73 V of the reference
diode at tt, and channel-length modulation at L = 0.5 um costs about 4 %. Two more
tail fingers (nf=50) would restore 1.2 mA if the budget needs it.

The LO inputs are not terminated on chip. The generator sees the coupling
capacitors and the pair gates, so the full 0.9 V reaches the gates only from a
source that drives a high impedance.

The MIM model of the kit has no bottom-plate capacitance to substrate, but the
extraction adds it (about 10 fF on each output and 14 fF on each coupling node),
so the figures under Layout include it.
