bidquadmixer headroom with the LO running
.include ../spice/bqm_bias.spice
.include ../spice/bqm_lo_buffer.spice
.include ../spice/bqm_gm.spice
.include ../spice/bqm_quad.spice
.include ../spice/bqm_load.spice
.include ../spice/bqm_coil.spice
.include ../spice/bqm_core.spice
.include ../spice/bqm.spice
.include bqm_bench.spice

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias 100u

* RF: -30 dBm at 1.82 GHz, floating 100 ohm differential
vrf sp sn sin(0 28.28m 1.82G)
rsp sp rf_p 50
rsn sn rf_n 50

* LO: Q a quarter period behind I
xlo_i lo_i_p lo_i_n bench_lo
xlo_q lo_q_p lo_q_n bench_lo delay=138.8889p

* mixer and baseband loads
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ibias if_i_p if_i_n if_q_p if_q_n bqm
xif_i if_i_p if_i_n 0 bench_if_load
xif_q if_q_p if_q_n 0 bench_if_load

.control
set num_threads=1
save vdd xdut.xcore.di_p xdut.xcore.li_p xdut.xcore.li_n if_i_p xdut.vlo_cm xdut.vgm
save @m.xdut.xcore.xquad_i.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm_i.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xload_i.xmfp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xload_i.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xm6.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[vdsat]
tran 5p 60n 50n 5p

* least Vds - Vdsat over the last 10 ns (18 LO periods)
let switch_m = v(xdut.xcore.li_p) - v(xdut.xcore.di_p) - @m.xdut.xcore.xquad_i.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let gm_m = v(xdut.xcore.di_p) - @m.xdut.xcore.xgm_i.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let follower_m = v(vdd) - v(if_i_p) - @m.xdut.xcore.xload_i.xmfp.msky130_fd_pr__nfet_01v8[vdsat]
let sink_m = v(if_i_p) - @m.xdut.xcore.xload_i.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let replica_pfet_m = v(vdd) - v(xdut.vlo_cm) - abs(@m.xdut.xbias.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let gm_pfet_m = v(vdd) - v(xdut.vgm) - abs(@m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[vdsat])
meas tran switch_margin_v min switch_m
meas tran gm_margin_v min gm_m
meas tran follower_margin_v min follower_m
meas tran sink_margin_v min sink_m
meas tran replica_pfet_margin_v min replica_pfet_m
meas tran gm_pfet_margin_v min gm_pfet_m
meas tran load_cm_v avg xdut.xcore.li_p
.endc
.end
