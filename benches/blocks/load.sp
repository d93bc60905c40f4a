* block_load: quad load and IF follower

.include ../../spice/bqm_load.spice

* supply, measured at the cell pin
Vdd vdd 0 {vdd}
Vcell vdd vdd_cell 0

* bias reference
Iref vdd vbn 100u
XMREF vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* bleed reference, as in the bias cell
Ibleed vbleed 0 50u
XMBLEED vbleed vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* quad output currents, 1.1 mA each plus a differential signal
Iinp in_p 0 dc 1.1m ac 0.5
Iinn in_n 0 dc 1.1m ac 0.5 180

XDUT vdd_cell 0 in_p in_n out_p out_n vbn vbleed bqm_load

* IF load, 10 kohm and 1 pF differential
XRIF out_p out_n 0 sky130_fd_pr__res_high_po w=1 l=29.6
XCIF out_p out_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
save in_p in_n out_p out_n vbn i(vcell) @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmfp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmfp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmfn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmfn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmbp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmbp.msky130_fd_pr__pfet_01v8[vdsat]

* find the operating point
op
let in_cm = (v(in_p) + v(in_n)) / 2
let out_cm = (v(out_p) + v(out_n)) / 2
let sink_p = @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let sink_n = @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
let follower_p = @m.xdut.xmfp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmfp.msky130_fd_pr__nfet_01v8[vdsat]
let follower_n = @m.xdut.xmfn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmfn.msky130_fd_pr__nfet_01v8[vdsat]
let bleed_margin = abs(@m.xdut.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmbp.msky130_fd_pr__pfet_01v8[vdsat])
let sink_margin = min(sink_p, sink_n)
let follower_margin = min(follower_p, follower_n)
let cell = i(vcell) * 1000
echo "in_cm_v = $&in_cm"
echo "out_cm_v = $&out_cm"
echo "sink_margin_v = $&sink_margin"
echo "follower_margin_v = $&follower_margin"
echo "bleed_margin_v = $&bleed_margin"
echo "cell_ma = $&cell"

* take the 1 MHz reference
ac lin 1 1e6 1e6
let zt_low = mag(v(out_p) - v(out_n))
set zt_low_value = "$&zt_low"

* measure the IF band
ac lin 1 20e6 20e6
let zt_if = mag(v(out_p) - v(out_n))
let follower_gain = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
let droop = 20 * log10($zt_low_value / zt_if)
set zt_if_value = "$&zt_if"
echo "zt_if_ohm = $&zt_if"
echo "follower_db = $&follower_gain"
echo "if_droop_db = $&droop"

* measure the LO sum
ac lin 1 3.6e9 3.6e9
let zt_lo = mag(v(out_p) - v(out_n))
let rejection = 20 * log10($zt_if_value / zt_lo)
echo "lo_sum_rejection_db = $&rejection"

* repeat both points in common mode
alter iinn acphase = 0
ac lin 1 20e6 20e6
let cm_if = mag(v(out_p) + v(out_n))
set cm_if_value = "$&cm_if"
ac lin 1 3.6e9 3.6e9
let cm_lo = mag(v(out_p) + v(out_n))
let cm_rejection = 20 * log10($cm_if_value / cm_lo)
echo "lo_sum_cm_rejection_db = $&cm_rejection"
.endc

.end
