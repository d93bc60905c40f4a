bidquadmixer model: core blocks at static LO states
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bqm_coil.spice
.include $ROOT/spice/bqm_gate_res.spice
.include $ROOT/spice/bqm_lo_gate_res.spice
.include $ROOT/benches/bqm_bench.spice

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias 100u
ven en 0 {vdd}

* RF: unit EMF behind 100 ohm differential
vrf sp sn dc 0 ac 1
rsp sp rf_p 50
rsn sn rf_n 50

* bias, coils, gate resistance and core wired as in the mixer
xbias vdd 0 ibias en vbleed vgm vlo_cm vlo_in bqm_bias
xlg_p rf_p gc_p bqm_coil l=8.2n
xlg_n rf_n gc_n bqm_coil l=8.2n
xls_ip si_p 0 bqm_coil l=1.5n
xls_in si_n 0 bqm_coil l=1.5n
xls_qp sq_p 0 bqm_coil l=1.5n
xls_qn sq_n 0 bqm_coil l=1.5n
xcore vdd 0 ibias vbleed vgm g_p g_n si_p si_n sq_p sq_n loi_p loi_n loq_p loq_n
+ if_i_p if_i_n if_q_p if_q_n bqm_core
xgate gc_p gc_n bi_p bi_n bq_p bq_n g_p g_n loi_p loi_n loq_p loq_n bqm_gate_res
cw_loi_p bi_p 0 20f
cw_loi_n bi_n 0 20f
cw_loq_p bq_p 0 20f
cw_loq_n bq_n 0 20f

* LO buffers with their inputs in the LO source's 50 ohm
xlo_i vdd 0 lo_i_p lo_i_n bi_p bi_n ibias vlo_in vlo_cm ci_p ci_n pi_p pi_n bqm_lo_buffer
xlo_q vdd 0 lo_q_p lo_q_n bq_p bq_n ibias vlo_in vlo_cm cq_p cq_n pq_p pq_n bqm_lo_buffer
xpair_i ci_p ci_n pi_p pi_n bqm_lo_gate_res
xpair_q cq_p cq_n pq_p pq_n bqm_lo_gate_res
rlo_ip lo_i_p 0 50
rlo_in lo_i_n 0 50
rlo_qp lo_q_p 0 50
rlo_qn lo_q_n 0 50

* buffer and quad gates held at one LO state
* 1 H chokes set the DC of each gate and leave the buffers' own impedance at RF and IF.
lchoke_ip loi_p hold_ip 1
lchoke_in loi_n hold_in 1
lchoke_qp loq_p hold_qp 1
lchoke_qn loq_n hold_qn 1
vloi_p hold_ip 0 dc 1.1
vloi_n hold_in 0 dc 1.1
vloq_p hold_qp 0 dc 1.1
vloq_n hold_qn 0 dc 1.1
lchoke_bip pi_p hold_bip 1
lchoke_bin pi_n hold_bin 1
lchoke_bqp pq_p hold_bqp 1
lchoke_bqn pq_n hold_bqn 1
vbufi_p hold_bip 0 dc 1
vbufi_n hold_bin 0 dc 1
vbufq_p hold_bqp 0 dc 1
vbufq_n hold_bqn 0 dc 1

* core nets held on the running LO trajectory
* The quad sources and the loads carry the LO run's voltages at each state through 1 MH chokes, so
* every device is linearised where it runs; the holds are opened for the sweep and the sensitivities.
lhold_di_p xcore.di_p hold_di_p 1e6
lhold_di_n xcore.di_n hold_di_n 1e6
lhold_dq_p xcore.dq_p hold_dq_p 1e6
lhold_dq_n xcore.dq_n hold_dq_n 1e6
lhold_li_p xcore.li_p hold_li_p 1e6
lhold_li_n xcore.li_n hold_li_n 1e6
lhold_lq_p xcore.lq_p hold_lq_p 1e6
lhold_lq_n xcore.lq_n hold_lq_n 1e6
rhold_di_p hold_di_p set_di_p 1e-3
rhold_di_n hold_di_n set_di_n 1e-3
rhold_dq_p hold_dq_p set_dq_p 1e-3
rhold_dq_n hold_dq_n set_dq_n 1e-3
rhold_li_p hold_li_p set_li_p 1e-3
rhold_li_n hold_li_n set_li_n 1e-3
rhold_lq_p hold_lq_p set_lq_p 1e-3
rhold_lq_n hold_lq_n set_lq_n 1e-3
vhold_di_p set_di_p 0 dc 0.5
vhold_di_n set_di_n 0 dc 0.5
vhold_dq_p set_dq_p 0 dc 0.5
vhold_dq_n set_dq_n 0 dc 0.5
vhold_li_p set_li_p 0 dc 1.2
vhold_li_n set_li_n 0 dc 1.2
vhold_lq_p set_lq_p 0 dc 1.2
vhold_lq_n set_lq_n 0 dc 1.2

* Norton short of each load at RF
* The load nodes are shorted through 1 F and the current is read by a noiseless CCVS in volts per amp.
vsense_i xcore.li_p short_i 0
cshort_i short_i xcore.li_n 1
hsense_i sense_i 0 vsense_i 1
vsense_q xcore.lq_p short_q 0
cshort_q short_q xcore.lq_n 1
hsense_q sense_q 0 vsense_q 1

* test current into the quad sources, differential
itest_i xcore.di_n xcore.di_p dc 0 ac 0
itest_q xcore.dq_n xcore.dq_p dc 0 ac 0

* transconductor gate bias held in the drain steps
* The quads are off there and their gates draw the LO buffers' bias from vlo_cm, which would
* starve the bias replica and take vgm to the rail.
lhold_vgm vgm hold_vgm 1e6
rhold_vgm hold_vgm set_vgm 1e9
vhold_vgm set_vgm 0 dc 0.7

* transconductor gates held at RF, off until the drain steps switch them in
chold_p gc_p 0 1e-18
chold_n gc_n 0 1e-18

* distortion current across each transconductor, drain to source as the device's own
* The n side is reversed, so a common magnitude drives the pair in opposite phase.
idist_ip xcore.di_p si_p dc 0 ac 0
idist_in si_n xcore.di_n dc 0 ac 0
idist_qp xcore.dq_p sq_p dc 0 ac 0
idist_qn sq_n xcore.dq_n dc 0 ac 0

* test current into the loads
iinj_i xcore.li_n xcore.li_p dc 0 ac 0
iinj_q xcore.lq_n xcore.lq_p dc 0 ac 0

* baseband loads
xif_i if_i_p if_i_n 0 bench_if_load
xif_q if_q_p if_q_n 0 bench_if_load

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
* Start every operating point with gmin stepping. Direct Newton iteration from the zero start fails
* at every state and corner here, and its failed iterations took half the run.
option noopiter
$STEPS
.endc
.end
