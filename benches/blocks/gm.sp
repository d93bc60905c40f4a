bqm_gm block bench: input match and transconductance, quads held static
.include ../../spice/bqm_gm.spice
.include ../../spice/bqm_quad.spice
.include ../../spice/bqm_bias.spice
.include ../../spice/bqm_coil.spice

.param vsteer=0

* supply and reference
vsupply vdd 0 {vdd}
iref vdd vbn 100u
ven en 0 {vdd}
xbias vdd 0 vbn en vbleed vgm vlo_cm vlo_in bqm_bias

* RF source, floating 100 ohm differential
vrf sp sn dc 0 ac 1
rsp sp rf_p 50
rsn sn rf_n 50

* coils
xlg_p rf_p g_p bqm_coil l=8.2n
xlg_n rf_n g_n bqm_coil l=8.2n
xls_ip si_p 0 bqm_coil l=1.5n
xls_in si_n 0 bqm_coil l=1.5n
xls_qp sq_p 0 bqm_coil l=1.5n
xls_qn sq_n 0 bqm_coil l=1.5n

* gate wiring of the drawn core, from its extraction, which the 8.2 nH coils are tuned against
cw_g_p g_p 0 117f
cw_g_n g_n 0 117f
cw_g g_p g_n 53f

* transconductors and quads, LO held at a static differential
xgm_i 0 vgm g_p g_n di_p di_n si_p si_n bqm_gm
xgm_q 0 vgm g_p g_n dq_p dq_n sq_p sq_n bqm_gm
elo_p lo_p vlo_cm vol='vsteer/2'
elo_n lo_n vlo_cm vol='-vsteer/2'
xquad_i 0 lo_p lo_n di_p di_n li_p li_n bqm_quad
xquad_q 0 lo_p lo_n dq_p dq_n lq_p lq_n bqm_quad

* loads, measured through zero-volt sources
vmi_p vdd mi_p 0
vmi_n vdd mi_n 0
vmq_p vdd mq_p 0
vmq_n vdd mq_n 0
xrli_p mi_p li_p 0 sky130_fd_pr__res_high_po w=5.73 l=7.5
xrli_n mi_n li_n 0 sky130_fd_pr__res_high_po w=5.73 l=7.5
xrlq_p mq_p lq_p 0 sky130_fd_pr__res_high_po w=5.73 l=7.5
xrlq_n mq_n lq_n 0 sky130_fd_pr__res_high_po w=5.73 l=7.5

.control
set num_threads=1
op
let id_gm_ma = (i(vmi_p) + i(vmi_n)) * 1000 / 2
let vd_gm = v(di_p)
print id_gm_ma vd_gm v(vgm) v(vlo_cm) v(vlo_in) v(li_p)
let supply_ma = -i(vsupply) * 1000
print supply_ma

* balanced and steered transfer
foreach vs 0 0.3 0.6
  alterparam vsteer=$vs
  reset
  ac lin 21 1.7G 1.9G
  let s11 = 2 * (v(rf_p) - v(rf_n)) - 1
  let s11db = db(s11)
  let gload = 1000 * abs(i(vmi_p) - i(vmi_n)) / abs(v(rf_p) - v(rf_n))
  meas ac s11_worst max s11db from=1.7G to=1.9G
  meas ac gm_load find gload at=1.82G
  echo "vsteer = $vs s11_db = $&s11_worst gm_load_ms = $&gm_load"
  destroy all
end
.endc
.end
