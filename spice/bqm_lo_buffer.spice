* bqm_lo_buffer LO buffer

.subckt bqm_lo_buffer vdd vss lo_p lo_n out_p out_n vbn vlo_in vlo_cm in_p in_n gate_p gate_n

* couple the LO into the pair gates
* The coupling node (in_p) and the pair gate (gate_p) are separate ports. bqm_lo_gate_res joins them outside
* the drawn cell with the gate resistance of the drawn fingers, which neither the fet models nor the C-only
* extraction carry.
XCIN_P lo_p in_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, corner 6 MHz
XCIN_N lo_n in_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, corner 6 MHz
XRIN_P vlo_in in_p vss sky130_fd_pr__res_high_po w=0.35 l=16 $ 16 kohm, light on the LO
XRIN_N vlo_in in_n vss sky130_fd_pr__res_high_po w=0.35 l=16 $ 16 kohm, light on the LO

* switch the tail current
XMP drain_n gate_p tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ short L for speed, 5 um fingers
XMN drain_p gate_n tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ short L for speed, 5 um fingers

* filter vbn and mirror 1.2 mA from it
* The tail node moves at twice the LO rate, so the tail gate is isolated from the shared vbn by an RC.
XRVBN vbn vbn_tail vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm, corner 30 MHz
XCVBN vbn_tail vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XMTAIL tail vbn_tail vss vss sky130_fd_pr__nfet_01v8 w=288 l=0.5 nf=24 ad=41.76 as=45.24 pd=294.96 ps=319.54 $ 24 mirror fingers at 50 uA

* load the drains
XRL_P1 vdd drain_p vss sky130_fd_pr__res_high_po w=1 l=3.2 $ two in parallel, 710 ohm a side
XRL_P2 vdd drain_p vss sky130_fd_pr__res_high_po w=1 l=3.2 $ two in parallel, 710 ohm a side
XRL_N1 vdd drain_n vss sky130_fd_pr__res_high_po w=1 l=3.2 $ two in parallel, 710 ohm a side
XRL_N2 vdd drain_n vss sky130_fd_pr__res_high_po w=1 l=3.2 $ two in parallel, 710 ohm a side

* couple the drains to the quad gates and bias them from vlo_cm
XCOUT_P drain_p out_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, ten times the quad gates
XCOUT_N drain_n out_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, ten times the quad gates
XROUT_P vlo_cm out_p vss sky130_fd_pr__res_high_po w=0.35 l=16 $ 16 kohm, corner 10 MHz
XROUT_N vlo_cm out_n vss sky130_fd_pr__res_high_po w=0.35 l=16 $ 16 kohm, corner 10 MHz

.ends bqm_lo_buffer
