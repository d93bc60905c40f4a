# bidquadmixer

bidquadmixer is a fully differential, double-balanced Gilbert-cell I/Q down-conversion mixer on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It serves the direct-conversion LTE-M band 3 receiver of a wearable patch. It takes 1.7 to 1.9 GHz RF at a 100 ohm differential port, fed through an off-chip balun, and delivers I and Q at a 20 MHz IF through source followers. Matching sets the design, because the baseband is meant to run without I/Q gain or DC offset calibration.

Each channel has a resistively loaded LO buffer, an inductively source-degenerated common-source transconductor, an nfet switching quad and a res_high_po load with a pfet bleed and a source-follower IF buffer. One bias cell serves both channels. The I and Q transconductors share one input: their gates sit in parallel behind one gate-coil pair, and each device has its own source coil.

The core (transconductors, quads, loads and followers of both channels) is drawn as one common-centroid pair, passes DRC and LVS, and every row is simulated on its extracted layout. The bias cell and the LO buffers stay schematic. The model and the datasheet do not exist yet, so the sign-off verdict of the whole mixer is SIGNOFF OPEN and the open items are listed in `signoff/pending`. The drawn core alone gives SIGNOFF PASS.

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

RESULTS_TABLE

## Drawn core

![bqm_core layout](doc/bqm_core_layout.png)

`layout/bqm_core.py` draws bqm_core with klayout.db shapes into `build/gds/bqm_core.gds` (`make layout`), and `layout/plot_core.py` writes the picture above from that GDS (`make layout-png`). The cell is 58.60 um by 303.04 um, 17758 um2 (the LVS check's area figure). The coils stay outside it.

From the bottom up, the core holds the gate-bias resistors, the transconductors, the quads, the bleeds, the load resistors with the six MIM capacitors over them, the followers and the sinks. Each device class is one array of 2-finger units (5-finger units for the sinks) in which I+, I-, Q+ and Q- are interleaved, and the second row of each array is the first read backwards, so every device of a matched set has its centroid at the array centre. The bleeds are one row, point-symmetric about the row centre, because a second row of 50 um fingers would stand taller than the loads. Each row has a dummy finger at both ends. The script computes the centroid of every device's gate (or resistor body) area from the drawn shapes, prints them, and stops with an error if two centroids of a matched set differ by more than 2.5 nm. The six MIM capacitors are single devices, placed mirror-symmetric with I on the left and Q on the right.

Each net has a met2 bus along each row, with vias from every finger's met1 strap, and met3 trunks in a channel on each side. The RF trunks are split between the sides by polarity and the LO and IF trunks by channel, with vss and vdd buses between the I and Q groups, and every trunk of a net family is drawn to one length. Every port and the internal nets di_p, di_n, dq_p, dq_n, li_p, li_n, lq_p and lq_n are labelled on metal in the top cell, so benches can probe them on the extracted netlist.

CORE_TABLE

## Headroom and crossings

The `headroom` row is taken from the conversion transient, with the LO running and -30 dBm of RF, over the 100 ns gain window. A one-finger kit device in the bench, outside the IP, copies the terminal voltages of each switch, transconductor, follower, sink and bleed of both channels through controlled sources, so it runs at that device's current density and its Vdsat is the device's. Only the core's named nets and ports are read, which survive extraction. The row holds the least Vds - Vdsat of all 24 devices to 0.1 V at every corner.

HEADROOM_TABLE

## Set-up

The project needs `signoff`, the sign-off command installed on the machine. It judges every row of the locked limits in `signoff/bidquadmixer.limits.toml` and `signoff/bqm_core.limits.toml` at every corner. Only SIGNOFF PASS is signed off. It also needs ngspice, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`, GNU make, patch and Python 3 with numpy, scipy, scikit-rf, pytest, matplotlib and klayout. `.ci/run` installs the packages and runs the tests as CI does.

Run the sign-off on every configuration in `signoff/` (this builds the layout first):

```
make signoff
```

Run the tests (the extractor's pytest tests, then the same sign-off):

```
make test
```

While designing, run one bench at one corner, for example `make conversion CORNER=ss`, or a block bench such as `make block_gm`. The longer runs, recorded in `doc/design_review.rst`, are `make -j8 crossings` (each block bench and the conversion bench at the crossings of the specification's ranges, from `benches/crossings.toml`), `make mismatch-300` and `make load-offset-300`.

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
| block_* | `benches/blocks/*.sp` | one leaf cell each, with its next stage as load |

The conversion transient settles for 60 ns and takes the gain over the next 100 ns, which holds 182 RF periods, 180 LO periods and 2 IF periods. RF is -30 dBm available at 1.82 GHz, and the LO is 1.8 GHz. The mismatch transient reads the offsets with the RF port terminated from 50 to 60 ns (18 LO periods), turns the RF on at 60 ns and takes the gains from 70 to 170 ns. The s11_transient run reads the LO leakage at the port from 20 to 30 ns, turns the RF on at 30 ns and takes S11 from 35 to 45 ns, after subtracting the leakage.

`bqm/fft.py` is the extractor behind these benches. It projects each tone over a window of whole periods with the trapezoidal rule on the raw, non-uniform time steps, and it fails on a missing, garbled or truncated file and on a window that is not whole or is under-sampled. Its tests are in `tests/test_fft.py`, with their inputs in `tests/cases/`.

## Planted faults

| Fault | Patch | Check that catches it |
|---|---|---|
| quad_uncrossed | the second switch pair of each quad on the wrong outputs, in `spice/bqm_quad.spice` and `layout/bqm_core.py` together, with the GDS rebuilt | function_typical (the mixer stops converting) |
| q_lo_on_i_pins | the Q LO buffer on the I LO pins, in `spice/bqm.spice` | iq_quadrature |
| q_quad_on_i_lo | the Q quad's gate straps on the I LO net, in `layout/bqm_core.py`, with the GDS rebuilt | LVS of bqm_core |

## CPU time

CPU_TABLE

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: bqm_bias, bqm_lo_buffer, bqm_gm, bqm_quad, bqm_load (the leaf cells), bqm_coil, bqm_core and bqm |
| `layout/` | the klayout.db script that draws bqm_core, and the script that pictures it |
| `benches/` | ngspice decks, the shared bench parts in `bqm_bench.spice`, the block benches in `blocks/`, and the configuration of the crossing corners |
| `bqm/` | the FFT gain extractor |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `tests/` | extractor tests, their cases, and the planted faults in `faults/` |
| `doc/` | the design review table, the block notes, the design failure notes and the layout picture |

## Open items

`signoff/pending` lists every row that is not met and every part that is not built. CI prints it. Nothing in it may be released.
