Drawn cells
===========

``make layout`` builds the three drawn cells into ``build/gds/``, each from its
own klayout.db script in ``layout/``. The scripts share a few drawing functions
(rows of fingers, straps, vias, labels, centroids and the gate resistance of a
strap) in ``layout/draw.py``. ``make layout-png`` writes the three pictures in
``doc/`` from the GDS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Script
     - Configuration
   * - bqm_core
     - ``layout/bqm_core.py``
     - ``signoff/bqm_core.toml``
   * - bqm_lo_buffer (placed twice)
     - ``layout/bqm_lo_buffer.py``
     - ``signoff/bqm_lo_buffer.toml``
   * - bqm_bias
     - ``layout/bqm_bias.py``
     - ``signoff/bqm_bias.toml``

The datasheet's Area section gives the size of each cell, as its script prints it.

bqm_core
--------

.. image:: bqm_core_layout.png
   :alt: bqm_core layout

``layout/bqm_core.py`` draws bqm_core with klayout.db shapes into
``build/gds/bqm_core.gds`` (``make layout``), and ``layout/plot_core.py``
writes the picture above from that GDS (``make layout-png``). The coils stay
outside it.

From the bottom up, the core holds the gate-bias resistors, the
transconductors, the quads, the bleeds, the load resistors with the six MIM
capacitors over them, the followers and the sinks. Each device class is an
array of 2-finger units (5-finger units for the sinks) in which I+, I-, Q+ and
Q- are interleaved, and each second row is the row below it read backwards, so
every device of a matched set has its centroid at the array centre. The
transconductors are four rows of 5 um fingers, the other arrays two rows of
their own fingers. The bleeds are one row, point-symmetric about the row
centre, because a second row of 50 um fingers would stand taller than the
loads. Each row has a dummy finger at both ends. The script computes the
centroid of every device's gate (or resistor body) area from the drawn shapes,
prints them, and stops with an error if two centroids of a matched set differ
by more than 2.5 nm. The six MIM capacitors are single devices, placed
mirror-symmetric with I on the left and Q on the right.

Each net has a met2 bus along each row, with vias from every finger's met1
strap, and met3 trunks in a channel on each side. The RF trunks are split
between the sides by polarity and the LO and IF trunks by channel, with vss and
vdd buses between the I and Q groups, and every trunk of a net family is drawn
to one length. Every port and the internal nets di_p, di_n, dq_p, dq_n, li_p,
li_n, lq_p and lq_n are labelled on metal in the top cell, so benches can probe
them on the extracted netlist. The RF gate ports are labelled at the middle of
the transconductor gate buses.

Gate contacts and gate resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every transconductor and switch finger has a poly strap at both ends, 75 nm
from the diffusion, across the whole unit with its contacts 240 nm from the
diffusion. Each transconductor row's lower straps drop onto the gate buses of
the row below, whose unit at the same place is the twin of theirs on the same
gate net, so only the lowest row has buses of its own under it. The
transconductor straps hold three rows of contacts and their gate buses are 1.5
um wide. The quad rows have their own buses on both sides, and tap columns keep
their 10 um fingers within latch-up reach of a tap.

The script computes each gate net's resistance from the drawn shapes and prints
it: each finger's poly at 48.2 ohm a square (R/12 for a finger fed at both
ends, R/3 at one) behind its neck to the strap, each strap's contacts (152 ohm
a licon, 9.3 ohm an mcon) and its via, the fingers in parallel, then the gate
buses (tapped along their length and fed from one end, R/3) and the met3 trunk
from the port label to the buses. ``spice/bqm_gate_res.spice`` carries the
transconductor and switch figures between the coils or LO buffers and the core,
in the mixer and in the model's states deck, so LVS of the core is unchanged.
``tests/test_gate_resistance.py`` draws the core and holds the netlist to the
printed figures.

.. list-table::
   :header-rows: 1

   * - Gate net
     - Fingers
     - Contacted
     - Resistance (ohm)
     - Carried in the netlist
   * - g_p
     - 96 of 5 um (I+ and Q+)
     - both ends
     - 2.22
     - yes
   * - g_n
     - 96 of 5 um (I- and Q-)
     - both ends
     - 2.20
     - yes
   * - loi_p, loi_n, loq_p, loq_n
     - 8 of 10 um each
     - both ends
     - 43.58 each
     - yes
   * - LO buffer pair gates, gate_p and gate_n of bqm_lo_buffer
     - 4 of 5 um each
     - both ends
     - 45.25 each
     - yes, ``spice/bqm_lo_gate_res.spice``
   * - li_p, li_n, lq_p, lq_n (followers)
     - 12 of 15 um each
     - one end
     - 58.86 each
     - no
   * - vbn (sinks)
     - 40 of 12 um
     - one end
     - 14.09
     - no
   * - vbleed (bleeds)
     - 32 of 50 um
     - one end
     - 54.21
     - no

The followers' gate resistance against their gate capacitance is a pole above 2
GHz, far from the 20 MHz IF, and the sinks and bleeds carry no signal on their
gates, so these three stay out of the netlist.

The datasheet's Gate resistance section gives what the resistance left costs
in gain. The 96 fingers of 5 um on each side are 1.5 ohm of the 2.2 ohm, so a
lower figure needs shorter fingers, which would add about 64 devices to every
transient. The design failure note "Gate resistance left out of every run"
records the arrangements tried. The second straps add wiring capacitance on the
gates (212 fF on g_p, against 52 fF on the previous core), for which the gate
coils were retuned from 10.5 nH to 8.2 nH. In the model's noise runs at tt the
transconductor gate resistors give 1.7 % of the output noise with the switches
static at the first LO state, against 37.5 % from the source.

The centroids printed by ``make layout``, in um, each shared by every device of
its set:

.. list-table::
   :header-rows: 1

   * - Set
     - Devices
     - Centroid
   * - transconductors
     - I+, I-, Q+, Q-
     - (0, 58.5100)
   * - switches
     - the eight switches of both quads
     - (0, 108.9075)
   * - bleeds
     - I+, I-, Q+, Q-
     - (0, 156.1050)
   * - load resistors
     - I+, I-, Q+, Q-
     - (0, 225.9850)
   * - followers
     - I+, I-, Q+, Q-
     - (0, 288.4675)
   * - sinks
     - I+, I-, Q+, Q-
     - (0, 326.8175)
   * - gate-bias resistors
     - g_p, g_n
     - (0, 15.5800)

On the schematic (``signoff sim signoff/bidquadmixer.toml conversion --corner
tt --schematic``, which keeps the gate resistance but has none of the drawn
wiring capacitance) the gain at tt read 18.66 dB against 18.55 dB extracted, on
a tree before the LO buffer and bias were drawn (not repeated). The two are no
longer a measure of what extraction costs, because the 8.2 nH coils are tuned
for the extracted gate capacitance and the schematic sits above that resonance.

bqm_lo_buffer
-------------

.. image:: bqm_lo_buffer_layout.png
   :alt: bqm_lo_buffer layout

The LO buffer is mirrored about its vertical centre line, every positive-side
net on the left. The pair is one row of two-finger units in the order XMP, XMN,
XMN, XMP with a dummy at each end, and its four load segments lie in the order
XRL_P, XRL_N, XRL_N, XRL_P, so both sides of each group share one centroid,
which the script asserts and prints. Every pair finger (5 um by 0.15 um) is
contacted at both ends. The script prints the pair's gate resistance, 45.25 ohm
a side, and ``spice/bqm_lo_gate_res.spice`` carries it between each LO buffer's
input coupling node and its pair gates in ``bqm``, outside the drawn cell
(``tests/test_lo_gate_resistance.py`` holds the two together). The I and Q
buffers are the same cell placed twice. The LO buffer note,
``doc/lo_buffer.rst``, gives the arrangement and the figures by corner.

bqm_bias
--------

.. image:: bqm_bias_layout.png
   :alt: bqm_bias layout

The bias cell's devices stand in rows stacked in one column, under three
decoupling capacitors on met3 and met4. Each mirror is interleaved with its
reference in one-finger units, with a dummy finger at each end of every row:
the nfet mirror in one row (XM1 XM2 XM11 XM2 XM1), the pfet mirror in two rows
of 24 fingers, the second the first read backwards. The script asserts and
prints the centroids. The bias note, ``doc/bias.rst``, gives the rows and the
figures by corner.

Sign-off of the drawn cells
---------------------------

``signoff run`` of each cell's configuration (kind analog), in the ``make
signoff`` that the datasheet's Performance section names, gives SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Check
     - bqm_core
     - bqm_lo_buffer
     - bqm_bias
   * - DRC, KLayout's deck and Magic's rules
     - no violation
     - no violation
     - no violation
   * - LVS, after parallel fingers are merged
     - 42 devices and 19 ports match
     - 17 devices and 13 ports match
     - 29 devices and 8 ports match
   * - Wiring capacitance extracted
     - 2596 fF
     - 416.5 fF
     - 899.4 fF
   * - Row at every corner, extracted
     - core_function, lower of I and Q gain, at least 12 dB: 16.56 dB at worst (ff_hot), with the LO buffer and bias on their schematics
     - lo_swing, LO swing at the quad gates, at least 0.6 V: 0.686 V at worst (ff_hot)
     - lo_input_bias, vlo_in within 0.96 to 1.13 V: 0.989 V to 1.085 V
   * - Layout fault, caught by LVS
     - q_quad_on_i_lo
     - lo_pair_drain_on_wrong_side
     - xmsd_gate_on_en
