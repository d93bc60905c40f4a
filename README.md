# bidquadmixer

bidquadmixer is a fully differential, double-balanced Gilbert-cell I/Q down-conversion mixer on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It serves the direct-conversion LTE-M band 3 receiver of a wearable patch. It takes 1.7 to 1.9 GHz RF at a 100 ohm differential port, fed through an off-chip balun, and delivers I and Q at a 20 MHz IF through source followers. Matching sets the design, because the baseband is meant to run without I/Q gain or DC offset calibration.

Each channel has a resistively loaded LO buffer, an inductively source-degenerated common-source transconductor, an nfet switching quad and a res_high_po load with a pfet bleed and a source-follower IF buffer. One bias cell serves both channels. The I and Q transconductors share one input: their gates sit in parallel behind one gate-coil pair, and each device has its own source coil.

The core (transconductors, quads, loads and followers of both channels) is drawn as one common-centroid pair, passes DRC and LVS, and every row is simulated on its extracted layout. The bias cell and the LO buffers stay schematic. A Python model (`bqm/model.py`) gives IIP3 and the noise figure from block simulations of the same extracted core at each corner. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

The model reads the conversion gain 0.13 to 0.62 dB above the transistors, which misses the 0.5 dB agreement limit at ff and ff_hot. That row stays in `signoff/pending`, so the sign-off verdict of the whole mixer is SIGNOFF OPEN. The drawn core alone gives SIGNOFF PASS.

## Block diagram

```
              Lg 10.5 nH (Q 8)                  Ls 1.5 nH (Q 8), one per device
 rf_p ──mmm── g_p ─┬─ gm_I+ ─┐   gm_Q+ ─┐
 rf_n ──mmm── g_n ─┼─ gm_I- ─┤   gm_Q- ─┤        (I and Q gates in parallel)
                   │         │          │
 vgm ── 20k ───────┘     quad_I      quad_Q ── load_Q ── followers ── if_q_p, if_q_n
                             │
                          load_I (520 ohm, 0.36 mA bleed, LO-sum caps) ── followers ── if_i_p, if_i_n
 lo_i_p/n ── C ── lo_buffer_I ── C ── quad_I gates (DC from vlo_cm)
 lo_q_p/n ── C ── lo_buffer_Q ── C ── quad_Q gates
 ibias ── bqm_bias: reference diode, nfet and pfet mirrors, replica stack ── vgm, vlo_cm, vlo_in, vbleed
```

## Ports of bqm

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal, 1.62 to 1.98 V |
| rf_p, rf_n | input | 100 ohm differential from the balun. The pins have no DC path of their own, so the source must be DC-floating (a transformer secondary, or a series capacitor). |
| lo_i_p, lo_i_n | input | I LO, 0.9 V differential peak at 1.8 GHz from 50 ohm, AC coupled |
| lo_q_p, lo_q_n | input | Q LO, the same, a quarter LO period behind the I LO |
| ibias | input | 100 uA reference current sourced into the pin |
| if_i_p, if_i_n | output | I follower outputs, for 10 kohm and 1 pF differential |
| if_q_p, if_q_n | output | Q follower outputs, the same |

The quadrature order is part of the interface. With the Q LO a quarter period behind the I LO and the RF above the LO, IF_Q leads IF_I by 90 degrees at the IF. An RF below the LO makes IF_Q lag. The row `iq_quadrature` holds the measured phase to 85 to 95 degrees at every corner, so a Q buffer wired to the I pins or a swapped pair fails sign-off even though every gain, offset and match row still passes.

## Results

Every figure below comes from `signoff run signoff/bidquadmixer.toml` in a clean-clone run of `.ci/run` on this tree (build/signoff/bidquadmixer/spec/values.csv). bqm_core is simulated from its extracted layout (Magic, wiring capacitance only), with the bias cell, the LO buffers and the coils on the schematic. Corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, high R and C), ss_cold (1.62 V, -20 C, high R and C), ff (1.98 V, -20 C, low R and C), ff_hot (1.62 V, 85 C, low R and C) and the project's own ss_rc_low_hot (ss, 1.62 V, 85 C, low R and C), a crossing where the bleed keeps the least headroom. The last three rows come from the model bench, which simulates the same extracted core.

| Row | Limit | Worst | Where | Best | Source |
|---|---|---|---|---|---|
| Down-conversion, lower of I and Q, typical | at least 12 dB, tt | 18.03 dB | tt |  | extracted core |
| Down-conversion, lower of I and Q | at least 12 dB | 16.35 dB | ff_hot | 18.70 dB | extracted core |
| Conversion gain, I | at least 12 dB | 16.35 dB | ff_hot | 18.70 dB | extracted core |
| Conversion gain, Q | at least 12 dB | 16.35 dB | ff_hot | 18.71 dB | extracted core |
| S11, 1.7 to 1.9 GHz, LO static | at most -8 dB | -13.80 dB | ff_hot | -15.53 dB | extracted core |
| S11 at 1.8 GHz, LO running | at most -8 dB | -20.50 dB | ff_hot | -25.87 dB | extracted core |
| Supply current | at most 12 mA, tt | 9.35 mA | tt |  | extracted core |
| I/Q imbalance | within 0.5 dB, 3 sigma of 30 | -0.141 dB | tt, 30 samples |  | extracted core |
| IF DC offset, I | within 20 mV, 3 sigma of 30 | -10.73 mV | tt, 30 samples |  | extracted core |
| IF DC offset, Q | within 20 mV, 3 sigma of 30 | 11.36 mV | tt, 30 samples |  | extracted core |
| I/Q phase at the IF (project row) | 85 to 95 deg | 90.015 deg | ff_hot | 89.999 deg | extracted core |
| Headroom, least Vds - Vdsat (project row) | at least 0.1 V | 0.117 V | ss_rc_low_hot | 0.217 V | extracted core |
| S11 stretch | at most -10 dB (stretch) | -13.80 dB | ff_hot | -15.53 dB | extracted core |
| Gain stretch | at least 15 dB (stretch) | 16.35 dB | ff_hot | 18.70 dB | extracted core |
| Two-tone IIP3, available power | at least -11 dBm, ss | 0.81 dBm | ss |  | model |
| DSB noise figure at 20 MHz (estimate) | at most 15 dB | 5.95 dB | ff_hot | 4.65 dB | model |
| Model against transistors, conversion gain | at most 0.5 dB | 0.62 dB (missed) | ff | 0.13 dB | model and extracted core |

The mismatch rows take 3 sigma about the mean of 30 fixed-seed samples at tt. `make mismatch-300` ran the same bench over 300 samples on the extracted core of this tree, outside CI: imbalance -0.151 dB at the end of mean +/- 3 sigma farther from zero (mean -0.006 dB), offset -8.08 mV for I (mean -0.08 mV) and 8.65 mV for Q (mean 0.21 mV). The stretch rows are printed and gate nothing.

The noise figure is an estimate from .noise with the switches held static at 16 LO states, because ngspice has no periodic noise analysis. The datasheet says how it is built. The two-tone transient on the extracted core (`make two-tone`, outside CI) gives -7.00 dBm at ss and -4.58 dBm at tt at -30 dBm a tone, so the model's IIP3 reads 3.6 to 7.8 dB high. Both meet the IIP3 row. The gap is listed in `signoff/pending`.

## Drawn core

![bqm_core layout](doc/bqm_core_layout.png)

`layout/bqm_core.py` draws bqm_core with klayout.db shapes into `build/gds/bqm_core.gds` (`make layout`), and `layout/plot_core.py` writes the picture above from that GDS (`make layout-png`). The cell is 58.60 um by 303.04 um, 17758 um2 (the LVS check's area figure). The coils stay outside it.

From the bottom up, the core holds the gate-bias resistors, the transconductors, the quads, the bleeds, the load resistors with the six MIM capacitors over them, the followers and the sinks. Each device class is one array of 2-finger units (5-finger units for the sinks) in which I+, I-, Q+ and Q- are interleaved, and the second row of each array is the first read backwards, so every device of a matched set has its centroid at the array centre. The bleeds are one row, point-symmetric about the row centre, because a second row of 50 um fingers would stand taller than the loads. Each row has a dummy finger at both ends. The script computes the centroid of every device's gate (or resistor body) area from the drawn shapes, prints them, and stops with an error if two centroids of a matched set differ by more than 2.5 nm. The six MIM capacitors are single devices, placed mirror-symmetric with I on the left and Q on the right.

Each net has a met2 bus along each row, with vias from every finger's met1 strap, and met3 trunks in a channel on each side. The RF trunks are split between the sides by polarity and the LO and IF trunks by channel, with vss and vdd buses between the I and Q groups, and every trunk of a net family is drawn to one length. Every port and the internal nets di_p, di_n, dq_p, dq_n, li_p, li_n, lq_p and lq_n are labelled on metal in the top cell, so benches can probe them on the extracted netlist.

`signoff run signoff/bqm_core.toml` (the drawn core alone, kind analog, in the same clean-clone run) gives SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC | no violation in the kit's KLayout deck or in Magic's full rules |
| LVS | 42 devices (after parallel fingers are merged) and 19 ports match |
| Extracted netlist | 232 nfet fingers (16 of them dummies), 34 pfet fingers (2 dummies), 24 res_high_po segments, 6 MIM capacitors, 240 wiring capacitors |
| core_function, lower of I and Q gain, extracted | 16.35 dB at worst (ff_hot), at least 12 dB |
| Layout fault q_quad_on_i_lo | caught by LVS |

The centroids printed by `make layout`, in um, each shared by every device of its set:

| Set | Devices | Centroid |
|---|---|---|
| transconductors | I+, I-, Q+, Q- | (0, 42.6425) |
| switches | the eight switches of both quads | (0, 73.0925) |
| bleeds | I+, I-, Q+, Q- | (0, 118.0100) |
| load resistors | I+, I-, Q+, Q- | (0, 187.8900) |
| followers | I+, I-, Q+, Q- | (0, 250.3725) |
| sinks | I+, I-, Q+, Q- | (0, 288.7225) |
| gate-bias resistors | g_p, g_n | (0, 15.5800) |

Extraction costs about 1.2 dB of gain at tt: 19.21 dB on the schematic (`signoff sim signoff/bidquadmixer.toml conversion --corner tt --schematic`) against 18.03 dB extracted. About 0.9 dB of it comes from the wiring capacitance on the quad source nodes di and dq, most of it fringe between the stripes and gates inside the devices, found in one-off runs, not kept, that removed the extracted capacitance of one net family at a time.

## Headroom and crossings

The `headroom` row is taken from the conversion transient, with the LO running and -30 dBm of RF, over the 100 ns gain window. A one-finger kit device in the bench, outside the IP, copies the terminal voltages of each switch, transconductor, follower, sink and bleed of both channels through controlled sources, so it runs at that device's current density and its Vdsat is the device's. Only the core's named nets and ports are read, which survive extraction. The row holds the least Vds - Vdsat of all 24 devices to 0.1 V at every corner.

On the extracted core the least margin is 0.117 V (ss_rc_low_hot). The crossings of the specification's ranges that no locked corner holds were run once with `make -j8 crossings` on this tree: the conversion bench on the extracted core, each block bench on its schematic. Every block works and every row holds there. The static switch and sink margins are from the quad and load block benches, the headroom from the conversion transient.

| Crossing | Conditions | Gain (dB) | Headroom (V) | I/Q phase (deg) | block_gm S11 (dB) | LO at quad (V) | LO pair Vds min (V) | vlo_cm (V) | Static switch margin (V) | Static sink margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_rc_low_hot | ss, res and cap low, 1.62 V, 85 C | 16.52 | 0.117 | 90.008 | -11.5 | 0.683 | 0.489 | 1.059 | 0.720 | 0.349 |
| ss_rc_low_cold | ss, res and cap low, 1.62 V, -20 C | 16.93 | 0.118 | 90.004 | -12.7 | 0.661 | 0.532 | 1.079 | 0.783 | 0.361 |
| ff_rc_high_hot | ff, res and cap high, 1.62 V, 85 C | 17.78 | 0.159 | 90.013 | -11.3 | 0.820 | 0.265 | 1.086 | 0.554 | 0.286 |
| ff_rc_high_cold | ff, res and cap high, 1.98 V, -20 C | 20.05 | 0.278 | 90.003 | -12.6 | 0.837 | 0.555 | 1.121 | 0.948 | 0.606 |
| tt_low_hot | tt, 1.62 V, 85 C | 17.44 | 0.201 | 90.008 | -11.4 | 0.767 | 0.353 | 1.071 | 0.635 | 0.316 |
| tt_low_cold | tt, 1.62 V, -20 C | 18.06 | 0.199 | 90.002 | -12.8 | 0.747 | 0.388 | 1.088 | 0.701 | 0.329 |

## Set-up

The project needs `signoff`, the sign-off command installed on the machine. It judges every row of the locked limits in `signoff/bidquadmixer.limits.toml` and `signoff/bqm_core.limits.toml` at every corner. Only SIGNOFF PASS is signed off. It also needs ngspice, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`, GNU make, patch and Python 3 with numpy, scipy, scikit-rf, pytest, matplotlib and klayout. `.ci/run` installs the packages and runs the tests as CI does.

Run the sign-off on every configuration in `signoff/` (this builds the layout first):

```
make signoff
```

Run the tests (the pytest tests of the extractors, the model and the plot script, then the same sign-off):

```
make test
```

While designing, run one bench at one corner, for example `make conversion CORNER=ss`, `make model CORNER=ff`, or a block bench such as `make block_gm`. The longer runs, recorded in `doc/design_review.rst`, are `make -j8 crossings` (each block bench and the conversion bench at the crossings of the specification's ranges, from `benches/crossings.toml`), `make mismatch-300`, `make -j2 mismatch-corners` (30 samples at ss and ff_hot), `make two-tone` (the two-tone transient at tt and ss, from `benches/cross_checks.toml`) and `make load-offset-300`. `make plots` draws the datasheet's plots from the last `make signoff`.

## Blocks

Each leaf cell has a bench of its own in `benches/blocks/`, loaded by its next stage. The figures below come from the schematic at tt, from `make blocks` (`signoff sim signoff/bidquadmixer.toml BENCH --corner tt`). The load and LO buffer notes in `doc/` give them at every corner.

| Cell | Bench | Figures at tt |
|---|---|---|
| bqm_bias | block_bias | vgm 0.717 V, vlo_cm 1.098 V, vlo_in 1.042 V, vbleed 0.732 V, replica source 0.296 V, 0.39 mA besides the reference |
| bqm_lo_buffer | block_lo_buffer | 0.763 V differential peak at the quad gates, duty cycle 50.00 %, tail 1.15 mA |
| bqm_gm | block_gm | 0.985 mA a device, drain at 0.304 V, 31.8 mS steered at 0.3 V and 34.0 mS at 0.6 V, S11 -12.2 dB balanced |
| bqm_quad | block_quad | source at 0.310 V balanced and 0.514 V steered, 100 % steering at 0.6 V, switch 0.84 V above Vdsat |
| bqm_load | block_load | 412 ohm transimpedance at 20 MHz, follower -1.66 dB, LO sum rejected by 42.4 dB differential and 21.7 dB common mode, sink 0.48 V and bleed 0.28 V above Vdsat |

The transconductor devices are 240 um by 0.15 um in 24 fingers of 10 um, each with its own 1.5 nH source coil, behind a 10.5 nH gate coil a side. The bias cell sets their gate from a 3-finger slice of the same fingers at the same density, with a switch finger stacked on the slice drain and gated from vlo_cm, so the slice drain sits where the quad holds the transconductor drain. The quad gate common mode vlo_cm comes from a 10 um switch finger at the quad's balanced density over 2.4 kohm, which holds the transconductor drain near 0.3 V. Every mirror keeps the finger width of its reference, because the kit's models move the current by several percent between 5 um and 10 um fingers.

## Benches

| Bench | Deck | What it prints |
|---|---|---|
| conversion | `benches/conversion.sp`, then `bqm.fft` | cg_i_db, cg_q_db, cg_min_db, supply_ma, iq_phase_deg, gm_i_run_ma, gm_q_run_ma, headroom_v and its margins by device class |
| s11 | `benches/s11.sp`, .ac with the LO pins at DC | s11_db (worst over the band), s11_1g8_db, gm_i_op_ma, gm_q_op_ma |
| s11_transient | `benches/s11_transient.sp`, then `bqm.fft` | s11_db at 1.8 GHz, LO running |
| mismatch | `benches/mismatch.sp`, then `bqm.fft`, one transient a sample | offset_i_mv, offset_q_mv, imbalance_db, cg_i_db, cg_q_db, iq_phase_deg |
| model | `python3 -m bqm.model`, decks in `benches/model/` | iip3_dbm, nf_dsb_db, cg_error_db, the model's and the transistors' gains by channel, offset and imbalance at 3 sigma |
| block_* | `benches/blocks/*.sp` | one leaf cell each, with its next stage as load |

The conversion transient settles for 60 ns and takes the gain over the next 100 ns, which holds 182 RF periods, 180 LO periods and 2 IF periods. RF is -30 dBm available at 1.82 GHz, and the LO is 1.8 GHz. The mismatch transient reads the offsets with the RF port terminated from 50 to 60 ns (18 LO periods), turns the RF on at 60 ns and takes the gains from 70 to 170 ns. The s11_transient run reads the LO leakage at the port from 20 to 30 ns, turns the RF on at 30 ns and takes S11 from 35 to 45 ns, after subtracting the leakage.

`bqm/fft.py` is the extractor behind these benches. It projects each tone over a window of whole periods with the trapezoidal rule on the raw, non-uniform time steps, and it fails on a missing, garbled or truncated file and on a window that is not whole or is under-sampled. Its tests are in `tests/test_fft.py`, with their inputs in `tests/cases/`.

## Planted faults

| Fault | Patch | Check that catches it |
|---|---|---|
| quad_uncrossed | the second switch pair of each quad on the wrong outputs, in `spice/bqm_quad.spice` and `layout/bqm_core.py` together, with the GDS rebuilt | function_typical (the mixer stops converting) |
| q_lo_on_i_pins | the Q LO buffer on the I LO pins, in `spice/bqm.spice` | iq_quadrature |
| q_quad_on_i_lo | the Q quad's gate straps on the I LO net, in `layout/bqm_core.py`, with the GDS rebuilt | LVS of bqm_core |
| gm_slice_two_fingers | the transconductor bias slice of two fingers instead of three, in `spice/bqm_bias.spice` | iip3 (the follower and switches lose headroom at ss, and the model's IIP3 there fell to -12.73 dBm in a run of the model bench on a patched copy) |

## CPU time

Measured on this machine (8 cores) with `/usr/bin/time` around `signoff sim ... --corner CORNER` on the extracted core, and around `.ci/run` on a clean clone with an empty HOME. ngspice runs on one thread a run.

| Run | CPU | Wall |
|---|---|---|
| conversion, one corner | 99 s | 99 s |
| s11, one corner | 5.3 s | 5.0 s |
| s11_transient, one corner | 27 s | 27 s |
| model, one corner (conversion transient, LO run, states deck) | | 205 s (ss) to 385 s (ff), each on one core inside `make signoff` |
| two-tone, one corner, two levels side by side (outside CI) | 290 to 325 s a level | 5 to 5.5 min |
| mismatch, one sample (the 300-sample run's CPU over 300) | 115 s | |
| block benches, one corner (schematic) | 1 to 6 s | 1 to 7 s |
| `signoff run signoff/bidquadmixer.toml` | about 6,800 s (the CI run's CPU less the core's run) | about 1,240 s (its checks' times: spec 951 s, faults 292 s) |
| `signoff run signoff/bqm_core.toml`, in a separate run | 623 s | 136 s |
| `.ci/run`, packages included | 7573 s | 1416 s (23.6 min) |
| `make mismatch-300`, outside CI | 34526 s | 4417 s (73.6 min) |

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: bqm_bias, bqm_lo_buffer, bqm_gm, bqm_quad, bqm_load (the leaf cells), bqm_coil, bqm_core and bqm |
| `layout/` | the klayout.db script that draws bqm_core, and the script that pictures it |
| `benches/` | ngspice decks, the shared bench parts in `bqm_bench.spice`, the block benches in `blocks/`, the model's decks in `model/`, and the configurations of the crossing corners and the cross-checks |
| `bqm/` | the FFT gain extractor, the model, the two-tone extractor and the mismatch sample summary |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `tests/` | tests of the extractors, the model and the plot script, their cases, and the planted faults in `faults/` |
| `doc/` | the datasheet and its plots with the script that draws them, the design review table, the block notes and the design failure notes |

## Open items

`signoff/pending` lists every row that is not met and every part that is not built. CI prints it. Nothing in it may be released.
