# bidquadmixer

bidquadmixer is a fully differential, double-balanced Gilbert-cell I/Q down-conversion mixer on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C) for the direct-conversion LTE-M band 3 receiver of a wearable patch. It takes 1.7 to 1.9 GHz RF at a 100 ohm differential port, fed through an off-chip balun, and delivers I and Q at a 20 MHz IF through source followers. Matching sets the design, because the baseband is meant to run without I/Q gain or DC offset calibration.

Each channel has a resistively loaded LO buffer, an inductively source-degenerated common-source transconductor, an nfet switching quad and a res_high_po load with a pfet bleed and a source-follower IF buffer. One bias cell serves both channels. The I and Q transconductors share one input behind one gate-coil pair. The transconductors, quads, loads and followers of both channels are drawn as one common-centroid core, and the LO buffer and the bias cell are drawn too. A pin `en` puts the mixer to sleep, where it draws a few nanoamps. After a short sleep (85 ns, the wake-up row) it is back within 300 ns. After a long sleep it takes several microseconds, which fails that 300 ns (see the datasheet's Power-down section). A Python model (`bqm/model.py`) gives IIP3 and the noise figure, from 10 kHz to 20 MHz at the IF, from block simulations of the same extracted cells at each corner.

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
| rf_p, rf_n | input | 100 ohm differential from the balun. The pins have no DC path of their own, so the source must be DC-floating: a transformer secondary, or DC blocks of 22 pF to 100 pF a side. 100 pF is the largest allowed, and the wake-up bench uses it. Blocks near 10 pF slow the wake-up past 300 ns, and blocks over 100 pF lengthen the recovery after a long sleep (see the datasheet's Power-down section). |
| lo_i_p, lo_i_n | input | I LO, 0.9 V differential peak at 1.8 GHz from 50 ohm, AC coupled |
| lo_q_p, lo_q_n | input | Q LO, the same, a quarter LO period behind the I LO |
| ibias | input | 100 uA reference current sourced into the pin. Turn it off while en is low. Left on, it flows to vss through the diversion switch (180 uW at 1.8 V), with the pin at 14 mV to 28 mV. |
| en | input | 1.8 V CMOS level, high to run, low to sleep |
| if_i_p, if_i_n | output | I follower outputs, for 10 kohm and 1 pF differential. With en low they are pulled up by the followers, whose sinks are off, to vdd less a threshold (1.45 V at tt, 1.21 V to 1.54 V over the corners). |
| if_q_p, if_q_n | output | Q follower outputs, the same |

The quadrature order is part of the interface. With the Q LO a quarter period behind the I LO and the RF above the LO, IF_Q leads IF_I by 90 degrees at the IF. An RF below the LO makes IF_Q lag. The row `iq_quadrature` holds the measured phase to 85 to 95 degrees at every corner, so a Q buffer wired to the I pins or a swapped pair fails sign-off even though every gain, offset and match row still passes.

## Results

The sign-off gives SIGNOFF PASS for the mixer and for each of its three drawn cells: every row is met at every corner, and every planted fault is caught (`make signoff` on commit 2628659, build/signoff/bidquadmixer/spec/values.csv there). The noise figure comes from the model bench at every corner on commit cd1d3c3, whose model takes each switch pair's flicker through its mean transfer over the LO period; its other figures equal those of 2628659. The transistor figures come from the three drawn cells simulated from their extracted layouts (Magic, wiring capacitance only), with the drawn gate resistance outside them and the coils and the wire loads between the cells as models. The model rows come from the model bench, which simulates the same extracted cells. The datasheet gives every figure at each of the six corners, and the corners themselves.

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
| Wake-up from en rising, after 85 ns of sleep (project row) | at most 300 ns, ss | 197.2 ns | ss |  | extracted |
| LO leakage at the RF port, largest of 1 to 6 times the LO (project row) | at most -57 dBm, every one of 30 samples at tt | -64.58 dBm | tt, sample 23 | -78.08 dBm | extracted |
| LO leakage at the RF port, typical (project row) | at most -57 dBm, tt | -74.27 dBm | tt |  | extracted |
| S11 stretch | at most -10 dB (stretch) | -10.30 dB | ff_hot | -12.31 dB | extracted |
| Gain stretch | at least 15 dB (stretch) | 16.38 dB | ff_hot | 19.46 dB | extracted |
| Two-tone IIP3, available power | at least -11 dBm, ss | -5.60 dBm | ss |  | model |
| DSB noise figure at 20 MHz (estimate) | at most 15 dB | 7.50 dB | ff_hot | 5.56 dB | model |
| Model against transistors, conversion gain | at most 0.5 dB | 0.46 dB | ff_hot | 0.24 dB | model and extracted |
| Model against transistors, slow corner (project row) | at most 0.5 dB, ss | 0.32 dB | ss |  | model and extracted |

The stretch rows are printed and gate nothing. The datasheet also gives what the specification does not name and a direct-conversion receiver needs: the input 1 dB compression point by corner, the second-order intercept over the 30 sign-off mismatch samples (+29.85 dBm at worst, +37.86 dBm (I) and +40.65 dBm (Q) median, extracted, `make iip2`), the noise figure from 10 kHz to 20 MHz with its flicker corners (29.1 dB at 10 kHz and 13.1 dB at 1 MHz at tt, model), the RF port as Touchstone files with the pin capacitance that the match tolerates, and the gain across the band.

## Getting started

The project needs `signoff`, the sign-off command installed on the machine, which judges every row of the locked limits in `signoff/` at every corner. Only SIGNOFF PASS is signed off. It also needs ngspice, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`, GNU make, patch and Python 3. On first use, make builds the project's own Python environment in `.venv` from `requirements.txt` (numpy, scipy, scikit-rf, pytest, matplotlib and klayout), so the two commands below need no other set-up.

Run the sign-off on every configuration in `signoff/` (the mixer, the drawn core, the LO buffer and the bias cell), which builds the three layouts first:

```
make signoff
```

Run the tests (the pytest tests of the extractors, the model and the layout scripts, then the same sign-off, then the check that the committed Touchstone files match the sign-off's own S11 runs):

```
make test
```

`.ci/run` runs `make test` as CI does. While designing, run one bench at one corner, for example `make conversion CORNER=ss` or `make block_gm`. The verification page lists the longer runs outside CI.

## CPU time

CI's cost is counted in conversion runs: each bench's CPU time alone, over one extracted conversion run's at tt alone, measured in one sitting, times how often CI runs it. CI is kept at or under 65. `make ledger` (`bqm/ledger.py`) runs each bench that CI runs, alone at tt with `signoff sim ... --corner tt -j 1`, one after another, and prints the table below from the CPU time of every process that each run started (the mismatch bench with 2 samples, halved). Run it with nothing else on the machine. The conversion runs of the drawn core's configuration, whose LO buffers and bias are schematics, are counted at the mixer's cost. ngspice runs on one thread a run.

The sitting below ran on this machine (8 cores) on the tree of commit cd1d3c3, whose model adds the noise sweep below the IF, the quad source capacitance at the LO crossing and a .noise run of one switch. These add to the model bench only. The "before" column is the model bench of commit 008c418, without them, run alone at tt right after the sitting (201.8 CPU s). `make iip2`, `make compression`, `make touchstone` and `make pad-cap` run outside CI, and the Touchstone check in CI reads the sign-off's own s11 runs.

| Bench | Runs in CI | CPU alone at tt | Conversion runs | Conversion runs in CI, before | Conversion runs in CI, after |
|---|---|---|---|---|---|
| conversion | 13: 6 corners of the mixer, 5 of the drawn core, faults quad_uncrossed and q_lo_on_i_pins | 126.3 s | 1.00 | 13.0 | 13.0 |
| band_edge | 6 corners | 104.7 s | 0.83 | 5.0 | 5.0 |
| s11 | 6 corners | 8.9 s | 0.07 | 0.4 | 0.4 |
| s11_transient | 7: 6 corners and the fault switch_unit_on_opposite_lo | 35.2 s | 0.28 | 2.0 | 2.0 |
| mismatch, one sample | 30 samples at tt | 88.5 s | 0.70 | 21.0 | 21.0 |
| model (its reference transient and its own decks) | 6 corners and the fault replica_resistor_tenth | 215.6 s (201.8 s before) | 1.71 (1.60 before) | 11.2 | 11.9 |
| sleep | 6 corners and the fault reference_not_diverted | 11.0 s | 0.09 | 0.6 | 0.6 |
| wake_up | ss | 383.2 s | 3.03 | 3.0 | 3.0 |
| block_lo_buffer | 5 corners of the LO buffer's configuration | 13.7 s | 0.11 | 0.5 | 0.5 |
| block_bias | 5 corners of the bias cell's configuration | 2.9 s | 0.02 | 0.1 | 0.1 |
| total, before layout, extraction, DRC, LVS and pytest | | | | 56.9 | 57.6 |

The previous sitting, on the tree of commit 6b45104 on another day, counted the same benches at 60.7 with one conversion run at 163.3 s. The ratios moved between the two sittings by more than this change did (the mismatch sample from 0.80 to 0.70 of a conversion run, the wake-up from 3.30 to 3.03), so a count is good to a few conversion runs, and 65 is kept with that margin. In CPU seconds the count is about 7,300 s at this sitting's 126.3 s a conversion run, or about 61 minutes on a 2-core machine of this kind. The model's reference transient took 95.8 s in the sitting and 90.4 s in the run before, with the same deck, so the model's 0.11 rests partly on that scatter. In the sitting the model's own decks took 104.6 s alone at tt against 95.8 s for its reference transient (1.09), and 102.4 s against 90.4 s before (1.13), so `signoff/pending` keeps the row. The block benches of the transconductor, quad and load are not run in CI, because no row uses them.

## Documents

| Document | Contents |
|---|---|
| [doc/datasheet.rst](doc/datasheet.rst) | ports, operating conditions, every figure by corner, power-down, band, matching, linearity, noise, direct-conversion figures, area and the model |
| [doc/layout.rst](doc/layout.rst) | the drawn cells: arrangement, centroids, gate resistance and their own sign-off |
| [doc/verification.rst](doc/verification.rst) | benches, planted faults, headroom and crossings, block benches and the longer runs outside CI |
| [doc/load.rst](doc/load.rst), [doc/lo_buffer.rst](doc/lo_buffer.rst), [doc/bias.rst](doc/bias.rst) | the block notes, with each block's figures by corner |
| [doc/design_review.rst](doc/design_review.rst) | the findings of the design reviews, each with the test or run that covers it |
| [doc/failures.rst](doc/failures.rst) | the design failures met on the way, each with its cause and fix |

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: bqm_bias, bqm_lo_buffer, bqm_gm, bqm_quad, bqm_load (the leaf cells), bqm_coil, bqm_gate_res and bqm_lo_gate_res (the drawn gate resistance), bqm_core and bqm |
| `layout/` | the klayout.db scripts that draw bqm_core, bqm_lo_buffer and bqm_bias, the drawing functions they share (`draw.py`), and the script that pictures a cell |
| `benches/` | ngspice decks, the shared bench parts in `bqm_bench.spice`, the block benches in `blocks/`, the model's decks in `model/`, and the configurations of the crossing corners and the cross-checks (two-tone, IIP2, pad capacitance) |
| `bqm/` | the FFT gain extractor, the model's equations (`model.py`), its reader of the extracted core (`core.py`), the kit's mismatch expressions (`kit.py`) and its ngspice decks and printed values (`ngspice.py`), the two-tone extractor, the second-order intercept extractor (`iip2.py`), the mismatch sample summary, the wake-up extractor (`wake.py`), the compression reader (`compression.py`), the Touchstone writer and checker (`touchstone.py`), the pad capacitance reader (`pad_cap.py`) and the CPU ledger (`ledger.py`) |
| `signoff/` | the locked limits, the four configurations and the pending list |
| `tests/` | tests of the extractors (IIP2 among them), the model and its noise against IF, the readers, the Touchstone files, the CPU ledger, the gate resistance of the core and of the LO buffer, and the plot script, their cases, and the planted faults in `faults/` |
| `doc/` | the datasheet and its plots with the script that draws them, the Touchstone files in `touchstone/`, the drawn cells and verification pages, the layout pictures, the design review, the block notes (load, LO buffer, bias) and the design failure notes |

## Open items

`signoff/pending` lists every row that is not met and every part that is not built, each with its reason. CI prints it. Nothing in it may be released.
