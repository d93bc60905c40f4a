# bidquadmixer

bidquadmixer is a fully differential, double-balanced Gilbert-cell I/Q down-conversion mixer on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It serves the direct-conversion LTE-M band 3 receiver of a wearable patch. It takes 1.7 to 1.9 GHz RF at a 100 ohm differential port, fed through an off-chip balun, and delivers I and Q at a 20 MHz IF through source followers. Matching sets the design, because the baseband is meant to run without I/Q gain or DC offset calibration.

Each channel has a resistively loaded LO buffer, an inductively source-degenerated common-source transconductor, an nfet switching quad and a res_high_po load with a source-follower IF buffer. One bias cell serves both channels. The I and Q transconductors share one input: their gates sit in parallel behind one gate-coil pair, and each device has its own source coil.

This is a first cut. Every block is transistors on the kit, and every binding row that has a bench is met on the schematic at every corner. The layout, the model and the datasheet do not exist yet, so the sign-off verdict is SIGNOFF OPEN and the open items are listed in `signoff/pending`.

## Block diagram

```
              Lg 10.5 nH (Q 8)                  Ls 1.5 nH (Q 8), one per device
 rf_p ──mmm── g_p ─┬─ gm_I+ ─┐   gm_Q+ ─┐
 rf_n ──mmm── g_n ─┼─ gm_I- ─┤   gm_Q- ─┤        (I and Q gates in parallel)
                   │         │          │
 vgm ── 20k ───────┘     quad_I      quad_Q ── load_Q ── followers ── if_q_p, if_q_n
                             │
                          load_I (450 ohm, 0.66 pF) ── followers ── if_i_p, if_i_n
 lo_i_p/n ── C ── lo_buffer_I ── C ── quad_I gates (DC from vlo_cm)
 lo_q_p/n ── C ── lo_buffer_Q ── C ── quad_Q gates
 ibias ── bqm_bias: reference diode, nfet and pfet mirrors, replica stack ── vgm, vlo_cm, vlo_in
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

Every figure below comes from the schematic, with estimated wire loads and junction areas, from `signoff run signoff/bidquadmixer.toml` on this tree (build/signoff/bidquadmixer/spec/values.csv). Corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, high R and C), ss_cold (1.62 V, -20 C, high R and C) and ff (1.98 V, -20 C, low R and C). No figure comes from an extracted layout or from the model yet.

| Row | Limit | Worst | Where | Best | Source |
|---|---|---|---|---|---|
| Conversion gain, I | at least 12 dB | 18.51 dB | tt | 19.17 dB | schematic |
| Conversion gain, Q | at least 12 dB | 18.50 dB | tt | 19.17 dB | schematic |
| Down-conversion (lower of I and Q), tt alone and every corner | at least 12 dB | 18.50 dB | tt | 19.17 dB | schematic |
| S11, 1.7 to 1.9 GHz, LO static | at most -8 dB | -12.11 dB | ff | -14.05 dB | schematic |
| S11 at 1.8 GHz, LO running | at most -8 dB | -23.21 dB | ss_cold | -45.45 dB | schematic |
| Supply current, tt | at most 12 mA | 9.21 mA | tt | | schematic |
| I/Q imbalance, 3 sigma of 30 samples | within 0.5 dB | 0.187 dB | tt | | schematic |
| IF DC offset, I, 3 sigma of 30 samples | within 20 mV | 6.93 mV | tt | | schematic |
| IF DC offset, Q, 3 sigma of 30 samples | within 20 mV | 5.89 mV | tt | | schematic |
| I/Q phase at the IF (project row) | 85 to 95 deg | 90.007 deg | tt | 90.003 deg | schematic |
| Two-tone IIP3 at ss | at least -11 dBm | not measured | | | model not built |
| DSB noise figure at 20 MHz | at most 15 dB | not measured | | | model not built |
| Model against transistors | at most 0.5 dB | not measured | | | model not built |
| S11 stretch | at most -10 dB | -12.11 dB | ff | | schematic |
| Gain stretch | at least 15 dB | 18.50 dB | tt | | schematic |

The gain rows are still to be re-run on the extracted core, which the specification requires. The stretch rows are printed and gate nothing.

## Set-up

The project needs `signoff`, the sign-off command installed on the machine. It judges every row of the locked limits in `signoff/bidquadmixer.limits.toml` at every corner. Only SIGNOFF PASS is signed off. It also needs ngspice, the sky130A kit under `$PDK_ROOT`, GNU make, patch and Python 3 with numpy, scipy, scikit-rf, pytest and matplotlib. `.ci/run` installs the packages and runs the tests as CI does.

Run the sign-off on every configuration in `signoff/`:

```
make signoff
```

Run the tests (the extractor's pytest tests, then the same sign-off):

```
make test
```

While designing, run one bench at one corner, for example `make conversion CORNER=ss`, or a block bench such as `make block_gm`. `make headroom` and `make load-offset-300` are the longer runs recorded in `doc/design_review.rst`.

## Blocks

Each leaf cell has a bench of its own in `benches/blocks/`, loaded by its next stage. The figures below come from the schematic at tt, from `make blocks` (`signoff sim signoff/bidquadmixer.toml BENCH --corner tt`). The load and LO buffer notes in `doc/` give them at every corner.

| Cell | Bench | Figures at tt |
|---|---|---|
| bqm_bias | block_bias | vgm 0.735 V, vlo_cm 1.103 V, vlo_in 1.042 V, replica source 0.290 V, 0.22 mA besides the reference |
| bqm_lo_buffer | block_lo_buffer | 0.762 V differential peak at the quad gates, duty cycle 50.00 %, tail 1.15 mA |
| bqm_gm | block_gm | 0.98 mA a device, drain at 0.297 V, 33.8 mS steered at 0.3 V and 35.6 mS at 0.6 V, S11 -12.5 dB balanced |
| bqm_quad | block_quad | source at 0.297 V balanced and 0.504 V steered, 100 % steering at 0.6 V, switch 0.73 V above Vdsat |
| bqm_load | block_load | 368 ohm transimpedance at 20 MHz, follower -1.70 dB, LO sum rejected by 38.9 dB, sink 0.39 V above Vdsat |

The transconductor devices are 240 um by 0.15 um in 48 fingers, each with its own 1.5 nH source coil, behind a 10.5 nH gate coil a side. The bias cell sets their gate from a 3-finger slice at the same density, with a switch finger stacked on the slice drain and gated from vlo_cm, so the slice drain sits where the quad holds the transconductor drain. The quad gate common mode vlo_cm comes from a switch finger at the quad's balanced density over 4.8 kohm, which holds the transconductor drain near 0.3 V.

## Benches

| Bench | Deck | What it prints |
|---|---|---|
| conversion | `benches/conversion.sp`, then `bqm.fft` | cg_i_db, cg_q_db, cg_min_db, supply_ma, iq_phase_deg, gm_i_run_ma, gm_q_run_ma |
| s11 | `benches/s11.sp`, .ac with the LO pins at DC | s11_db (worst over the band), s11_1g8_db, gm_i_op_ma, gm_q_op_ma |
| s11_transient | `benches/s11_transient.sp`, then `bqm.fft` | s11_db at 1.8 GHz, LO running |
| mismatch | `benches/mismatch.sp`, then `bqm.fft`, one transient a sample | offset_i_mv, offset_q_mv, imbalance_db, cg_i_db, cg_q_db, iq_phase_deg |
| headroom | `benches/headroom.sp` | least Vds - Vdsat over 18 LO periods for the switch, transconductor, follower, sink and bias pfets |
| block_* | `benches/blocks/*.sp` | one leaf cell each, with its next stage as load |

The conversion transient settles for 60 ns and takes the gain over the next 100 ns, which holds 182 RF periods, 180 LO periods and 2 IF periods. RF is -30 dBm available at 1.82 GHz, and the LO is 1.8 GHz. The mismatch transient reads the offsets with the RF port terminated from 50 to 60 ns (18 LO periods), turns the RF on at 60 ns and takes the gains from 70 to 170 ns. The s11_transient run reads the LO leakage at the port from 20 to 30 ns, turns the RF on at 30 ns and takes S11 from 35 to 45 ns, after subtracting the leakage.

`bqm/fft.py` is the extractor behind these benches. It projects each tone over a window of whole periods with the trapezoidal rule on the raw, non-uniform time steps, and it fails on a missing, garbled or truncated file and on a window that is not whole or is under-sampled. Its tests are in `tests/test_fft.py`, with their inputs in `tests/cases/`.

## CPU time

Measured on this machine (8 cores) with `/usr/bin/time` around `signoff sim ... --corner CORNER`. ngspice runs on one thread a run.

| Run | CPU | Wall |
|---|---|---|
| conversion, one corner | 8.5 to 9.0 s | 8 to 8.6 s |
| s11, one corner | 1.3 to 1.5 s | 0.7 to 0.9 s |
| s11_transient, one corner | 3.3 to 3.6 s | 2.7 to 3.1 s |
| mismatch, 30 samples | 285 s (4.8 min) | 39 s |
| block benches, one corner | 1 to 4 s | 1 to 4 s |
| `signoff run`, whole | 305 s (5.1 min) | 50 s |
| `.ci/run` on a clean clone, empty HOME, packages included | 7.1 min | 1.5 min |

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: bqm_bias, bqm_lo_buffer, bqm_gm, bqm_quad, bqm_load (the leaf cells), bqm_coil, bqm_core and bqm |
| `benches/` | ngspice decks, the shared bench parts in `bqm_bench.spice`, and the block benches in `blocks/` |
| `bqm/` | the FFT gain extractor |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | extractor tests, their cases, and the planted faults in `faults/` |
| `doc/` | the design review table, the block notes and the design failure notes |

## Open items

`signoff/pending` lists every row that is not met and every part that is not built. CI prints it. Nothing in it may be released.
