bqm_bias block bench: bias voltages and margins
.include ../../spice/bqm_bias.spice

* supply and reference
vsupply vdd 0 {vdd}
iref vdd vbn 100u
* enable high
ven en 0 {vdd}
xbias vdd 0 vbn en vbleed vgm vlo_cm vlo_in bqm_bias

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
let replica_pfet_margin_v = vdd - v(vlo_cm) - abs(@m.xbias.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let gm_pfet_margin_v = vdd - v(vgm) - abs(@m.xbias.xm4.msky130_fd_pr__pfet_01v8[vdsat])
print replica_pfet_margin_v gm_pfet_margin_v

* current
let bias_ma = -i(vsupply) * 1000 - 0.1
print bias_ma
.endc
.end
