* bqm_core I and Q mixer core
.subckt bqm_core vdd vss vbn vbleed vgm g_p g_n si_p si_n sq_p sq_n
+ loi_p loi_n loq_p loq_n if_i_p if_i_n if_q_p if_q_n

* I channel
xgm_i vss vgm g_p g_n di_p di_n si_p si_n bqm_gm
xquad_i vss loi_p loi_n di_p di_n li_p li_n bqm_quad
xload_i vdd vss li_p li_n if_i_p if_i_n vbn vbleed bqm_load

* Q channel
xgm_q vss vgm g_p g_n dq_p dq_n sq_p sq_n bqm_gm
xquad_q vss loq_p loq_n dq_p dq_n lq_p lq_n bqm_quad
xload_q vdd vss lq_p lq_n if_q_p if_q_n vbn vbleed bqm_load

.ends bqm_core
