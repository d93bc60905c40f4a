bqm_quad block bench: steering and switch voltage, LO held static
.include ../../spice/bqm_quad.spice
.include ../../spice/bqm_load.spice
.include ../../spice/bqm_bias.spice

.param vsteer=0

* supply and reference
vsupply vdd 0 {vdd}
iref vdd vbn 100u
ven en 0 {vdd}
xbias vdd 0 vbn en vbleed vgm vlo_cm vlo_in bqm_bias

* transconductor stand-in: 1 mA into each quad source
isrc_p in_p 0 1m
isrc_n in_n 0 1m

* quad with the LO held at a static differential, load and follower after it
elo_p lo_p vlo_cm vol='vsteer/2'
elo_n lo_n vlo_cm vol='-vsteer/2'
xquad 0 lo_p lo_n in_p in_n li_p li_n bqm_quad
xload vdd 0 li_p li_n if_p if_n vbn vbleed bqm_load

.control
set num_threads=1

* balanced quad
op
let source_v = v(in_p)
let load_cm_v = (v(li_p) + v(li_n)) / 2
print source_v load_cm_v

* steered quad: share of each source current reaching its own output
alterparam vsteer=0.6
reset
op
let steer_pct = 100 * @m.xquad.xm1.msky130_fd_pr__nfet_01v8[id] / 1m
let steered_source_v = v(in_p)
let switch_vds_v = v(li_p) - v(in_p)
let switch_margin_v = switch_vds_v - @m.xquad.xm1.msky130_fd_pr__nfet_01v8[vdsat]
print steer_pct steered_source_v switch_vds_v switch_margin_v
.endc
.end
