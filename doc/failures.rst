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
