* bqm_bias bias generator
.subckt bqm_bias vdd vss vbn vbleed vgm vlo_cm vlo_in

* reference diode
* 12/0.5 fingers at 50 uA: the unit every nfet mirror copies
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* pfet mirror
* 50 uA into the pfet diode
XM2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 5/0.5 fingers at 12.5 uA
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* load bleed bias
* 60/0.5 at 50 uA, so each 50 um bleed finger carries 42 uA, a low density that keeps its Vdsat near 0.15 V
XM11 vbleed vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM12 vbleed vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* transconductor gate bias
* 125 uA into a 6-finger slice of the transconductor, its running density
XM4 vgm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* one switch finger on top holds the slice drain where the quad holds the transconductor drain
XM5 vgm vlo_cm vgx vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM10 vgx vgm vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* switch gate common mode
* one 10 um switch finger at 125 uA, the balanced density of the quad
XM6 vlo_cm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XM7 vlo_cm vlo_cm vrep vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2.4k at 125 uA holds the replica source at the 0.3 V drain target
XR1 vrep vss vss sky130_fd_pr__res_high_po w=2.85 l=20.6

* LO buffer input bias
* a diode and 4k at 50 uA: 1.05 V, inside the 0.96 to 1.13 V the pair accepts
XM8 vlo_in vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
XM9 vlo_in vlo_in vlb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XR2 vlb vss vss sky130_fd_pr__res_high_po w=2.85 l=34.5

* decoupling
XC1 vgm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 vlo_cm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 vlo_in vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bqm_bias
