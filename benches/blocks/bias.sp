bqm_bias block bench: bias voltages and margins
.include ../../spice/bqm_bias.spice
.include ../bqm_bench.spice

* supply and reference
vsupply vdd 0 {vdd}
iref vdd vbn 100u
* enable high
ven en 0 {vdd}
xbias vdd 0 vbn en vbleed vgm vlo_cm vlo_in bqm_bias

* pfet mirror probes
* One-finger copies of XM6 and XM4 outside the cell read their Vdsat, because the extracted cell renumbers its devices.
xh_replica vlo_cm xbias.vbp vdd vdd headroom_pfet w=5 l=0.5
xh_gm vgm xbias.vbp vdd vdd headroom_pfet w=5 l=0.5

.control
set num_threads=1
op

* bias voltages
let vgm_v = v(vgm)
let vlo_cm_v = v(vlo_cm)
let vlo_in_v = v(vlo_in)
let vbleed_v = v(vbleed)
let vrep_v = v(xbias.vrep)
let slice_drain_v = v(xbias.vgx)
print vgm_v vlo_cm_v vlo_in_v vbleed_v vrep_v slice_drain_v

* pfet mirror margins
let replica_pfet_margin_v = -v(xh_replica.drain) - abs(@m.xh_replica.xm.msky130_fd_pr__pfet_01v8[vdsat])
let gm_pfet_margin_v = -v(xh_gm.drain) - abs(@m.xh_gm.xm.msky130_fd_pr__pfet_01v8[vdsat])
print replica_pfet_margin_v gm_pfet_margin_v

* current
let bias_ma = -i(vsupply) * 1000 - 0.1
print bias_ma
.endc
.end
