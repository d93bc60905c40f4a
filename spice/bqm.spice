* bqm I/Q down-conversion mixer
.subckt bqm vdd vss rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ibias en
+ if_i_p if_i_n if_q_p if_q_n lg=8.2n

* bias
xbias vdd vss ibias en vbleed vgm vlo_cm vlo_in bqm_bias

* gate coils
xlg_p rf_p gc_p bqm_coil l={lg}
xlg_n rf_n gc_n bqm_coil l={lg}

* source coils
xls_ip si_p vss bqm_coil l=1.5n
xls_in si_n vss bqm_coil l=1.5n
xls_qp sq_p vss bqm_coil l=1.5n
xls_qn sq_n vss bqm_coil l=1.5n

* LO buffers
xlo_i vdd vss lo_i_p lo_i_n bi_p bi_n ibias vlo_in vlo_cm ci_p ci_n pi_p pi_n bqm_lo_buffer
xlo_q vdd vss lo_q_p lo_q_n bq_p bq_n ibias vlo_in vlo_cm cq_p cq_n pq_p pq_n bqm_lo_buffer

* gate resistance of the drawn LO buffer pairs
xpair_i ci_p ci_n pi_p pi_n bqm_lo_gate_res
xpair_q cq_p cq_n pq_p pq_n bqm_lo_gate_res

* gate resistance of the drawn fingers
* The core side keeps the names g_p and loi_p, which the headroom probes read as the device gates.
xgate gc_p gc_n bi_p bi_n bq_p bq_n g_p g_n loi_p loi_n loq_p loq_n bqm_gate_res

* core
xcore vdd vss ibias vbleed vgm g_p g_n si_p si_n sq_p sq_n loi_p loi_n loq_p loq_n
+ if_i_p if_i_n if_q_p if_q_n bqm_core

* wire loads
cw_loi_p bi_p vss 20f
cw_loi_n bi_n vss 20f
cw_loq_p bq_p vss 20f
cw_loq_n bq_n vss 20f
.ends bqm
