* bqm_load: quad load and IF follower

.subckt bqm_load vdd vss in_p in_n out_p out_n vbn vbleed

* load resistors, 520 ohm a side
* Split each load into two 10 um wide segments to hold mismatch near 0.1 % a load.
XRLP1 vdd in_p vss sky130_fd_pr__res_high_po w=10 l=30.6
XRLP2 vdd in_p vss sky130_fd_pr__res_high_po w=10 l=30.6
XRLN1 vdd in_n vss sky130_fd_pr__res_high_po w=10 l=30.6
XRLN2 vdd in_n vss sky130_fd_pr__res_high_po w=10 l=30.6

* bleed, 0.33 mA a side
* The pfets carry part of the quad current past the loads, so the load drop and the
* follower and sink headroom no longer shrink with the load value.
XMBP in_p vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=8 ad=58 as=72.5 pd=402.32 ps=502.9
XMBN in_n vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=8 ad=58 as=72.5 pd=402.32 ps=502.9

* LO-sum filter, differential pole near 230 MHz
XCF in_p in_n sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* common-mode LO-sum filter
* The quad's output current carries a common-mode ripple at twice the LO, which the differential
* cap does not see and which would dip the load nodes into the bleed's saturation margin.
XCCP vdd in_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCCN vdd in_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* source followers
* Use 180 um to keep overdrive low, so the sinks keep headroom at ss.
XMFP vdd in_p out_p vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06
XMFN vdd in_n out_n vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06

* follower sinks, 10 fingers at 50 uA, the reference density
XMSP out_p vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48
XMSN out_n vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48

.ends bqm_load
