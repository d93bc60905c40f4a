* bqm_bias bias generator
.subckt bqm_bias vdd vss vbn en vbleed vgm vlo_cm vlo_in

* enable inverter
XMEN_P en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEN_N en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sleep switches
* Divert the reference and pull the pfet mirror gate up, so every mirror, tail and sink is off.
* 4 um drops 14 mV at 100 uA, far under a threshold.
XMSD vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pull the switch gate common mode down, so the quads block the transconductor current.
XMSC vlo_cm en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR vlo_rep en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference diode
* 12/0.5 fingers at 50 uA: the unit every nfet mirror copies
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* pfet mirror
* 100 uA into the pfet diode, enough to pull the pfet gates down within 10 ns at wake-up
XM2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* 5/0.5 fingers at 12.5 uA
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* load bleed bias
* 60/0.5 at 50 uA, so each 50 um bleed finger carries 42 uA, a low density that keeps its Vdsat near 0.15 V
XM11 vbleed vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM12 vbleed vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* transconductor gate bias
* 125 uA into a 6-finger slice of the transconductor, its running density
XM4 vgm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* one switch finger on top holds the slice drain where the quad holds the transconductor drain
XM5 vgm vlo_rep vgx vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM10 vgx vgm vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* replica gate
* A copy of the switch gate replica with no quad gates on it, so it wakes with the mirrors and the
* slice above never lets vgm run while the quad gates recharge.
* A fifth of the replica, since it drives only the slice's switch gate.
XM13 vlo_rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM14 vlo_rep vlo_rep vrep2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3 vrep2 vss vss sky130_fd_pr__res_high_po w=0.69 l=25

* switch gate common mode
* two 10 um switch fingers at 125 uA each, the balanced density of the quad
* Twice the current of one finger recharges the quad gates' coupling caps in half the time at wake-up.
XM6 vlo_cm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XM7 vlo_cm vlo_cm vrep vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* two 2.4k in parallel at 250 uA hold the replica source at the 0.3 V drain target
XR1A vrep vss vss sky130_fd_pr__res_high_po w=2.85 l=20.6
XR1B vrep vss vss sky130_fd_pr__res_high_po w=2.85 l=20.6

* LO buffer input bias
* two diodes and two 4k at 50 uA each: 1.05 V, inside the 0.96 to 1.13 V the pair accepts
* Twice one branch's current halves the recovery of the coupling branches at wake-up.
XM8 vlo_in vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM9 vlo_in vlo_in vlb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XR2A vlb vlr vss sky130_fd_pr__res_high_po w=2.85 l=34.5
XR2B vlb vlr vss sky130_fd_pr__res_high_po w=2.85 l=34.5
* Open the diodes' path in sleep, so vlo_in and its coupling branches keep their charge. The switch takes its
* gate from the fast replica, so at wake-up the diodes sink no current before their pfet sources it.
XMSI vlr vlo_rep vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* decoupling
XC1 vgm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 vlo_cm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 vlo_in vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bqm_bias
