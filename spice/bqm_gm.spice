* bqm_gm transconductor
.subckt bqm_gm vss vgm g_p g_n d_p d_n s_p s_n

* transconductor devices
* 240/0.15: about 35 mS from the port when steered, Re(Zin) set with a 1.5 nH source coil
* 5 um fingers contacted at both ends: 2.22 ohm on g_p and 2.20 ohm on g_n, as layout/bqm_core.py prints
XM1 d_p g_p s_p vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
XM2 d_n g_n s_n vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5

* gate bias
* 20k: two cells in parallel give 10k a side, well above the 50 ohm port
XR1 vgm g_p vss sky130_fd_pr__res_high_po w=1.41 l=84
XR2 vgm g_n vss sky130_fd_pr__res_high_po w=1.41 l=84

.ends bqm_gm
