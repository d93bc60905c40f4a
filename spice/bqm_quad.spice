* bqm_quad switching quad
.subckt bqm_quad vss lo_p lo_n in_p in_n out_p out_n

* switches
* 40/0.15: 1 mA at about 0.3 V Vds, gate load the LO buffer can swing at 1.8 GHz
XM1 out_p lo_p in_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8
XM2 out_n lo_n in_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8
XM3 out_n lo_p in_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8
XM4 out_p lo_n in_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8

.ends bqm_quad
