# bidquadmixer

bidquadmixer is a fully differential, double-balanced Gilbert-cell I/Q down-conversion mixer on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It serves the direct-conversion LTE-M band 3 receiver of a wearable patch. It takes 1.7 to 1.9 GHz RF at a 100 ohm differential port, fed through an off-chip balun, and delivers I and Q at a 20 MHz IF through source followers. Matching sets the design, because the baseband is meant to run without I/Q gain or DC offset calibration.

Each channel has a resistively loaded LO buffer, an inductively source-degenerated common-source transconductor, an nfet switching quad and a res_high_po load with a pfet bleed and a source-follower IF buffer. One bias cell serves both channels. The I and Q transconductors share one input: their gates sit in parallel behind one gate-coil pair, and each device has its own source coil.

The core (transconductors, quads, loads and followers of both channels) is drawn as one common-centroid pair, passes DRC and LVS, and every row is simulated on its extracted layout. Every transconductor and switch finger is contacted at both ends, and the gate resistance of the drawn fingers, which neither the kit's models nor the capacitance-only extraction see, is computed from the layout and carried as resistors between the coils or LO buffers and the core. The bias cell and the LO buffers stay schematic. A Python model (`bqm/model.py` with its readers in `bqm/`) gives IIP3 and the noise figure from block simulations of the same extracted core at each corner: a transient of the quads commutating with two RF tones driven into their sources, .ac of the transconductor and input network into the quads' running node, and .noise at static LO states. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

The model reads the conversion gain 0.25 to 0.44 dB above the transistors, inside the 0.5 dB agreement limit at every corner, and its IIP3 within 1 dB of the two-tone transistor transient at tt and ss. The sign-off of the whole mixer and of the drawn core each give SIGNOFF PASS. `signoff/pending` lists what is still short: the model's 0.2 dB agreement aim, its bench's time against its reference transient at two corners under CI's load, and the gate resistance cost.

## Block diagram

```
              Lg 8.2 nH (Q 8), then the drawn gate resistance    Ls 1.5 nH (Q 8), one per device
 rf_p ──mmm─/\/── g_p ─┬─ gm_I+ ─┐   gm_Q+ ─┐
 rf_n ──mmm─/\/── g_n ─┼─ gm_I- ─┤   gm_Q- ─┤        (I and Q gates in parallel)
                       │         │          │
 vgm ── 20k ───────────┘     quad_I      quad_Q ── load_Q ── followers ── if_q_p, if_q_n
                                 │
                              load_I (520 ohm, 0.33 mA bleed, LO-sum caps) ── followers ── if_i_p, if_i_n
 lo_i_p/n ── C ── lo_buffer_I ── C ──/\/── quad_I gates (DC from vlo_cm)
 lo_q_p/n ── C ── lo_buffer_Q ── C ──/\/── quad_Q gates
 ibias ── bqm_bias: reference diode, nfet and pfet mirrors, replica stack ── vgm, vlo_cm, vlo_in, vbleed
```

## Ports of bqm

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal, 1.62 to 1.98 V |
| rf_p, rf_n | input | 100 ohm differential from the balun. The pins have no DC path of their own, so the source must be DC-floating: a transformer secondary, or DC blocks of at least 100 pF a side. Blocks between about 5 pF and 50 pF slow the wake-up past 300 ns (see Power-down). |
| lo_i_p, lo_i_n | input | I LO, 0.9 V differential peak at 1.8 GHz from 50 ohm, AC coupled |
| lo_q_p, lo_q_n | input | Q LO, the same, a quarter LO period behind the I LO |
| ibias | input | 100 uA reference current sourced into the pin. Turn it off while en is low. Left on, it flows to vss through the diversion switch (180 uW at 1.8 V), with the pin at about 20 mV. |
| en | input | 1.8 V CMOS level, high to run, low to sleep |
| if_i_p, if_i_n | output | I follower outputs, for 10 kohm and 1 pF differential. With en low they are pulled up by the followers, whose sinks are off, to vdd less a threshold (1.45 V at tt, 1.31 V at ss). |
| if_q_p, if_q_n | output | Q follower outputs, the same |

The quadrature order is part of the interface. With the Q LO a quarter period behind the I LO and the RF above the LO, IF_Q leads IF_I by 90 degrees at the IF. An RF below the LO makes IF_Q lag. The row `iq_quadrature` holds the measured phase to 85 to 95 degrees at every corner, so a Q buffer wired to the I pins or a swapped pair fails sign-off even though every gain, offset and match row still passes.

## Results

Every figure below comes from `signoff run signoff/bidquadmixer.toml` in the clean-clone run of `.ci/run` on commit 8ce5217, with an empty HOME (build/signoff/bidquadmixer/spec/values.csv there). Its transistor figures equal those of the run on commit 56dcbab to the last printed digit, as the circuit is the same, and its only failure was the pending row of model_agreement, which that commit still carried after the row was met. The runs outside CI named below (`make band`, `make -j4 crossings`, `make -j2 mismatch-corners` and the one-off gate resistance runs) were made on commit 74ca4b7, which differs only in the solver (KLU gives the same printed figures), the quadrature fault's row and the mismatch transient's windows, and `make two-tone` on commit 8ce5217. bqm_core is simulated from its extracted layout (Magic, wiring capacitance only) with the drawn gate resistance outside it, and with the bias cell, the LO buffers and the coils on the schematic. Corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, high R and C), ss_cold (1.62 V, -20 C, high R and C), ff (1.98 V, -20 C, low R and C), ff_hot (1.62 V, 85 C, low R and C) and the project's own ss_rc_low_hot (ss, 1.62 V, 85 C, low R and C), a crossing where the bleed keeps the least headroom. The last four rows come from the model bench, which simulates the same extracted core.

| Row | Limit | Worst | Where | Best | Source |
|---|---|---|---|---|---|
| Down-conversion, lower of I and Q, typical | at least 12 dB, tt | 18.55 dB | tt |  | extracted core |
| Down-conversion, lower of I and Q | at least 12 dB | 16.53 dB | ff_hot | 19.33 dB | extracted core |
| Conversion gain, I | at least 12 dB | 16.53 dB | ff_hot | 19.33 dB | extracted core |
| Conversion gain, Q | at least 12 dB | 16.53 dB | ff_hot | 19.33 dB | extracted core |
| Gain at the upper band edge, 1.90 GHz, lower of I and Q (project row) | at least 12 dB | 15.59 dB | ff_hot | 18.54 dB | extracted core |
| S11, 1.7 to 1.9 GHz, LO static | at most -8 dB | -10.46 dB | ff_hot | -12.21 dB | extracted core |
| S11 at 1.8 GHz, LO running | at most -8 dB | -13.23 dB | ff_hot | -16.52 dB | extracted core |
| Supply current | at most 12 mA, tt | 9.22 mA | tt |  | extracted core |
| I/Q imbalance | within 0.5 dB, 3 sigma of 30 | -0.120 dB | tt, 30 samples |  | extracted core |
| IF DC offset, I | within 20 mV, 3 sigma of 30 | -9.51 mV | tt, 30 samples |  | extracted core |
| IF DC offset, Q | within 20 mV, 3 sigma of 30 | 10.01 mV | tt, 30 samples |  | extracted core |
| I/Q phase at the IF (project row) | 85 to 95 deg | 89.973 deg | ff | 89.994 deg | extracted core |
| I/Q phase at the IF, typical (project row) | 85 to 95 deg, tt | 89.988 deg | tt |  | extracted core |
| Headroom, least Vds - Vdsat (project row) | at least 0.1 V | 0.121 V | ss_rc_low_hot | 0.215 V | extracted core |
| S11 stretch | at most -10 dB (stretch) | -10.46 dB | ff_hot | -12.21 dB | extracted core |
| Gain stretch | at least 15 dB (stretch) | 16.53 dB | ff_hot | 19.33 dB | extracted core |
| Two-tone IIP3, available power | at least -11 dBm, ss | -5.76 dBm | ss |  | model |
| DSB noise figure at 20 MHz (estimate) | at most 15 dB | 7.02 dB | ff_hot | 5.37 dB | model |
| Model against transistors, conversion gain | at most 0.5 dB | 0.44 dB | ff_hot | 0.25 dB | model and extracted core |
| Model against transistors, slow corner (project row) | at most 0.5 dB, ss | 0.32 dB | ss |  | model and extracted core |

The mismatch rows take 3 sigma about the mean of 30 fixed-seed samples at tt. The 300-sample run (`make mismatch-300`) was not repeated on this core. On the previous core, with 10 um transconductor fingers contacted at one end, it gave an imbalance of -0.151 dB and offsets of -8.08 mV (I) and 8.65 mV (Q) at 3 sigma. The stretch rows are printed and gate nothing.

The noise figure is an estimate from .noise with the switches held static at 8 LO states, because ngspice has no periodic noise analysis. The datasheet says how it is built. The two-tone transient on the extracted core (`make two-tone`, outside CI) gives -6.68 dBm at ss and -4.23 dBm at tt at -30 dBm a tone, so the model's IIP3 reads 0.92 dB high at ss and 0.66 dB low at tt. Both meet the IIP3 row, the transistors by 4.3 dB at ss.

Across the band, `make band` runs the band_edge bench from 1.72 to 1.90 GHz with the LO 20 MHz below, at every corner. The lower of the I and Q gains stays between 15.59 dB (ff_hot, 1.90 GHz) and 19.90 dB (ss_cold, 1.72 GHz) on the extracted core, so the gain stretch of 15 dB holds across the band. The datasheet plots it.

## Drawn core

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
| li_p, li_n, lq_p, lq_n (followers) | 12 of 15 um each | one end | 58.86 each | no |
| vbn (sinks) | 40 of 12 um | one end | 14.09 | no |
| vbleed (bleeds) | 32 of 50 um | one end | 54.21 | no |

The followers' gate resistance against their gate capacitance is a pole above 2 GHz, far from the 20 MHz IF, and the sinks and bleeds carry no signal on their gates, so these three stay out of the netlist.

The gate resistance left costs 0.53 dB of gain at tt: 18.55 dB with it and 19.09 dB with the transconductor gate resistors shorted (conversion bench at tt, one-off runs on this core, not kept). The poly of the 96 fingers of 5 um on each side is 1.5 ohm of the 2.2 ohm, so the 0.3 dB that was aimed at needs shorter fingers, which would add about 64 devices to every transient and take CI past its CPU bar (see the CPU ledger). The design failure note "Gate resistance left out of every run" records the arrangements tried. The second straps add wiring capacitance on the gates (212 fF on g_p, against 52 fF on the previous core), for which the gate coils were retuned from 10.5 nH to 8.2 nH.

`signoff run signoff/bqm_core.toml` (the drawn core alone, kind analog, in the same clean-clone run) gives SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC | no violation in the kit's KLayout deck or in Magic's full rules |
| LVS | 42 devices (after parallel fingers are merged) and 19 ports match |
| Extracted netlist | 332 nfet fingers (20 of them dummies), 34 pfet fingers (2 dummies), 24 res_high_po segments, 6 MIM capacitors, 230 wiring capacitors |
| core_function, lower of I and Q gain, extracted | 16.53 dB at worst (ff_hot), at least 12 dB, the conversion bench of the mixer's configuration |
| Layout fault q_quad_on_i_lo | caught by LVS |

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

On the schematic (`signoff sim signoff/bidquadmixer.toml conversion --corner tt --schematic`, which keeps the gate resistance but has none of the drawn wiring capacitance) the gain at tt reads 18.66 dB against 18.55 dB extracted. The two are no longer a measure of what extraction costs, because the 8.2 nH coils are tuned for the extracted gate capacitance and the schematic sits above that resonance.

## Headroom and crossings

The `headroom` row is taken from the conversion transient, with the LO running and -30 dBm of RF, over the 100 ns gain window. A one-finger kit device in the bench, outside the IP, copies the terminal voltages of each switch, transconductor, follower, sink and bleed of both channels through controlled sources, so it runs at that device's current density and its Vdsat is the device's. Only the core's named nets and ports are read, which survive extraction. The switch and transconductor probes read the core side of the gate resistors (`g_p`, `loi_p` and their kin), so they see each device's own gate. The row holds the least Vds - Vdsat of all 24 devices to 0.1 V at every corner.

On the extracted core the least margin is 0.121 V (ss_rc_low_hot). The crossings of the specification's ranges that no locked corner holds were run once with `make -j4 crossings` on this tree: the conversion and s11 benches on the extracted core, each block bench on its schematic (the s11 bench joined the target afterwards and was run with the same command). Every block works and every row holds there. The static switch and sink margins are from the quad and load block benches, the headroom from the conversion transient. The block_gm S11 comes from the schematic transconductors with the drawn gate wiring as an estimated load and without the gate resistance, so it reads 1 to 2 dB worse than the extracted S11 beside it.

| Crossing | Conditions | Gain (dB) | Headroom (V) | I/Q phase (deg) | block_gm S11 (dB) | S11, extracted (dB) | LO at quad (V) | LO pair Vds min (V) | vlo_cm (V) | Static switch margin (V) | Static sink margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_rc_low_hot | ss, res and cap low, 1.62 V, 85 C | 16.78 | 0.121 | 89.994 | -9.7 | -11.4 | 0.683 | 0.489 | 1.059 | 0.708 | 0.339 |
| ss_rc_low_cold | ss, res and cap low, 1.62 V, -20 C | 17.45 | 0.115 | 89.988 | -10.6 | -12.3 | 0.661 | 0.532 | 1.079 | 0.772 | 0.351 |
| ff_rc_high_hot | ff, res and cap high, 1.62 V, 85 C | 18.08 | 0.149 | 89.963 | -8.7 | -10.6 | 0.820 | 0.265 | 1.086 | 0.538 | 0.272 |
| ff_rc_high_cold | ff, res and cap high, 1.98 V, -20 C | 20.76 | 0.272 | 89.966 | -9.6 | -11.4 | 0.837 | 0.555 | 1.121 | 0.933 | 0.592 |
| tt_low_hot | tt, 1.62 V, 85 C | 17.77 | 0.197 | 89.984 | -9.4 | -11.2 | 0.767 | 0.353 | 1.071 | 0.622 | 0.304 |
| tt_low_cold | tt, 1.62 V, -20 C | 18.67 | 0.199 | 89.978 | -10.1 | -12.0 | 0.747 | 0.388 | 1.088 | 0.689 | 0.317 |

## Set-up

The project needs `signoff`, the sign-off command installed on the machine. It judges every row of the locked limits in `signoff/bidquadmixer.limits.toml` and `signoff/bqm_core.limits.toml` at every corner. Only SIGNOFF PASS is signed off. It also needs ngspice, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`, GNU make, patch and Python 3 with numpy, scipy, scikit-rf, pytest, matplotlib and klayout. `.ci/run` installs the packages and runs the tests as CI does. `signoff/bqm_blocks.limits.toml` holds the locked kind, kit and corners for the leaf cells that are still to be drawn, and no configuration includes it yet.

Run the sign-off on every configuration in `signoff/` (this builds the layout first):

```
make signoff
```

Run the tests (the pytest tests of the extractors, the model, the gate resistance and the plot script, then the same sign-off):

```
make test
```

While designing, run one bench at one corner, for example `make conversion CORNER=ss`, `make model CORNER=ff`, or a block bench such as `make block_gm`. The longer runs, recorded in `doc/design_review.rst`, are `make -j4 crossings` (each block bench and the conversion and s11 benches at the crossings of the specification's ranges, from `benches/crossings.toml`), `make -j3 band` (the band_edge bench from 1.72 to 1.90 GHz at every corner) with `make band-plot`, `make mismatch-300`, `make -j2 mismatch-corners` (30 samples at ss and ff_hot), `make two-tone` (the two-tone transient at tt and ss, from `benches/cross_checks.toml`) and `make load-offset-300`. `make plots` draws the datasheet's plots from the last `make signoff`.

## Blocks

Each leaf cell has a bench of its own in `benches/blocks/`, loaded by its next stage. The figures below come from the schematic at tt, from `make blocks` (`signoff sim signoff/bidquadmixer.toml BENCH --corner tt`) on this tree. The load and LO buffer notes in `doc/` give them at every corner for the cells as they were when those notes were written.

| Cell | Bench | Figures at tt |
|---|---|---|
| bqm_bias | block_bias | vgm 0.734 V, vlo_cm 1.098 V, vlo_in 1.042 V, vbleed 0.738 V, replica source 0.296 V, 0.39 mA besides the reference |
| bqm_lo_buffer | block_lo_buffer | 0.763 V differential peak at the quad gates, duty cycle 50.00 %, tail 1.15 mA |
| bqm_gm | block_gm | 0.981 mA a device, drain at 0.305 V, 38.1 mS steered at 0.3 V and 40.7 mS at 0.6 V, S11 -10.0 dB balanced and -12.4 dB steered (with the drawn gate wiring as a load, without the gate resistance) |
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
| replica_resistor_tenth | the vlo_cm replica resistor at a tenth of its length, in `spice/bqm_bias.spice` | model_agreement_slow, the agreement row at ss alone (the transconductor drains sit near 0.13 V with the LO running, the transistors' gain at ss falls by 2.1 dB, and the model, whose transconductor is linearised at a held drain, reads 1.80 dB above them) |

The bias-slice fault of the previous core (two thirds of the slice's fingers) is no longer caught by any row: on this core the model's IIP3 at ss stays at -9.34 dBm under it, above the -11 dBm limit (model bench on a patched copy). Slices of half and of twice the fingers, and a reference diode of one or four fingers, gave -9.22 to -4.19 dBm, so the replica resistor took its place. On the rebuilt model the replica fault leaves the IIP3 at -6.35 dBm at ss, so it is judged on `model_agreement_slow`, which reads 1.80 dB under it against its 0.5 dB limit (model bench at ss on a patched copy).

## CPU time

CI's cost is counted in conversion runs: each bench's CPU time alone, over one extracted conversion run's at tt alone, measured in one sitting, times how often CI runs it. CI is kept at or under 65, which is about 100 minutes on a 2-core machine of this kind. The sitting was on this machine (8 cores), commit 8ce5217, with `/usr/bin/time` around `signoff sim signoff/bidquadmixer.toml BENCH --corner tt`, one bench at a time with nothing else running (the mismatch bench with 2 samples side by side, halved). One conversion run took 82.5 CPU s. ngspice runs on one thread a run. The block benches are not run in CI, because no row uses them.

| Bench | CPU alone at tt | Conversion runs | Runs in CI | Conversion runs in CI |
|---|---|---|---|---|
| conversion | 82.5 s | 1.00 | 11 (6 corners of the mixer, 5 of the drawn core) | 11.0 |
| band_edge | 62.6 s | 0.76 | 6 | 4.6 |
| s11 | 5.5 s | 0.07 | 6 | 0.4 |
| s11_transient | 24.5 s | 0.30 | 6 | 1.8 |
| mismatch, one sample | 79.8 s | 0.97 | 30 | 29.0 |
| model (its reference transient 86.0 s, its own decks 73.0 s) | 164.9 s | 2.00 | 6 | 12.0 |
| faults: function_typical and iq_quadrature_typical (one conversion run each), model_agreement_slow (one model bench), LVS | | | 4 | 4.0 |
| total, before layout, extraction, DRC, LVS and pytest | | | | 62.8 |

The model bench was 2.65 conversion runs a corner before it was rebuilt on the quad run (269 s against 101 s of its reference at tt). The same bench's CPU time moves by up to a sixth with what else runs on the machine. Alone at tt the model's own decks took 0.85 of its reference transient's time. In the clean-clone `.ci/run` of commit 8ce5217 they took 0.84 (ss_cold) to 0.96 (ss) of it, and in that of commit 12f7768 0.87 (tt) to 1.14 (ss), over its reference at ss and ss_rc_low_hot, which `signoff/pending` lists. The run of commit 12f7768, with an empty HOME and nothing else running, passed: 6,293 CPU s and 1,054 s of wall time, SIGNOFF PASS for the mixer and for the drawn core, every fault caught, 189 tests passed, and a values.csv identical to that of commit 8ce5217. `make mismatch-300`, outside CI, was not run on this core (34,526 CPU s on the previous one).

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: bqm_bias, bqm_lo_buffer, bqm_gm, bqm_quad, bqm_load (the leaf cells), bqm_coil, bqm_gate_res (the drawn gate resistance), bqm_core and bqm |
| `layout/` | the klayout.db script that draws bqm_core, and the script that pictures it |
| `benches/` | ngspice decks, the shared bench parts in `bqm_bench.spice`, the block benches in `blocks/`, the model's decks in `model/`, and the configurations of the crossing corners and the cross-checks |
| `bqm/` | the FFT gain extractor, the model's equations (`model.py`), its reader of the extracted core (`core.py`), the kit's mismatch expressions (`kit.py`) and its ngspice decks and printed values (`ngspice.py`), the two-tone extractor and the mismatch sample summary |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `tests/` | tests of the extractors, the model, the gate resistance and the plot script, their cases, and the planted faults in `faults/` |
| `doc/` | the datasheet and its plots with the script that draws them, the design review table, the block notes and the design failure notes |

## Open items

`signoff/pending` lists every row that is not met and every part that is not built. CI prints it. Nothing in it may be released.
