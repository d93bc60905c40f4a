* bqm_core sample in the extracted form, for the model's tests
.subckt bqm_core vdd vss vbn vbleed vgm g_p g_n si_p si_n sq_p sq_n loi_p loi_n loq_p loq_n if_i_p if_i_n if_q_p if_q_n
X1 di_p g_p si_p vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X2 si_n g_n di_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X3 dq_p g_p sq_p vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X4 dq_n g_n sq_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X5 li_p loi_p di_p vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X6 di_p loi_n li_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X7 li_p loi_n di_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X8 li_n loi_p di_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X9 vdd li_p if_i_p vss sky130_fd_pr__nfet_01v8 ad=2.17 pd=15.29 as=4.35 ps=30.58 w=15 l=0.5
X10 vdd li_n if_i_n vss sky130_fd_pr__nfet_01v8 ad=2.17 pd=15.29 as=4.35 ps=30.58 w=15 l=0.5
X11 lq_p loq_p dq_p vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X12 lq_n loq_n dq_p vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X13 lq_p loq_n dq_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X14 lq_n loq_p dq_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X15 if_i_p vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=0.5
X16 vss vbn if_i_n vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=0.5
X17 vdd lq_p if_q_p vss sky130_fd_pr__nfet_01v8 ad=2.17 pd=15.29 as=4.35 ps=30.58 w=15 l=0.5
X18 vdd lq_n if_q_n vss sky130_fd_pr__nfet_01v8 ad=2.17 pd=15.29 as=4.35 ps=30.58 w=15 l=0.5
X19 if_q_p vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=0.5
X20 if_q_n vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=0.5
X21 lq_p vbleed vdd vdd sky130_fd_pr__pfet_01v8 ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=0.5
X22 vdd vbleed lq_n vdd sky130_fd_pr__pfet_01v8 ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=0.5
X23 li_p vbleed vdd vdd sky130_fd_pr__pfet_01v8 ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=0.5
X24 li_n vbleed vdd vdd sky130_fd_pr__pfet_01v8 ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=0.5
X25 net_a g_p vss sky130_fd_pr__res_high_po_1p41 l=21
X26 vdd li_p vss sky130_fd_pr__res_high_po w=10 l=30.6
X27 li_n vdd vss sky130_fd_pr__res_high_po w=10 l=30.6
X28 vdd lq_p vss sky130_fd_pr__res_high_po w=10 l=30.6
X29 vdd lq_n vss sky130_fd_pr__res_high_po w=10 l=30.6
X30 li_p li_n sky130_fd_pr__cap_mim_m3_1 l=18 w=18
X31 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
Cw1 li_p vss 1e-15
.ends bqm_core
