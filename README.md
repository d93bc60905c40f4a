# bidquadmixer

bidquadmixer is a fully differential, double-balanced Gilbert-cell I/Q down-conversion mixer on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It serves the direct-conversion LTE-M band 3 receiver of a wearable patch. It takes 1.7 to 1.9 GHz RF at a 100 ohm differential port, fed through an off-chip balun, and delivers I and Q at a 20 MHz IF through source followers. Matching sets the design, because the baseband is meant to run without I/Q gain or DC offset calibration.

Each channel has a resistively loaded LO buffer, an inductively source-degenerated common-source transconductor, an nfet switching quad and a res_high_po load with a pfet bleed and a source-follower IF buffer. One bias cell serves both channels. The I and Q transconductors share one input: their gates sit in parallel behind one gate-coil pair, and each device has its own source coil.

Three cells are drawn, pass DRC and LVS, and are simulated from their extracted layouts in every row: the core (transconductors, quads, loads and followers of both channels, as one common-centroid pair), the LO buffer (one cell, placed once for I and once for Q) and the bias cell. Only the coils and the wire loads between the cells stay as models. Every transconductor, switch and LO buffer pair finger is contacted at both ends, and the gate resistance of the drawn fingers, which neither the kit's models nor the capacitance-only extraction see, is computed from the layout and carried as resistors outside the drawn cells. A pin `en` puts the mixer to sleep: the reference, the mirrors, the tails and the quad gates are cut, and the nets behind coupling capacitors keep their charge, so the mixer draws a few nanoamps asleep and is back within 300 ns. A Python model (`bqm/model.py` with its readers in `bqm/`) gives IIP3 and the noise figure from block simulations of the same extracted core at each corner: a transient of the quads commutating with two RF tones driven into their sources, .ac of the transconductor and input network into the quads' running node, and .noise at static LO states. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

The model reads the conversion gain 0.24 to 0.46 dB above the transistors, inside the 0.5 dB agreement limit at every corner. The sign-off of the whole mixer and of each drawn cell give SIGNOFF PASS, every row met at every corner and every planted fault caught. `signoff/pending` lists what is still short: the model's 0.2 dB agreement aim, its bench's time against its reference transient under load, the gate resistance cost, and CI's count of conversion runs (see CPU time).

## Block diagram

```
              Lg 8.2 nH (Q 8), then the drawn gate resistance    Ls 1.5 nH (Q 8), one per device
 rf_p ──mmm─/\/── g_p ─┬─ gm_I+ ─┐   gm_Q+ ─┐
 rf_n ──mmm─/\/── g_n ─┼─ gm_I- ─┤   gm_Q- ─┤        (I and Q gates in parallel)
                       │         │          │
 vgm ── 20k ───────────┘     quad_I      quad_Q ── load_Q ── followers ── if_q_p, if_q_n
                                 │
                              load_I (520 ohm, 0.33 mA bleed, LO-sum caps) ── followers ── if_i_p, if_i_n
 lo_i_p/n ── C ──/\/── lo_buffer_I ── C ──/\/── quad_I gates (DC from vlo_cm; /\/ is the drawn gate resistance)
 lo_q_p/n ── C ──/\/── lo_buffer_Q ── C ──/\/── quad_Q gates
 ibias ── bqm_bias: reference diode, nfet and pfet mirrors, replica stack ── vgm, vlo_cm, vlo_in, vbleed
 en ──── bqm_bias: enable inverter, switches that divert the reference and cut the mirrors and vlo_cm
```

## Ports of bqm

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal, 1.62 to 1.98 V |
| rf_p, rf_n | input | 100 ohm differential from the balun. The pins have no DC path of their own, so the source must be DC-floating: a transformer secondary, or DC blocks of 22 pF to 100 pF a side. 100 pF is the largest allowed, and the wake-up bench uses it. Blocks near 10 pF slow the wake-up past 300 ns, and blocks over 100 pF lengthen the recovery after a long sleep (see Power-down). |
| lo_i_p, lo_i_n | input | I LO, 0.9 V differential peak at 1.8 GHz from 50 ohm, AC coupled |
| lo_q_p, lo_q_n | input | Q LO, the same, a quarter LO period behind the I LO |
| ibias | input | 100 uA reference current sourced into the pin. Turn it off while en is low. Left on, it flows to vss through the diversion switch (180 uW at 1.8 V), with the pin at 14 mV to 28 mV. |
| en | input | 1.8 V CMOS level, high to run, low to sleep |
| if_i_p, if_i_n | output | I follower outputs, for 10 kohm and 1 pF differential. With en low they are pulled up by the followers, whose sinks are off, to vdd less a threshold (1.45 V at tt, 1.21 V to 1.54 V over the corners). |
| if_q_p, if_q_n | output | Q follower outputs, the same |

The quadrature order is part of the interface. With the Q LO a quarter period behind the I LO and the RF above the LO, IF_Q leads IF_I by 90 degrees at the IF. An RF below the LO makes IF_Q lag. The row `iq_quadrature` holds the measured phase to 85 to 95 degrees at every corner, so a Q buffer wired to the I pins or a swapped pair fails sign-off even though every gain, offset and match row still passes.

## Power-down

Pull `en` low and turn the reference off to sleep. The bias cell then diverts the reference, cuts its nfet and pfet mirrors and pulls `vlo_cm` to vss, so the transconductors, quads, LO buffer tails, bleeds and follower sinks carry no current. `vgm`, `vlo_in` and the nets behind coupling capacitors keep their charge, because their discharge paths open rather than being pulled to a rail, so they need no recharge at wake-up. The datasheet's Power-down section gives the benches and what they leave out (DC blocks other than 100 pF, a long sleep, an LO left running, a reference left on).

| Corner | Sleep current | IF outputs asleep | Wake-up | Bias nets within 1 % | LO swing within 0.1 dB | IF outputs within 5 mV |
|---|---|---|---|---|---|---|
| limit | at most 1 uA at tt, 10 uA at every corner | | at most 300 ns | | | |
| tt | 0.59 nA | 1.446 V | 171.1 ns | 157.2 ns | 137.2 ns | 171.1 ns |
| ss | 5.07 nA | 1.306 V | 197.2 ns | 191.1 ns | 157.2 ns | 197.2 ns |
| ss_cold | 0.35 nA | 1.206 V | 190.6 ns | 183.9 ns | 155.0 ns | 190.6 ns |
| ff | 0.46 nA | 1.543 V | 148.9 ns | 127.8 ns | 120.0 ns | 148.9 ns |
| ff_hot | 7.77 nA | 1.315 V | 155.6 ns | 135.0 ns | 121.1 ns | 155.6 ns |
| ss_rc_low_hot | 5.07 nA | 1.306 V | 130.0 ns | 130.0 ns | 117.8 ns | 126.7 ns |

All figures are from the extracted cells: the sleep current and IF levels from the sign-off named under Results, the wake-up times from `make -j6 wake-up` on commit f51b264, of the same circuit. CI judges the wake-up at ss alone.

## Results

Every figure below comes from `make signoff` on commit 872c1a7 (`signoff run signoff/bidquadmixer.toml`, build/signoff/bidquadmixer/spec/values.csv there), which gave SIGNOFF PASS for all four configurations, unless another run is named. The three drawn cells are simulated from their extracted layouts (Magic, wiring capacitance only), with the drawn gate resistance outside them and the coils and the wire loads between the cells as models. Corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, high R and C), ss_cold (1.62 V, -20 C, high R and C), ff (1.98 V, -20 C, low R and C), ff_hot (1.62 V, 85 C, low R and C) and the project's own ss_rc_low_hot (ss, 1.62 V, 85 C, low R and C), a crossing where the bleed keeps the least headroom. The four model rows come from the model bench, which simulates the same extracted cells.

| Row | Limit | Worst | Where | Best | Source |
|---|---|---|---|---|---|
| Down-conversion, lower of I and Q, typical | at least 12 dB, tt | 18.52 dB | tt |  | extracted |
| Down-conversion, lower of I and Q | at least 12 dB | 16.38 dB | ff_hot | 19.46 dB | extracted |
| Conversion gain, I | at least 12 dB | 16.38 dB | ff_hot | 19.46 dB | extracted |
| Conversion gain, Q | at least 12 dB | 16.38 dB | ff_hot | 19.47 dB | extracted |
| Gain at the upper band edge, 1.90 GHz, lower of I and Q (project row) | at least 12 dB | 15.46 dB | ff_hot | 18.68 dB | extracted |
| S11, 1.7 to 1.9 GHz, LO static | at most -8 dB | -10.30 dB | ff_hot | -12.31 dB | extracted |
| S11 at 1.8 GHz, LO running | at most -8 dB | -13.11 dB | ff_hot | -16.61 dB | extracted |
| Supply current | at most 12 mA, tt | 9.38 mA | tt |  | extracted |
| I/Q imbalance | within 0.5 dB, 3 sigma of 30 | -0.157 dB | tt, 30 samples |  | extracted |
| IF DC offset, I | within 20 mV, 3 sigma of 30 | 9.67 mV | tt, 30 samples |  | extracted |
| IF DC offset, Q | within 20 mV, 3 sigma of 30 | -9.28 mV | tt, 30 samples |  | extracted |
| I/Q phase at the IF (project row) | 85 to 95 deg | 89.970 deg | ff_hot | 89.992 deg | extracted |
| I/Q phase at the IF, typical (project row) | 85 to 95 deg, tt | 89.980 deg | tt |  | extracted |
| Headroom, least Vds - Vdsat (project row) | at least 0.1 V | 0.127 V | ss_rc_low_hot | 0.214 V | extracted |
| Sleep current, en low, typical (project row) | at most 1 uA, tt | 0.59 nA | tt |  | extracted |
| Sleep current, en low (project row) | at most 10 uA | 7.77 nA | ff_hot | 0.35 nA | extracted |
| Wake-up from en rising (project row) | at most 300 ns, ss | 197.2 ns | ss |  | extracted |
| S11 stretch | at most -10 dB (stretch) | -10.30 dB | ff_hot | -12.31 dB | extracted |
| Gain stretch | at least 15 dB (stretch) | 16.38 dB | ff_hot | 19.46 dB | extracted |
| Two-tone IIP3, available power | at least -11 dBm, ss | -5.60 dBm | ss |  | model |
| DSB noise figure at 20 MHz (estimate) | at most 15 dB | 7.01 dB | ff_hot | 5.39 dB | model |
| Model against transistors, conversion gain | at most 0.5 dB | 0.46 dB | ff_hot | 0.24 dB | model and extracted |
| Model against transistors, slow corner (project row) | at most 0.5 dB, ss | 0.32 dB | ss |  | model and extracted |

The wake-up row runs at ss in CI, where the wake-up budget in `doc/design_review.rst` puts the slowest wake-up. `make -j6 wake-up` on commit f51b264, of the same circuit, ran it at every corner (see Power-down).

Drawing the LO buffer and the bias cell moved little. With only the LO buffer on its schematic and the other two cells extracted, the gain at tt reads 18.60 dB against 18.53 dB with all three extracted, and the offset without mismatch 0.15 mV (I) and -0.70 mV (Q) against 0.08 mV and -0.66 mV (mismatch bench without samples, runs outside CI on commit 872c1a7). The LO swing at the quad gates reads 0.753 V at tt extracted against 0.762 V on the schematic with its former estimated wire loads, and the duty cycle 50.013 % against 50.004 % (LO buffer note). Against the last sign-off with the LO buffer and bias on their schematics (commit 8ce5217), which also lacked the power-down switches, the gain at tt moved from 18.55 dB to 18.52 dB, the worst gain from 16.53 dB to 16.38 dB, the worst S11 from -10.46 dB to -10.30 dB, the supply current from 9.22 mA to 9.38 mA (the bias cell draws 0.63 mA besides the reference, against 0.39 mA, because its mirrors and replicas run at twice their former current for a faster wake-up) and the 3-sigma offsets from -9.51 and 10.01 mV to 9.67 and -9.28 mV.

The mismatch rows take 3 sigma about the mean of 30 fixed-seed samples at tt. The 300-sample run (`make mismatch-300`) was not repeated on this core. On the previous core, with 10 um transconductor fingers contacted at one end, it gave an imbalance of -0.151 dB and offsets of -8.08 mV (I) and 8.65 mV (Q) at 3 sigma. The stretch rows are printed and gate nothing.

The noise figure is an estimate from .noise with the switches held static at 8 LO states, because ngspice has no periodic noise analysis. The datasheet says how it is built. The two-tone transient on the extracted core (`make two-tone`, outside CI, on commit 8ce5217 with the LO buffer and bias on their schematics, not repeated since) gave -6.68 dBm at ss and -4.23 dBm at tt at -30 dBm a tone, against the model's -5.76 dBm and -4.89 dBm on that tree. Both met the IIP3 row, the transistors by 4.3 dB at ss.

Across the band, `make band` runs the band_edge bench from 1.72 to 1.90 GHz with the LO 20 MHz below, at every corner. On commit 74ca4b7, with the LO buffer and bias on their schematics, the lower of the I and Q gains stayed between 15.59 dB (ff_hot, 1.90 GHz) and 19.90 dB (ss_cold, 1.72 GHz), so the gain stretch of 15 dB held across the band. It was not repeated with the three cells drawn; the 1.90 GHz point of the sign-off above reads 15.46 dB at ff_hot. The datasheet plots the earlier run.

## Drawn cells

`make layout` builds the three drawn cells into `build/gds/`, each from its own klayout.db script in `layout/`. The scripts share a few drawing functions (rows of fingers, straps, vias, labels, centroids and the gate resistance of a strap) in `layout/draw.py`. `make layout-png` writes the three pictures in `doc/` from the GDS.

| Cell | Script | Size | Area | Configuration |
|---|---|---|---|---|
| bqm_core | `layout/bqm_core.py` | 60.60 um by 341.13 um | 20673 um2 | `signoff/bqm_core.toml` |
| bqm_lo_buffer (placed twice) | `layout/bqm_lo_buffer.py` | 88.40 um by 55.77 um | 4930 um2 | `signoff/bqm_lo_buffer.toml` |
| bqm_bias | `layout/bqm_bias.py` | 65.80 um by 103.37 um | 6802 um2 | `signoff/bqm_bias.toml` |

The sizes are those that each script prints. The three cells take 37,335 um2 together, the LO buffer counted twice, before the coils and the wiring between the cells.

### bqm_core

![bqm_core layout](doc/bqm_core_layout.png)

`layout/bqm_core.py` draws bqm_core with klayout.db shapes into `build/gds/bqm_core.gds` (`make layout`), and `layout/plot_core.py` writes the picture above from that GDS (`make layout-png`). The cell is 60.60 um by 341.13 um, 20673 um2 (the LVS check's area figure). The coils stay outside it.

From the bottom up, the core holds the gate-bias resistors, the transconductors, the quads, the bleeds, the load resistors with the six MIM capacitors over them, the followers and the sinks. Each device class is an array of 2-finger units (5-finger units for the sinks) in which I+, I-, Q+ and Q- are interleaved, and each second row is the row below it read backwards, so every device of a matched set has its centroid at the array centre. The transconductors are four rows of 5 um fingers, the other arrays two rows of their own fingers. The bleeds are one row, point-symmetric about the row centre, because a second row of 50 um fingers would stand taller than the loads. Each row has a dummy finger at both ends. The script computes the centroid of every device's gate (or resistor body) area from the drawn shapes, prints them, and stops with an error if two centroids of a matched set differ by more than 2.5 nm. The six MIM capacitors are single devices, placed mirror-symmetric with I on the left and Q on the right.

Each net has a met2 bus along each row, with vias from every finger's met1 strap, and met3 trunks in a channel on each side. The RF trunks are split between the sides by polarity and the LO and IF trunks by channel, with vss and vdd buses between the I and Q groups, and every trunk of a net family is drawn to one length. Every port and the internal nets di_p, di_n, dq_p, dq_n, li_p, li_n, lq_p and lq_n are labelled on metal in the top cell, so benches can probe them on the extracted netlist. The RF gate ports are labelled at the middle of the transconductor gate buses.

### Gate contacts and gate resistance

Every transconductor and switch finger has a poly strap at both ends, 75 nm from the diffusion, across the whole unit with its contacts 240 nm from the diffusion. Each transconductor row's lower straps drop onto the gate buses of the row below, whose unit at the same place is the twin of theirs on the same gate net, so only the lowest row has buses of its own under it. The transconductor straps hold three rows of contacts and their gate buses are 1.5 um wide. The quad rows have their own buses on both sides, and tap columns keep their 10 um fingers within latch-up reach of a tap.

The script computes each gate net's resistance from the drawn shapes and prints it: each finger's poly at 48.2 ohm a square (R/12 for a finger fed at both ends, R/3 at one) behind its neck to the strap, each strap's contacts (152 ohm a licon, 9.3 ohm an mcon) and its via, the fingers in parallel, then the gate buses (tapped along their length and fed from one end, R/3) and the met3 trunk from the port label to the buses. `spice/bqm_gate_res.spice` carries the transconductor and switch figures between the coils or LO buffers and the core, in the mixer and in the model's states deck, so LVS of the core is unchanged. `tests/test_gate_resistance.py` draws the core and holds the netlist to the printed figures.

| Gate net | Fingers | Contacted | Resistance (ohm) | Carried in the netlist |
|---|---|---|---|---|
| g_p | 96 of 5 um (I+ and Q+) | both ends | 2.22 | yes |
| g_n | 96 of 5 um (I- and Q-) | both ends | 2.20 | yes |
| loi_p, loi_n, loq_p, loq_n | 8 of 10 um each | both ends | 43.58 each | yes |
| LO buffer pair gates, gate_p and gate_n of bqm_lo_buffer | 4 of 5 um each | both ends | 45.25 each | yes, `spice/bqm_lo_gate_res.spice` |
| li_p, li_n, lq_p, lq_n (followers) | 12 of 15 um each | one end | 58.86 each | no |
| vbn (sinks) | 40 of 12 um | one end | 14.09 | no |
| vbleed (bleeds) | 32 of 50 um | one end | 54.21 | no |

The followers' gate resistance against their gate capacitance is a pole above 2 GHz, far from the 20 MHz IF, and the sinks and bleeds carry no signal on their gates, so these three stay out of the netlist.

The gate resistance left costs 0.54 dB of gain at tt: 18.52 dB with it and 19.06 dB with the transconductor gate resistors shorted (extracted cells, conversion bench at tt on commit 5b89596, the shorted run on a copy). The poly of the 96 fingers of 5 um on each side is 1.5 ohm of the 2.2 ohm, so the 0.3 dB that was aimed at needs shorter fingers, which would add about 64 devices to every transient and take CI past its CPU bar (see the CPU ledger). The design failure note "Gate resistance left out of every run" records the arrangements tried. The second straps add wiring capacitance on the gates (212 fF on g_p, against 52 fF on the previous core), for which the gate coils were retuned from 10.5 nH to 8.2 nH.

The centroids printed by `make layout`, in um, each shared by every device of its set:

| Set | Devices | Centroid |
|---|---|---|
| transconductors | I+, I-, Q+, Q- | (0, 58.5100) |
| switches | the eight switches of both quads | (0, 108.9075) |
| bleeds | I+, I-, Q+, Q- | (0, 156.1050) |
| load resistors | I+, I-, Q+, Q- | (0, 225.9850) |
| followers | I+, I-, Q+, Q- | (0, 288.4675) |
| sinks | I+, I-, Q+, Q- | (0, 326.8175) |
| gate-bias resistors | g_p, g_n | (0, 15.5800) |

On the schematic (`signoff sim signoff/bidquadmixer.toml conversion --corner tt --schematic`, which keeps the gate resistance but has none of the drawn wiring capacitance) the gain at tt read 18.66 dB against 18.55 dB extracted, on a tree before the LO buffer and bias were drawn (not repeated). The two are no longer a measure of what extraction costs, because the 8.2 nH coils are tuned for the extracted gate capacitance and the schematic sits above that resonance.

### bqm_lo_buffer

![bqm_lo_buffer layout](doc/bqm_lo_buffer_layout.png)

The LO buffer is mirrored about its vertical centre line, every positive-side net on the left. The pair is one row of two-finger units in the order XMP, XMN, XMN, XMP with a dummy at each end, and its four load segments lie in the order XRL_P, XRL_N, XRL_N, XRL_P, so both sides of each group share one centroid, which the script asserts and prints. Every pair finger (5 um by 0.15 um) is contacted at both ends. The script prints the pair's gate resistance, 45.25 ohm a side, and `spice/bqm_lo_gate_res.spice` carries it between each LO buffer's input coupling node and its pair gates in `bqm`, outside the drawn cell (`tests/test_lo_gate_resistance.py` holds the two together). The I and Q buffers are the same cell placed twice. The LO buffer note, `doc/lo_buffer.rst`, gives the arrangement and the figures by corner.

### bqm_bias

![bqm_bias layout](doc/bqm_bias_layout.png)

The bias cell's devices stand in rows stacked in one column, under three decoupling capacitors on met3 and met4. Each mirror is interleaved with its reference in one-finger units, with a dummy finger at each end of every row: the nfet mirror in one row (XM1 XM2 XM11 XM2 XM1), the pfet mirror in two rows of 24 fingers, the second the first read backwards. The script asserts and prints the centroids. The bias note, `doc/bias.rst`, gives the rows and the figures by corner.

### Sign-off of the drawn cells

`signoff run` of each cell's configuration (kind analog), in the `make signoff` on commit 872c1a7 named under Results, gives SIGNOFF PASS:

| Check | bqm_core | bqm_lo_buffer | bqm_bias |
|---|---|---|---|
| DRC, KLayout's deck and Magic's rules | no violation | no violation | no violation |
| LVS, after parallel fingers are merged | 42 devices and 19 ports match | 17 devices and 13 ports match | 29 devices and 8 ports match |
| Wiring capacitance extracted | 2596 fF | 416.5 fF | 899.4 fF |
| Row at every corner, extracted | core_function, lower of I and Q gain, at least 12 dB: 16.56 dB at worst (ff_hot), with the LO buffer and bias on their schematics | lo_swing, LO swing at the quad gates, at least 0.6 V: 0.686 V at worst (ff_hot) | lo_input_bias, vlo_in within 0.96 to 1.13 V: 0.989 V to 1.085 V |
| Layout fault, caught by LVS | q_quad_on_i_lo | lo_pair_drain_on_wrong_side | xmsd_gate_on_en |

## Headroom and crossings

The `headroom` row is taken from the conversion transient, with the LO running and -30 dBm of RF, over the 100 ns gain window. A one-finger kit device in the bench, outside the IP, copies the terminal voltages of each switch, transconductor, follower, sink and bleed of both channels through controlled sources, so it runs at that device's current density and its Vdsat is the device's. Only the core's named nets and ports are read, which survive extraction. The switch and transconductor probes read the core side of the gate resistors (`g_p`, `loi_p` and their kin), so they see each device's own gate. The row holds the least Vds - Vdsat of all 24 devices to 0.1 V at every corner.

With the three cells extracted the least margin is 0.127 V (ss_rc_low_hot, `make signoff` on commit 872c1a7). The crossings of the specification's ranges that no locked corner holds were run with `make -j8 crossings` on commit 872c1a7 (8 runs side by side): the conversion and s11 benches on the extracted cells, the bias and LO buffer benches on their extracted layouts, and the transconductor, quad and load benches on their schematics. The bias and LO buffer benches were also run on their schematics at every crossing (`signoff sim benches/crossings.toml BENCH --corner CROSSING --schematic`), where `vlo_in` stays between 1.022 V and 1.079 V and the LO swing at the quad gates between 0.708 V and 0.917 V. Every block works and every row holds there. The static switch and sink margins are from the quad and load block benches, the headroom from the conversion transient. The block_gm S11 comes from the schematic transconductors with the drawn gate wiring as an estimated load and without the gate resistance, so it reads 1 to 2 dB worse than the extracted S11 beside it.

| Crossing | Conditions | Gain (dB) | Headroom (V) | I/Q phase (deg) | block_gm S11 (dB) | S11, extracted (dB) | LO at quad, extracted (V) | LO pair Vds min, extracted (V) | vlo_cm, extracted (V) | vlo_in, extracted (V) | Static switch margin (V) | Static sink margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_rc_low_hot | ss, res and cap low, 1.62 V, 85 C | 16.86 | 0.127 | 89.984 | -9.7 | -11.4 | 0.675 | 0.502 | 1.060 | 1.023 | 0.708 | 0.339 |
| ss_rc_low_cold | ss, res and cap low, 1.62 V, -20 C | 17.56 | 0.123 | 89.990 | -10.7 | -12.4 | 0.653 | 0.545 | 1.079 | 1.026 | 0.772 | 0.351 |
| ff_rc_high_hot | ff, res and cap high, 1.62 V, 85 C | 17.99 | 0.184 | 89.966 | -8.6 | -10.4 | 0.809 | 0.272 | 1.086 | 1.051 | 0.538 | 0.272 |
| ff_rc_high_cold | ff, res and cap high, 1.98 V, -20 C | 20.62 | 0.282 | 89.966 | -9.4 | -11.3 | 0.829 | 0.561 | 1.120 | 1.078 | 0.933 | 0.592 |
| tt_low_hot | tt, 1.62 V, 85 C | 17.72 | 0.199 | 89.981 | -9.4 | -11.2 | 0.757 | 0.364 | 1.071 | 1.037 | 0.622 | 0.304 |
| tt_low_cold | tt, 1.62 V, -20 C | 18.65 | 0.197 | 89.982 | -10.1 | -11.9 | 0.738 | 0.398 | 1.088 | 1.037 | 0.689 | 0.317 |

## Set-up

The project needs `signoff`, the sign-off command installed on the machine. It judges every row of the locked limits at every corner: `signoff/bidquadmixer.limits.toml` for the mixer, `signoff/bqm_core.limits.toml` for the drawn core, and `signoff/bqm_blocks.limits.toml` (the kind, the kit and the five corners) for the drawn LO buffer and bias cell. Only SIGNOFF PASS is signed off. It also needs ngspice, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`, GNU make, patch and Python 3 with numpy, scipy, scikit-rf, pytest, matplotlib and klayout. `.ci/run` installs the packages and runs the tests as CI does.

Run the sign-off on every configuration in `signoff/` (`bidquadmixer.toml`, `bqm_core.toml`, `bqm_lo_buffer.toml` and `bqm_bias.toml`; this builds the three layouts first):

```
make signoff
```

Run the tests (the pytest tests of the extractors, the model, the wake-up reader, the gate resistance and the plot script, then the same sign-off):

```
make test
```

While designing, run one bench at one corner, for example `make conversion CORNER=ss`, `make model CORNER=ff`, or a block bench such as `make block_gm`. The longer runs, recorded in `doc/design_review.rst`, are `make -j8 crossings` (each block bench and the conversion and s11 benches at the crossings of the specification's ranges, from `benches/crossings.toml`), `make -j3 band` (the band_edge bench from 1.72 to 1.90 GHz at every corner) with `make band-plot`, `make mismatch-300`, `make -j2 mismatch-corners` (30 samples at ss and ff_hot), `make two-tone` (the two-tone transient at tt and ss, from `benches/cross_checks.toml`), `make load-offset-300`, `make -j6 wake-up` (the wake_up bench at every corner, where CI runs ss alone) and `make ledger` (the CPU ledger below, each bench alone at tt; run it with nothing else on the machine). `make plots` draws the datasheet's plots from the last `make signoff`.

## Blocks

Each leaf cell has a bench of its own in `benches/blocks/`, loaded by its next stage. The figures below come from the schematic at tt on commit 872c1a7: `make blocks` (`signoff sim signoff/bidquadmixer.toml BENCH --corner tt`) for the transconductor, quad and load, and the same with `--schematic` for the bias cell and the LO buffer, which the configuration otherwise takes from their extracted layouts. The load, LO buffer and bias notes in `doc/` give them at every corner.

| Cell | Bench | Figures at tt |
|---|---|---|
| bqm_bias | block_bias | vgm 0.733 V, vlo_cm 1.098 V, vlo_in 1.050 V, vbleed 0.738 V, replica source 0.296 V, 0.63 mA besides the reference |
| bqm_lo_buffer | block_lo_buffer | 0.828 V differential peak at the quad gates on the schematic without wire loads and 0.753 V extracted, duty cycle 50.00 %, tail 1.15 mA |
| bqm_gm | block_gm | 0.963 mA a device, drain at 0.306 V, 40.5 mS steered at 0.6 V, S11 -9.9 dB balanced and -12.4 dB steered (with the drawn gate wiring as a load, without the gate resistance) |
| bqm_quad | block_quad | source at 0.309 V balanced and 0.513 V steered, 100 % steering at 0.6 V, switch 0.82 V above Vdsat |
| bqm_load | block_load | 413 ohm transimpedance at 20 MHz, follower -1.67 dB, LO sum rejected by 42.5 dB differential and 21.7 dB common mode, sink 0.47 V and bleed 0.29 V above Vdsat |

The transconductor devices are 240 um by 0.15 um in 48 fingers of 5 um, each with its own 1.5 nH source coil, behind an 8.2 nH gate coil a side. The bias cell sets their gate from a 6-finger slice of the same fingers at the same density, with a switch finger stacked on the slice drain and gated from vlo_cm, so the slice drain sits where the quad holds the transconductor drain. The quad gate common mode vlo_cm comes from a 10 um switch finger at the quad's balanced density over 2.4 kohm, which holds the transconductor drain near 0.3 V. Every mirror keeps the finger width of its reference, because the kit's models move the current by several percent between 5 um and 10 um fingers. The bleed reference is one 60 um pfet finger at 50 uA, so each 50 um bleed finger carries 42 uA.

## Benches

| Bench | Deck | What it prints |
|---|---|---|
| conversion | `benches/conversion.sp`, then `bqm.fft` | cg_i_db, cg_q_db, cg_min_db, supply_ma, iq_phase_deg, gm_i_run_ma, gm_q_run_ma, headroom_v and its margins by device class |
| band_edge | `benches/band_edge.sp`, then `bqm.fft band_edge` | cg_i_db, cg_q_db, cg_min_db and iq_phase_deg at RF 1.90 GHz, LO 1.88 GHz, or at the frequencies that `--at rf_hz=... --at lo_hz=...` sets |
| s11 | `benches/s11.sp`, .ac with the LO pins at DC | s11_db (worst over the band), s11_1g8_db, gm_i_op_ma, gm_q_op_ma |
| s11_transient | `benches/s11_transient.sp`, then `bqm.fft` | s11_db at 1.8 GHz, LO running |
| mismatch | `benches/mismatch.sp`, then `bqm.fft`, one transient a sample | offset_i_mv, offset_q_mv, imbalance_db, cg_i_db, cg_q_db, iq_phase_deg |
| sleep | `benches/sleep.sp`, 11.1 ns transient from the operating point with en low, reference from its own source | sleep_ua (the current of vdd alone, averaged over 10 LO periods from 5.56 ns), if_sleep_v, ibias_v |
| wake_up | `benches/wake_up.sp`, then `bqm.wake` | bias_settle_ns, lo_swing_settle_ns, if_settle_ns and wake_up_ns, the latest of the three, from en rising |
| model | `python3 -m bqm.model`, decks in `benches/model/` | iip3_dbm, nf_dsb_db, cg_error_db, the model's and the transistors' gains by channel, the quad's conversion and node, each stage's intercept, offset and imbalance at 3 sigma, and the CPU seconds of its reference transient (reference_s) and of its own decks (model_s) |
| block_* | `benches/blocks/*.sp` | one leaf cell each, with its next stage as load |

The conversion transient settles for 60 ns and takes the gain over the next 100 ns, which holds 182 RF periods, 180 LO periods and 2 IF periods. RF is -30 dBm available at 1.82 GHz, and the LO is 1.8 GHz. The band_edge transient has the same settling and window, which holds 190 RF, 188 LO and 2 IF periods. The mismatch transient reads the offsets with the RF port terminated from 30 to 40 ns (18 LO periods), turns the RF on at 40 ns and takes the gains from 50 to 150 ns. The s11_transient run reads the LO leakage at the port from 20 to 30 ns, turns the RF on at 30 ns and takes S11 from 35 to 45 ns, after subtracting the leakage. The sign-off transients take steps of at most 10 ps and solve with KLU. Against 5 ps steps at tt, ss and ff_hot the 10 ps steps moved the gains by 0.01 dB, the headroom by 0.1 mV and the offsets by 0.01 mV, and KLU gave the conversion bench's figures at tt to the last printed digit (one-off runs, not kept). The model's states deck keeps the default solver, because KLU breaks .noise. The two-tone transient keeps 5 ps steps.

`bqm/fft.py` is the extractor behind these benches. It projects each tone over a window of whole periods with the trapezoidal rule on the raw, non-uniform time steps, and it fails on a missing, garbled or truncated file and on a window that is not whole or is under-sampled. The band_edge extraction takes the RF and LO frequencies as arguments and the IF as their difference. Its tests are in `tests/test_fft.py`, with their inputs in `tests/cases/`.

## Planted faults

| Fault | Patch | Check that catches it |
|---|---|---|
| quad_uncrossed | the second switch pair of each quad on the wrong outputs, in `spice/bqm_quad.spice` and `layout/bqm_core.py` together, with the GDS rebuilt | function_typical (the mixer stops converting) |
| q_lo_on_i_pins | the Q LO buffer on the I LO pins, in `spice/bqm.spice` | iq_quadrature_typical, the quadrature row at tt alone, so that the fault reruns one conversion transient |
| q_quad_on_i_lo | the Q quad's gate straps on the I LO net, in `layout/bqm_core.py`, with the GDS rebuilt | LVS of bqm_core |
| replica_resistor_tenth | both vlo_cm replica resistors at a tenth of their length, in `spice/bqm_bias.spice` and `layout/bqm_bias.py` together, with the GDS rebuilt | model_agreement_slow, the agreement row at ss alone (vlo_cm falls from 1.152 V to 0.827 V at ss, the transistors' gain at ss falls from 18.80 dB to 17.34 dB, and the model, whose transconductor is linearised at a held drain, reads 0.82 dB above them) |
| reference_not_diverted | the switch that diverts the reference in sleep left out, in `spice/bqm_bias.spice` and `layout/bqm_bias.py` together, with the GDS rebuilt | sleep_current_typical, the sleep row at tt alone, so that the fault reruns one short sleep transient (2.80 mA asleep under it, against 0.59 nA) |
| lo_pair_drain_on_wrong_side | the drain stripes of the LO buffer's p-side pair transistor on the other drain bus, in `layout/bqm_lo_buffer.py` | LVS of bqm_lo_buffer |
| xmsd_gate_on_en | the reference diversion switch gated from en instead of en_b, in `layout/bqm_bias.py` | LVS of bqm_bias |

The bias-slice fault of the previous core (two thirds of the slice's fingers) is no longer caught by any row: on this core the model's IIP3 at ss stays at -9.34 dBm under it, above the -11 dBm limit (model bench on a patched copy). Slices of half and of twice the fingers, and a reference diode of one or four fingers, gave -9.22 to -4.19 dBm, so the replica resistor took its place. On the rebuilt model the replica fault leaves the IIP3 at -7.73 dBm at ss, above the -11 dBm limit, so it is judged on `model_agreement_slow`, which reads 0.82 dB under it against its 0.5 dB limit (model bench at ss and block_bias at ss on a patched copy of commit f51b264, with all three cells extracted).

## CPU time

CI's cost is counted in conversion runs: each bench's CPU time alone, over one extracted conversion run's at tt alone, measured in one sitting, times how often CI runs it. CI is kept at or under 65. `make ledger` (`bqm/ledger.py`) runs each bench that CI runs, alone at tt with `signoff sim ... --corner tt -j 1`, one after another, and prints the table below from the CPU time of every process that each run started (the mismatch bench with 2 samples, halved). Run it with nothing else on the machine. The conversion runs of the drawn core's configuration, whose LO buffers and bias are schematics, are counted at the mixer's cost. ngspice runs on one thread a run.

The sitting below was one, on this machine (8 cores), on the day of commit 872c1a7: the "after" columns on that commit, with the three cells drawn, and the "before" columns right after on commit a833aec, before the LO buffer and the bias cell were drawn and the power-down was added (`python3 bqm/ledger.py` of commit 872c1a7 run in a checkout of a833aec on its benches).

| Bench | Runs in CI | CPU alone at tt, before | Conversion runs in CI, before | CPU alone at tt, after | Conversion runs in CI, after |
|---|---|---|---|---|---|
| conversion | 13: 6 corners of the mixer, 5 of the drawn core, faults quad_uncrossed and q_lo_on_i_pins | 116.6 s | 13.0 | 188.3 s | 13.0 |
| band_edge | 6 corners | 103.6 s | 5.3 | 163.3 s | 5.2 |
| s11 | 6 corners | 9.3 s | 0.5 | 10.4 s | 0.3 |
| s11_transient | 6 corners | 40.9 s | 2.1 | 54.8 s | 1.7 |
| mismatch, one sample | 30 samples at tt | 112.9 s | 29.1 | 162.5 s | 25.9 |
| model (its reference transient and its own decks) | 6 corners and the fault replica_resistor_tenth | 203.6 s | 12.2 | 344.7 s | 12.8 |
| sleep | 6 corners and the fault reference_not_diverted | | | 14.9 s | 0.6 |
| wake_up | ss | | | 530.7 s | 2.8 |
| block_lo_buffer | 5 corners of the LO buffer's configuration | | | 17.5 s | 0.5 |
| block_bias | 5 corners of the bias cell's configuration | | | 4.3 s | 0.1 |
| total, before layout, extraction, DRC, LVS and pytest | | | 62.2 | | 62.9 |

Extracted, the two LO buffers and the bias cell put 172 transistor fingers, dummies included, into every transient of the mixer (36 in each LO buffer, 100 in the bias cell, where the schematics hold 3 and 21 transistors of several fingers), and made one conversion run 1.61 times as costly (188.3 s against 116.6 s), and the mismatch bench 1.44 times. Counted in conversion runs, CI moved from 62.2 to 62.9, inside the 65: the two power-down benches add 3.4 and the two cells' configurations 0.6, and the mismatch bench, whose deck gained less than the conversion run, gives back 3.2. In CPU seconds the same count is about 11,840 s against about 7,250 s, or about 99 minutes on a 2-core machine of this kind. The wake-up bench, 2.8 conversion runs, runs at ss alone in CI. Alone at tt the model's own decks took 162.9 s against 168.2 s for its reference transient (0.97), before 97.7 s against 95.4 s (1.02); `signoff/pending` lists their ratio under load. The block benches of the transconductor, quad and load are not run in CI, because no row uses them. `make mismatch-300`, outside CI, was not run on this tree.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: bqm_bias, bqm_lo_buffer, bqm_gm, bqm_quad, bqm_load (the leaf cells), bqm_coil, bqm_gate_res and bqm_lo_gate_res (the drawn gate resistance), bqm_core and bqm |
| `layout/` | the klayout.db scripts that draw bqm_core, bqm_lo_buffer and bqm_bias, the drawing functions they share (`draw.py`), and the script that pictures a cell |
| `benches/` | ngspice decks, the shared bench parts in `bqm_bench.spice`, the block benches in `blocks/`, the model's decks in `model/`, and the configurations of the crossing corners and the cross-checks |
| `bqm/` | the FFT gain extractor, the model's equations (`model.py`), its reader of the extracted core (`core.py`), the kit's mismatch expressions (`kit.py`) and its ngspice decks and printed values (`ngspice.py`), the two-tone extractor, the mismatch sample summary, the wake-up extractor (`wake.py`) and the CPU ledger (`ledger.py`) |
| `signoff/` | the locked limits, the four configurations and the pending list |
| `tests/` | tests of the extractors, the model, the wake-up reader, the CPU ledger, the gate resistance of the core and of the LO buffer, and the plot script, their cases, and the planted faults in `faults/` |
| `doc/` | the datasheet and its plots with the script that draws them, the layout pictures, the design review table, the block notes (load, LO buffer, bias) and the design failure notes |

## Open items

`signoff/pending` lists every row that is not met and every part that is not built. CI prints it. Nothing in it may be released.
