Design failures
===============

Each note gives what failed, the cause and the fix. Every figure comes from
the schematic, from the run named beside it.

Transconductor bias did not track
---------------------------------

The first bias cell set ``vgm`` with a plain diode-connected slice of the
transconductor. At tt the transconductor devices drew 0.62 mA instead of
1.0 mA (``block_gm`` at tt). After the slice density was raised to fix tt, the
current read 1.26 mA at ss and 0.81 mA at ff (``block_gm`` at ss and ff).

The cause is drain-induced barrier lowering at L = 0.15 um. The diode slice
sits at a drain voltage of about 0.73 V while the transconductor drain sits
near 0.3 V, and the difference moves with process and temperature.

The slice now runs at the transconductor's own finger density, with a switch
finger stacked on its drain and gated from ``vlo_cm``. That finger holds the
slice drain where the quad holds the transconductor drain, so the current
reads 0.98, 0.95, 0.90 and 1.06 mA at tt, ss, ss_cold and ff (``block_gm``).

Input match moved when the quads were added
-------------------------------------------

The coils were first chosen with the transconductor drains at AC ground
(320 um devices, 11 nH and 2 nH gave -16.5 dB). With the quads in place, S11
read -7.5 dB steered (``block_gm`` at tt).

The cause is the Miller effect on Cgd. The quad source node is not a ground,
so the gate sees more capacitance and the resonance drops below the band.

The devices were made smaller (240 um) and the coils retuned with the quads
and their static LO states in the bench (10.5 nH and 1.5 nH). S11 now reads
-12.5 dB balanced and -17 dB steered at tt (``block_gm``).

Quadrature check voided the planted fault
-----------------------------------------

The extractor first refused to print any figure when IF_Q did not lead IF_I
by 90 +/- 5 degrees. With the quad fault planted, the gain collapsed, the
phase of the residue read 5.8 degrees and the extractor exited with an error
(``signoff run``, faults check). signoff counts a run that gives no value as
an error, not as a caught fault, so the fault was not caught.

The extractor now always prints ``iq_phase_deg``, and the project's own row
``iq_quadrature`` holds it to 85 to 95 degrees at every corner. A miswired LO
or a swapped pair still fails a row, and the planted quad fault now fails
``function_typical`` by its gain.

Follower sink had no headroom at ss
-----------------------------------

With 60 um followers the sink kept only 0.063 V above Vdsat at ss and
0.099 V at ss_cold (``block_load``). The load reads 527 ohm at ss, so the
follower gates sit near 1.04 V, and the follower overdrive comes straight out
of the sink's drain voltage. The followers were widened to 180 um, which gives
0.15 V at ss (``block_load``).

LO buffer input bias out of its window
--------------------------------------

The first bias cell made ``vlo_in`` from a diode over 6 kohm at 50 uA, which
gave 1.15 V at tt (``block_bias`` at tt) and 1.10 to 1.20 V over the corners.
The LO buffer pair accepts 0.96 to 1.13 V (``block_lo_buffer`` swept over
``vlo_in``, see the LO buffer note). At 1.2 V the on-side pair transistor
kept only 0.21 V of Vds at ss, right at saturation.

The cause is a resistor sized before the buffer existed. It is now 4 kohm,
which gives 1.042 V at tt, 1.075 V at ss and ss_cold and 1.009 V at ff
(``block_bias``).

Follower sink out of headroom at the crossings
----------------------------------------------

With the LO running and -30 dBm of RF, the follower sink kept 68 mV above
Vdsat at ss and 36 mV at ff with res and cap high, 1.62 V and 85 C, where the
switch kept 119 mV (the first cut's headroom bench). The load common mode sat
at 0.915 V there.

The cause is the load drop, which is the full quad current times the load.
Both rise together at that crossing: the load reads high with res high, and
the transconductor draws 1.27 mA with the LO running at ff. The follower's
Vgs, body effect included, then leaves too little for the sink.

A pfet bleed beside each load now carries 0.4 mA of the quad current to
``vdd``, and the load went from 450 ohm to 520 ohm to win back gain. At the
same crossing the sink keeps 0.161 V and the switch 0.270 V, and the lowest
gain over the five corners rose from 16.38 dB to 17.39 dB (ff_hot), all from
the conversion bench on the schematic.

Bleed out of saturation on the load ripple
------------------------------------------

The first bleed ran 0.5 mA in 10 um fingers at 2.5 uA/um. At ss with res and
cap low, 1.62 V and 85 C, its Vds minus Vdsat fell to -0.019 V (conversion
bench, schematic). Its static margin was 0.18 V, but the load nodes carried the
IF swing and a common-mode ripple at twice the LO of about 0.15 V, which the
differential filter capacitor does not see.

A MIM capacitor from each load node to ``vdd`` now filters the common-mode
ripple (21.7 dB of rejection at 3.6 GHz at tt against 10.3 dB before, from
``block_load``), and the bleed runs 0.4 mA at 1 uA/um in 50 um fingers, where
its Vdsat is about 0.15 V. The bleed now keeps 0.102 V at the same crossing.

Transconductor current rose with wider fingers
----------------------------------------------

To cut the device count of the extracted core, the transconductor fingers went
from 5 um to 10 um at the same total width. The running transconductor current
rose from 1.17 mA to 1.46 mA at tt, and the sink margin at ss fell to 10 mV
(conversion bench, schematic).

The cause is the width dependence of the kit's models. The bias cell set
``vgm`` from a slice of 5 um fingers, and at the same Vgs and density a 10 um
finger carries about 25 % more. An earlier trial that fed the bleeds from the
pfet diode of 5 um fingers moved the current by 6 % for the same reason.

Every mirror now keeps the finger of its reference. The transconductor slice,
its stacked switch finger and the ``vlo_cm`` replica moved to 10 um fingers, the
nfet reference diode, the sinks and the LO buffer tails to 12 um fingers, and
the bleeds have their own 50 um reference finger. The transconductor draws
1.17 mA at tt again.

Bleed fingers too far from their well tap
-----------------------------------------

Magic's full DRC flagged rule LU.3 on the bleed pfets: with 50 um fingers and
taps only at the row ends, p-diffusion lay more than 15 um from an n-tap. Tap
columns were added at both ends and in the middle of the bleed and follower
rows, which also splits each row into two point-symmetric halves.

Pfet gate contact too close to the diffusion
--------------------------------------------

The KLayout deck flagged licon.9 and psdm.5a on the bleed's gate strap, whose
poly contact sat less than 0.235 um from the p-diffusion. The strap contact was
raised clear of the diffusion.

Tap column contacts on the rail contacts
----------------------------------------

The first tap columns started their contacts inside the rail's own contact
row, which Magic flagged as licon.1 and mcon.1 spacing errors. The column
contacts now start above the rail.

I/Q phase moved in the first extracted core
-------------------------------------------

The first extracted core gave 89.30 degrees of I/Q phase at tt against
90.004 degrees on the schematic (conversion bench). The I and Q LO trunks of
the same polarity ran side by side with about 3.3 fF between each pair, the
mirrored bus orders left the I LO trunks longer than the Q ones, and the MIM
capacitors sat over the bleed's load buses.

The LO and IF trunks are now split by channel while the RF trunks stay split
by polarity, vss and vdd buses shield the I group from the Q group, the unit
orders give each I unit the same neighbours as its Q twin, every trunk of a
net family is drawn to one length, and the capacitors moved over the load
resistors. The phase now reads 90.00 degrees within 0.02 degrees at all five
corners, and the four LO nets load the buffers within 0.2 fF of each other.

Bleed headroom lost in extraction at a crossing
-----------------------------------------------

On the extracted core the bleed kept 0.098 V above Vdsat at the ss crossing
with res and cap low, 1.62 V and 85 C, against 0.101 V on the schematic
(``make crossings``), so the headroom row failed there. That crossing holds
the highest load common mode, where the bleed has the least drain voltage.

The bleed reference in the bias cell was widened from 50 um to 55 um at the
same 50 uA, so each 50 um bleed finger carries 45 uA (0.36 mA a side) at a
lower Vdsat. The bleed now keeps 0.117 V there and the sink keeps 0.159 V at
the opposite crossing (ff, res and cap high, 1.62 V, 85 C), both on the
extracted core. The crossing became a corner of the project's configuration,
so every row is held there in CI.

Model gain read 1.5 dB high
---------------------------

The first model held the quad gates at each LO state with ideal sources and
took the load's transimpedance from .ac with the quad static. At tt it read
19.56 dB against 18.03 dB from the transistors of the same extracted netlist
(one-off runs of the model bench at tt, not kept).

Three effects were found, one at a time, and each is now part of the model:

- The transconductor current followed the static operating point of each
  state, 1.24 mA a device steered and 0.98 mA balanced, where the running
  mean is 1.14 mA. The quad source nodes and the loads are now held on the
  LO run's trajectory through chokes, and the quad gates are driven through
  the LO buffers. This moved the gain by 0.2 dB.
- The load was read with the quad static, so the quad source capacitance
  never saw the IF voltage. In operation the quad commutates the IF back
  onto that node at every LO edge, which loads the output like a switched
  capacitor. The transimpedance now comes from a 20 MHz test current in the
  LO run, 740 ohm against 789 ohm static. This moved the gain by 0.55 dB.
- The quad source node does not follow the switching. Its charge is solved
  as a periodically time-varying node over the sidebands of the RF, which
  lowers the fundamental by 0.43 dB.

The model now reads 18.43 dB at tt, 0.40 dB above the transistors.

Model run ran out of memory
---------------------------

The states deck kept every operating-point, .ac and .noise plot of its 32
states. Six corners side by side took 4 GB each and the kernel stopped one
run. Each state now drops its plots after printing, and the deck runs in
21 s and 0.36 GB at tt.

LO run starved the transconductors
----------------------------------

The first LO run terminated the RF port with 50 ohm from each pin to ground.
The port is the transconductors' only bias path apart from the 10 kohm gate
resistors, so the gates fell to ground and the devices carried 20 uA. The
port is now terminated with 100 ohm across the pins and floats as in the
mixer.

Model states slowed at tt and ff
--------------------------------

The states deck released its held nets for the IIP3 sweeps by raising a
series resistor from 1 mohm to 1e15 ohm, and swept the RF EMF in 101 points
at each LO state. With the ngspice settings of the sign-off (HSPICE
compatibility), nearly every sweep point at tt and ff fell back to gmin
stepping, and the model took 494 s at tt and 573 s at ff against about 240 s
at the other corners (wall time inside ``make signoff``). The released
resistor is now 1e9 ohm, which leaks a few nA, and each sweep has 41 points,
which give the same IIP3 within 0.01 dB. The model now
takes 343 s at tt and 385 s at ff. The gmin stepping itself remains.

Model read half a printed line
------------------------------

ngspice writes its convergence notes to stderr, unbuffered, in the middle of
the values it prints to stdout. With both in one log a value was cut in two
and the model stopped with a missing value at three corners. The model keeps
stderr in a separate file and checks both for errors.

Model offset counted the transconductors
----------------------------------------

The first offset estimate took each device's effect on the IF output from a
static operating point with the quad steered. The transconductors' threshold
mismatch then gave 5.2 mV of offset sigma a device, and the model read 23 mV
at 3 sigma against 8.1 mV and 8.6 mV from ``make mismatch-300``. With the LO
running their DC mismatch current is commutated to the LO frequency, so they
are now left out of the offset and kept in the imbalance. The model reads
5.7 mV at tt.

Gate resistance left out of every run
-------------------------------------

Every transconductor and switch finger of the first drawn core was a 10 um
poly line contacted at one end. Kit poly is 48.2 ohm a square, so each finger
acted as about 1.07 kohm, which put about 22 ohm in series with each side of
the 50 ohm input and 134 ohm at each LO pin of a quad. The kit's fet models
carry no gate resistance and the extraction is of capacitance only, so no run
saw it. With that estimate as a resistor on each gate net outside the
extracted core, the gain fell from 18.03 dB to 14.66 dB at tt and from
16.35 dB to 12.74 dB at ff_hot, 0.74 dB from the limit (one-off runs of the
conversion bench on the landed core, not kept).

The transconductor fingers are now 5 um, 48 a device, and every transconductor
and switch finger is contacted at both ends. The lower straps of each
transconductor row drop onto the gate buses of the row below, whose units are
the twins of theirs on the same gate net, so both ends are reached without a
second set of buses a row. Each strap runs the width of its unit with three
rows of contacts and comes down to 75 nm from the diffusion, the gate buses
are 1.5 um wide and the RF gate trunks 3 um. ``layout/bqm_core.py`` computes
each gate net's resistance from the drawn fingers, necks, contacts, buses and
trunks, and ``spice/bqm_gate_res.spice`` carries the figures between the coils
or LO buffers and the core: 2.22 ohm and 2.20 ohm on the transconductor gates
and 43.58 ohm at each LO pin.

The second straps and buses add wiring capacitance on the gates (212 fF on
``g_p`` against 52 fF before), which moved the input resonance below the band.
The gate coils were retuned from 10.5 nH to 8.2 nH.

The poly of 96 fingers of 5 um a side is itself 1.5 ohm, so the aim of a
0.3 dB cost could not be reached with 5 um fingers. Shorter fingers were not
taken because each step adds fingers to every transient and the 5 um core
already brings CI close to its CPU bar (see the CPU ledger in the README).
The gate resistance left costs 0.54 dB at tt: 18.52 dB with it and 19.06 dB
with the transconductor gate resistors shorted (extracted cells, conversion bench at tt on commit 5b89596, the shorted run on a copy).

Three arrangements were drawn on the way, each measured at tt on the extracted
core with the coils of its time:

- 5 um fingers, one contact row a strap and a set of lower buses under every
  row: the lower buses and straps raised the gate wiring capacitance to
  142 fF and the gain fell to 16.66 dB with 10.5 nH coils.
- Lower straps on the row below's buses, two contact rows, 1 um buses: 2.76 ohm
  in the netlist (the trunk then counted as 2 um wide, where it was drawn
  0.5 um), 0.62 dB of cost with 8.5 nH coils.
- The present one: 2.22 ohm, 0.54 dB of cost with 8.2 nH coils, as above. Four contact
  rows, 2 um buses and a 4 um trunk gave 2.09 ohm for 37 fF more on each gate,
  and were not kept.

Switch fingers out of latch-up reach
------------------------------------

With lower gate buses under the quad rows, the tap rail moved 5.4 um below
the diffusion and the tops of the 10 um switch fingers sat more than 15 um
from a p-tap (Magic, rule LU.2). The quad rows now have tap columns at both
ends and in the middle, as the bleed and follower rows have. The lower strap
contact mask at first ran over the tap columns' contacts (KLayout, licon.4a),
and is now cut around them.

Narrow bus landings
-------------------

The 5 um transconductor rows hold eight source and drain buses of 0.28 um, and
the via2 landing on each trunk took the bus's height, which left too little
met3 around the cut (KLayout m3.4, Magic met3.4). Landings are now at least
0.4 um tall. The tap rail's landing then came within 0.14 um of the lowest
gate bus on met2 (m2.2), so the rail sits 0.15 um below that bus.

Planted bias-slice fault no longer caught
-----------------------------------------

The planted fault of the previous core, a transconductor bias slice with two
thirds of its fingers, took the model's IIP3 at ss to -12.73 dBm. On this core
it gives -9.34 dBm, above the -11 dBm limit, so the faults check failed
(``signoff run``, faults check). A slice with half its fingers gave -9.22 dBm,
one with twice its fingers -6.32 dBm, and a reference diode of one or four
fingers -4.84 and -4.19 dBm (model bench at ss on patched copies). None of
these slips is caught by a row any more.

The planted fault is now the ``vlo_cm`` replica resistor at a tenth of its
length. The transconductor drains then sit near 60 mV at ss, the
transconductors leave saturation, and the model's IIP3 falls to -13.07 dBm.

Replica fault no longer moved the IIP3
--------------------------------------

With the model rebuilt on the quad run, the replica resistor at a tenth of its
length gives an IIP3 of -6.35 dBm at ss, above the -11 dBm limit, against
-5.76 dBm without the fault (model bench at ss on a patched copy, and on this
tree). The quad run holds the transconductors in it with their gates at their
bias, so its product already takes in their output in triode, and the DC sweep
of the transconductor is made with its drains held at their running mean of
0.13 V. The transistors' gain falls from 18.70 dB to 16.62 dB under the fault
while the model's reads 18.42 dB, so the model's agreement at ss reads
1.80 dB against its 0.5 dB limit. The fault is now judged on
``model_agreement_slow``, a twin of the agreement row at ss alone, so that it
reruns one model bench as before.

Two tones on one current source
-------------------------------

The first quad run gave each quad source one current source with two ``sin``
specifications. ngspice kept only the last one, so the 20 MHz tone was absent
and the lower product read from the start-up. Each tone now has a source of
its own.

Quad run read its products before the LO settled
------------------------------------------------

The quad gates' common mode falls by about 70 mV when the LO buffers start to
switch and recovers to ``vlo_cm`` through the 16 kohm bias resistors and the
1 pF coupling capacitors, a time constant of about 19 ns. While it recovers,
the quad's conversion drifts, and the drift of the tones leaks into the 10 MHz
and 40 MHz bins. At tt with 0.3 mA tones the products read 4 to 10 dB too high
with the window from 20 ns and settled only from about 40 ns (one-off quad runs of
160 ns read over windows from 10 to 60 ns, not kept). A raised-cosine onset of
the tones over 15 or 25 ns changed nothing, and a least-squares fit with
decaying envelopes on the tones was ill-conditioned. The tones are now
0.45 mA each, where the products stand 7 dB further above the drift than at
0.3 mA, and the window starts at 36 ns: the products then read within 0.6 dB
of a window from 60 ns. The conversion is taken back to small signal with the
two-tone compression of a cubic, which matched the 0.15 mA run within 0.4 %.

Drain runs starved the bias replica
-----------------------------------

The transconductor's .ac and sweep are made with the quads off, their gates
held at 0 V through chokes. The gates then drew the LO buffers' bias from
``vlo_cm`` through their 16 kohm resistors, the bias replica lost its switch
finger's current and took ``vgm`` to 1.797 V, and each transconductor carried
62 mA. The model read 10.5 dB of gain against 18.6 dB. The drain runs now hold
``vgm`` at its running mean from the quad run through a choke.

Model operating points spent half their time in failed iterations
-----------------------------------------------------------------

Every operating point of the states deck, and the one that each .ac and .noise
computes first, failed its direct Newton iterations from the zero start and
then converged by gmin stepping. At ff the deck took 46.6 s, and a test deck
of its first six operating points took 7.66 s, 4.15 s with ``option
noopiter``, which goes straight to gmin stepping. The printed values moved by
at most 5e-7 of themselves. The deck now sets it.

Model gain read 0.3 to 0.4 dB high on the quad run
---------------------------------------------------

The rebuilt model reads the gain 0.25 to 0.44 dB above the transistors at
every corner, inside the 0.5 dB limit but above the 0.2 dB aimed at. A
one-off conversion transient at tt with the quad source nets saved located
the residue. Per volt of source EMF the transistors gave 1.510 V of
differential drain voltage at 1.82 GHz, 0.4230 V at the port and 2.371 V of
IF per volt of drain voltage; the model gave 1.581 V, 0.4265 V and 2.370 V.
The quad run's conversion is exact; the transconductor drives the running node
0.40 dB too hard. Three forms were tried at tt:

- The transconductor at its mean drain voltage, into the running admittance of
  the quad run with the transconductor gates held at RF, as planned: 0.32 dB
  (0.42 and 0.43 dB at ff and ff_hot). This is the form kept.
- The transconductor at eight drain states over the LO period (its drain rides
  from 0.38 to 0.54 V at ss), its Norton current, admittance and feedback
  averaged over the period: 0.004 dB lower, so the drain's motion is not the
  cause, and the bench keeps the mean drain state alone.
- A quad run with the transconductor gates free behind the terminated port,
  whose node then reads 131.4 ohm where the static gate network on the held
  node predicts 135.2 ohm: with the transconductor's short-circuit current
  into it, 0.39 dB. Its IF per volt of drain voltage is 2.455 V, against the
  transistors' 2.371 V, because the gate network returns the node's sidebands
  at twice the LO to the drain in a way that neither the held run nor a static
  .ac holds.

The residue is the time-varying feedback through Cgd and the gate network. A
conversion matrix over the core's nodes across the LO states would hold it.

LO buffer bias resistors broke the rpm width rule
-------------------------------------------------

The first drawn LO buffer failed DRC with five violations of rpm.1a (least rpm
width 1.27 um) in KLayout's deck (``signoff run signoff/bqm_lo_buffer.toml
--only drc,lvs``, before commit a5f6c29). The resistor mask was drawn 0.2 um
around each resistor's poly, as in the core, whose segments are 1.41 um and
10 um wide. Around the 0.35 um bias and filter resistors that gives a mask only
0.75 um wide.

The shared resistor implants now widen the resistor mask round a narrow segment
to 1.27 um, which leaves the core's GDS unchanged. Both decks then found no
violation.

Bias cell supplies shorted in the first drawing
-----------------------------------------------

The first extraction of the drawn bias cell stopped with ``vdd`` and ``vss``
shorted (``signoff extract signoff/bqm_bias.toml bqm_bias``). The bleed
reference XM12 stands beyond the right channel, and its tap rail was joined to
the ``vdd`` trunks on both sides like every other pfet row. The wire to the
left trunk ran across the whole cell on met1, at the height of the nfet
mirror's ``vss`` rail. The bleed reference now joins only the right channel,
beside it.

Via enclosure on a lone bias switch finger
------------------------------------------

KLayout's deck (m2.5) and Magic's rules (met2.5) flagged the drain via of the
1 um replica gate switch XMSR (``signoff run signoff/bqm_bias.toml --only
drc,lvs``). Its row held that one finger, and its 0.30 um drain bus, which
leaves the row on the other side, ended 70 nm past the via. No two adjacent
sides then had the 85 nm enclosure. Every row of the cell now has a dummy
finger at each end, so every bus runs past its vias.

Bias testbench stopped on the extracted cell
--------------------------------------------

On the drawn cell the bias testbench gave no figure at all (``signoff sim
signoff/bqm_bias.toml block_bias --corner tt``). Its pfet margins read the
Vdsat of XM6 and XM4 by device name, which the extracted netlist renumbers,
and ngspice's error voided the run. Two one-finger copies outside the cell
now take the devices' terminal voltages and give their margins, equal to the
schematic's to the last printed digit at tt.

Transconductor bias ran away at wake-up
---------------------------------------

In the first power-down cut every sleep switch acted on ``en`` alone, and the
slice's switch finger XM5 took its gate from ``vlo_cm`` as in the running
circuit. At wake-up ``vgm`` rose from 0.73 V to 1.19 V within 30 ns, the RF gates
followed it through their DC blocks, and the IF outputs stood 100 mV off for
well over 100 ns (one-off schematic run at tt with 10 pF DC blocks and 50 ns of
sleep, not kept).

The cause is the order in which the loop around ``vgm`` wakes. XM4 sources its
full 125 uA as soon as the pfet mirror gate falls, within 20 ns. ``vlo_cm`` takes
about 100 ns more, because it recharges the four quad-gate coupling caps through
their 16 kohm bias resistors, and until it does XM5 is off and nothing sinks
XM4's current.

XM5 now takes its gate from ``vlo_rep``, a fifth-size copy of the replica
(XM13, XM14, XR3) with no quad gates on it, pulled down in sleep by XMSR. It
rises with the pfet mirror, so the slice closes its loop as XM4 turns on.
``vgm`` then stays within 6 mV of its running level and settles to 1 % in 37 ns
(schematic, tt).

LO buffer input bias dropped as its diodes woke
-----------------------------------------------

The switch that opens the ``vlo_in`` diodes' path in sleep first took its gate
from ``en``. At wake-up the diodes then sank their 100 uA about 20 ns before
their pfet XM8 sourced it, ``vlo_in`` fell by 227 mV (schematic, tt), and the LO
buffer coupling nodes, which follow it through 16 kohm, were the last nets to
settle: 223 ns at ss (wake_up bench at ss, extracted core and LO buffer,
schematic bias cell, commit 39a1b23 before the fix).

Gated from ``vbn`` instead, the switch saw only 0.73 V of gate drive and dropped
70 mV in the running circuit, which moved ``vlo_in`` from 1.046 V to 1.115 V,
near the top of the range that the pair accepts (schematic, tt).

The switch now takes its gate from ``vlo_rep``, which sits at 1.1 V in the
running circuit and rises with the pfet mirror at wake-up. ``vlo_in`` falls by
33 mV at most and the coupling nodes settle in 150 ns (schematic, ss).

DC blocks of 10 pF held the IF outputs off at 300 ns
----------------------------------------------------

With 10 pF DC blocks on the RF pins the IF outputs were still 5.7 mV off the
steady state 300 ns after ``en`` rose at ss_cold, and 7.4 mV off at 250 ns
(schematic runs outside CI against a settled en-high reference, not kept).

The cause is a kick on the RF gates. When the quads turn on, the
transconductor drains rise by about 0.3 V and couple into the gates through
Cgd, and the kick returns through the 10 kohm gate bias with a time constant of
10 kohm times the DC block. Each mV left on the gates moves the IF outputs by
about 7 mV. The residue at 300 ns is worst for blocks near 10 pF: the same run
gave 287 ns with 4.7 pF, 176 ns with 22 pF and 193 ns with 100 pF, because a
small block returns fast and a large one takes only a small kick.

The ports table now asks for a DC-floating source or DC blocks of 22 pF to
100 pF, and the wake-up bench uses the largest, 100 pF.

Sleep current read the LO's start-up charge
-------------------------------------------

The first sleep bench ran the LO from the start of its short transient and read
0.68 uA at tt on the extracted core, against 0.23 nA from the operating point.
A 500 ns run showed the average falling from 0.43 uA over the first 55 ns to
25 nA over the last (schematic, tt, runs outside CI, not kept).

The LO swings the LO buffers' pair gates while their tails are off, and the
pairs pump charge from ``vdd`` into the tail nodes until these reach the peak
gate level less a threshold, which takes microseconds in deep subthreshold. A
short window reads that charge as supply current.

The sleep bench now keeps the LO sources idle at their mid level, as they are
while the receiver sleeps. The datasheet gives the case of an LO left running
into a sleeping mixer.

Model decks probed the LO buffer's old gate nets
------------------------------------------------

In the first sign-off run with the LO buffer drawn (commit 1c535a8) the model
bench stopped with an error at every corner, so its four rows were not judged
and the replica fault, which the model bench catches, counted as not caught.
Every other row was met.

The quad run and the states deck held and read the LO buffer's pair gates by
their names inside the cell, ``xlo_i.gate_p`` and its kin. The pair gates had
become ports of the LO buffer, joined outside it through the drawn gate
resistance to the nets ``pi_p``, ``pi_n``, ``pq_p`` and ``pq_n`` of ``bqm``, and
an extracted cell keeps only its port names.

The decks now read and hold the top-level nets ``pi_p`` to ``pq_n``, which
survive extraction. The model bench then met its rows at every corner (model
bench at each corner on commit f51b264, and ``make signoff`` on commit
872c1a7).

Noise sweep wrote the integrated plot
-------------------------------------

The first noise sweep of the model's states deck wrote ``onoise_total`` and
its parts, one value each, where the reader wanted the densities at each
frequency, and the model stopped with an error when its decks were run by hand
at tt, outside CI, on the tree before commit 91b4ce5.

A noise analysis over more than one frequency leaves ngspice's current plot on
the integrated noise, made after the densities. The single-frequency runs that
the model had used before make no integrated plot, so their ``print all``
read the densities.

The states deck and the switch deck now select the plot before the current one
(``setplot previous``) ahead of each ``wrdata``, and the reader refuses a
sweep without ``onoise_spectrum``. The model bench then ran at every corner
(commit cd1d3c3).

Switch flicker missed the crossing
----------------------------------

Taken through the 8 static LO states like the rest of the IF side, the
switches' flicker read 1.44e-17 V^2/Hz at the output at 20 MHz at tt, near
the 1.35e-17 V^2/Hz of the direct term alone (model bench on commit cd1d3c3).

Slow noise reaches the IF through each pair's mean transfer over the period,
which only the crossing carries, and the crossing lasts about a tenth of the
period, so 8 states catch it or miss it by chance. The current that the quad
source capacitance draws at each crossing, of about the same size, is in no
static state.

Each pair's flicker is now taken from the direct and the indirect term, with
each switch's gate-referred density from a .noise run at its crossing bias.
The switches' flicker at 20 MHz reads 5.53e-17 V^2/Hz, and the noise figure
there 6.66 dB at tt against 5.73 dB before.
