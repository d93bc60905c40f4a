bidquadmixer wake-up from sleep, LO running
.include ../spice/bqm_bias.spice
.include ../spice/bqm_lo_buffer.spice
.include ../spice/bqm_lo_gate_res.spice
.include ../spice/bqm_gm.spice
.include ../spice/bqm_quad.spice
.include ../spice/bqm_load.spice
.include ../spice/bqm_coil.spice
.include ../spice/bqm_gate_res.spice
.include ../spice/bqm_core.spice
.include ../spice/bqm.spice
.include bqm_bench.spice

* wake run by default, en-high reference run with reference=1
.param reference=0
.param tlo = {reference ? 5n : 81n}

* supply and reference current
vsupply vdd 0 {vdd}
iref vdd ibias 100u

* enable: high at the operating point, low from 1 ns, high again at 86 ns
* The 85 ns of sleep let the quad gates, the load nodes and the outputs reach their sleep levels.
* The nets behind coupling caps keep their charge then, as they do through a longer sleep.
ven en 0 pwl(0 {vdd} 1n {vdd} 1.1n {reference ? vdd : 0} 86n {reference ? vdd : 0} 86.1n {vdd})

* RF port terminated by 50 ohm a side to ground through 100 pF DC blocks
* The reference run floats the termination instead, as a transformer balun would, so that its own LO
* start settles in its window and it gives the steady state that the DC blocks reach.
rsp sp mid 50
rsn sn mid 50
rmid mid 0 {reference ? 1T : 1m}
cbp sp rf_p 100p
cbn sn rf_n 100p

* LO from 5 ns before en rises, Q a quarter period behind I
xlo_i lo_i_p lo_i_n bench_lo delay={tlo}
xlo_q lo_q_p lo_q_n bench_lo delay={tlo + 138.8889p}

* mixer and baseband loads
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ibias en if_i_p if_i_n if_q_p if_q_n bqm
xif_i if_i_p if_i_n 0 bench_if_load
xif_q if_q_p if_q_n 0 bench_if_load

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=7
save ibias xdut.vgm xdut.vlo_cm xdut.vlo_in xdut.vbleed xdut.g_p xdut.g_n
save xdut.ci_p xdut.ci_n xdut.cq_p xdut.cq_n xdut.loi_p xdut.loi_n xdut.loq_p xdut.loq_n
save if_i_p if_i_n if_q_p if_q_n

* reference run: en high, 150 ns of LO
alterparam reference=1
reset
tran 10p 155n 0 10p
foreach net vgm vlo_cm vlo_in vbleed g_p g_n ci_p ci_n cq_p cq_n loi_p loi_n loq_p loq_n
  let $net = v(xdut.$net)
end
wrdata reference.dat ibias vgm vlo_cm vlo_in vbleed g_p g_n ci_p ci_n cq_p cq_n loi_p loi_n loq_p loq_n if_i_p if_i_n if_q_p if_q_n
destroy all

* wake run: 320 ns from en rising
alterparam reference=0
reset
tran 10p 406n 0 10p
foreach net vgm vlo_cm vlo_in vbleed g_p g_n ci_p ci_n cq_p cq_n loi_p loi_n loq_p loq_n
  let $net = v(xdut.$net)
end
wrdata wake.dat ibias vgm vlo_cm vlo_in vbleed g_p g_n ci_p ci_n cq_p cq_n loi_p loi_n loq_p loq_n if_i_p if_i_n if_q_p if_q_n
.endc
.end
