* bqm I/Q down-conversion mixer
.subckt bqm vdd vss rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ibias
+ if_i_p if_i_n if_q_p if_q_n

* bias
xbias vdd vss ibias vbleed vgm vlo_cm vlo_in bqm_bias

* gate coils
xlg_p rf_p g_p bqm_coil l=10.5n
xlg_n rf_n g_n bqm_coil l=10.5n

* source coils
xls_ip si_p vss bqm_coil l=1.5n
xls_in si_n vss bqm_coil l=1.5n
xls_qp sq_p vss bqm_coil l=1.5n
xls_qn sq_n vss bqm_coil l=1.5n

* LO buffers
xlo_i vdd vss lo_i_p lo_i_n loi_p loi_n ibias vlo_in vlo_cm bqm_lo_buffer
xlo_q vdd vss lo_q_p lo_q_n loq_p loq_n ibias vlo_in vlo_cm bqm_lo_buffer

* core
xcore vdd vss ibias vbleed vgm g_p g_n si_p si_n sq_p sq_n loi_p loi_n loq_p loq_n
+ if_i_p if_i_n if_q_p if_q_n bqm_core

* wire loads
cw_loi_p loi_p vss 20f
cw_loi_n loi_n vss 20f
cw_loq_p loq_p vss 20f
cw_loq_n loq_n vss 20f
.ends bqm
