* bqm bench parts

* IF load: baseband filter input, 10k and 1p differential
.subckt bench_if_load a b vss
XR1 a b vss sky130_fd_pr__res_high_po w=1.41 l=42.15
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends bench_if_load

* LO source: 0.9 V differential peak through 50 ohm, 60 ps edges, 1.8 GHz unless told
* Each side starts at its mid level so that the operating point matches the running average
* and the AC-coupled buffer inputs start settled.
.subckt bench_lo out_p out_n delay=0 period=555.5556p
vp sp 0 pwl(0 0 30p 0.45 {period/2-30p} 0.45 {period/2+30p} -0.45 {period-30p} -0.45 {period} 0) r=0 td={delay}
vn sn 0 pwl(0 0 30p -0.45 {period/2-30p} -0.45 {period/2+30p} 0.45 {period-30p} 0.45 {period} 0) r=0 td={delay}
rp sp out_p 50
rn sn out_n 50
.ends bench_lo

* headroom probes
* A one-finger kit device outside the IP copies the terminal voltages of one core device, so it
* runs at the same current density and its Vdsat is the core device's. Only named nets of the
* core are read, which survive extraction.
.subckt headroom_nfet d g s b w=5 l=0.15
egate gate 0 g s 1
edrain drain 0 d s 1
ebody body 0 b s 1
xm drain gate 0 body sky130_fd_pr__nfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends headroom_nfet

.subckt headroom_pfet d g s b w=10 l=0.5
egate gate 0 g s 1
edrain drain 0 d s 1
ebody body 0 b s 1
xm drain gate 0 body sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends headroom_pfet
