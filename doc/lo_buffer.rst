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
======== ========= ==========================================================

None of the bias inputs carries DC current into the cell.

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

Wire loads are estimated at 0.1 fF per um of minimum metal1 and placed at the
end of the subcircuit as ``cw_*`` capacitors (15 fF on each output, which runs
to the quad).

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
bias outputs of the bias cell.

The LO starts from its mean level, so the operating point is consistent with the
charged coupling capacitors. The run then settles for 360 LO periods (200 ns,
against time constants of 15 ns to 50 ns) and measures over the next 36 periods.
The fundamental is taken from the sine and cosine integrals over the window, and
the duty cycle from the zero crossings of the differential output in the first
and last period. The ``settle_mv`` figure compares the fundamental of the two
halves of the window. A run takes about 3 s of ngspice CPU time on one thread.

Run it from the project root, one corner at a time::

    signoff sim signoff/bidquadmixer.toml block_lo_buffer --corner tt

Results
-------

All figures come from the schematic, with ``vlo_in`` = 1.05 V and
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

Known limitations
-----------------

The tail current is 1.14 mA to 1.16 mA rather than 1.2 mA. The tail node
(0.27 V to 0.38 V at its lowest) sits well below the 0.73 V of the reference
diode at tt, and channel-length modulation at L = 0.5 um costs about 4 %. Two more
tail fingers (nf=50) would restore 1.2 mA if the budget needs it.

The LO inputs are not terminated on chip. The generator sees the coupling
capacitors and the pair gates, so the full 0.9 V reaches the gates only from a
source that drives a high impedance.

The MIM model of the kit has no bottom-plate capacitance to substrate, and the
wire loads are estimates, so the swing will drop somewhat after extraction.
