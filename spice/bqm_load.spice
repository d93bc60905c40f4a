* bqm_load: quad load and IF follower

.subckt bqm_load vdd vss in_p in_n out_p out_n vbn

* load resistors, 449 ohm a side
* Split each load into two 10 um wide segments to hold mismatch near 0.1 % a load.
XRLP1 vdd in_p vss sky130_fd_pr__res_high_po w=10 l=26.4
XRLP2 vdd in_p vss sky130_fd_pr__res_high_po w=10 l=26.4
XRLN1 vdd in_n vss sky130_fd_pr__res_high_po w=10 l=26.4
XRLN2 vdd in_n vss sky130_fd_pr__res_high_po w=10 l=26.4

* LO-sum filter, pole near 270 MHz
XCF in_p in_n sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* source followers
* Use 180 um to keep overdrive low, so the sinks keep headroom at ss.
XMFP vdd in_p out_p vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=30 ad=26.1 as=27.84 pd=188.7 ps=201.28
XMFN vdd in_n out_n vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=30 ad=26.1 as=27.84 pd=188.7 ps=201.28

* follower sinks, 20 mirror fingers at 25 uA
XMSP out_p vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38
XMSN out_n vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38

* wire loads
cw_in_p in_p vss 10f
cw_in_n in_n vss 10f
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f

.ends bqm_load
