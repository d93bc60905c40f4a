bidquadmixer conversion gain and supply current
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

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias 100u
ven en 0 {vdd}

* available RF power in dBm, -30 unless make compression sets it
.param prf_dbm=-30

* RF: 1.82 GHz, floating 100 ohm differential, EMF sqrt(8 * 100 ohm * P) peak
vrf sp sn sin(0 {sqrt(0.8) * pow(10, prf_dbm / 20)} 1.82G)
rsp sp rf_p 50
rsn sn rf_n 50

* LO: Q a quarter period behind I
xlo_i lo_i_p lo_i_n bench_lo
xlo_q lo_q_p lo_q_n bench_lo delay=138.8889p

* mixer and baseband loads
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ibias en if_i_p if_i_n if_q_p if_q_n bqm
xif_i if_i_p if_i_n 0 bench_if_load
xif_q if_q_p if_q_n 0 bench_if_load

* headroom probes on both channels
* switches
xh_sw_i1 xdut.xcore.li_p xdut.loi_p xdut.xcore.di_p 0 headroom_nfet w=10 l=0.15
xh_sw_i2 xdut.xcore.li_n xdut.loi_n xdut.xcore.di_p 0 headroom_nfet w=10 l=0.15
xh_sw_i3 xdut.xcore.li_n xdut.loi_p xdut.xcore.di_n 0 headroom_nfet w=10 l=0.15
xh_sw_i4 xdut.xcore.li_p xdut.loi_n xdut.xcore.di_n 0 headroom_nfet w=10 l=0.15
xh_sw_q1 xdut.xcore.lq_p xdut.loq_p xdut.xcore.dq_p 0 headroom_nfet w=10 l=0.15
xh_sw_q2 xdut.xcore.lq_n xdut.loq_n xdut.xcore.dq_p 0 headroom_nfet w=10 l=0.15
xh_sw_q3 xdut.xcore.lq_n xdut.loq_p xdut.xcore.dq_n 0 headroom_nfet w=10 l=0.15
xh_sw_q4 xdut.xcore.lq_p xdut.loq_n xdut.xcore.dq_n 0 headroom_nfet w=10 l=0.15

* transconductors
xh_gm_ip xdut.xcore.di_p xdut.g_p xdut.si_p 0 headroom_nfet w=10 l=0.15
xh_gm_in xdut.xcore.di_n xdut.g_n xdut.si_n 0 headroom_nfet w=10 l=0.15
xh_gm_qp xdut.xcore.dq_p xdut.g_p xdut.sq_p 0 headroom_nfet w=10 l=0.15
xh_gm_qn xdut.xcore.dq_n xdut.g_n xdut.sq_n 0 headroom_nfet w=10 l=0.15

* followers
xh_fol_ip vdd xdut.xcore.li_p if_i_p 0 headroom_nfet w=15 l=0.5
xh_fol_in vdd xdut.xcore.li_n if_i_n 0 headroom_nfet w=15 l=0.5
xh_fol_qp vdd xdut.xcore.lq_p if_q_p 0 headroom_nfet w=15 l=0.5
xh_fol_qn vdd xdut.xcore.lq_n if_q_n 0 headroom_nfet w=15 l=0.5

* sinks
xh_sink_ip if_i_p ibias 0 0 headroom_nfet w=12 l=0.5
xh_sink_in if_i_n ibias 0 0 headroom_nfet w=12 l=0.5
xh_sink_qp if_q_p ibias 0 0 headroom_nfet w=12 l=0.5
xh_sink_qn if_q_n ibias 0 0 headroom_nfet w=12 l=0.5

* load bleeds
xh_bleed_ip xdut.xcore.li_p xdut.vbleed vdd vdd headroom_pfet w=50 l=0.5
xh_bleed_in xdut.xcore.li_n xdut.vbleed vdd vdd headroom_pfet w=50 l=0.5
xh_bleed_qp xdut.xcore.lq_p xdut.vbleed vdd vdd headroom_pfet w=50 l=0.5
xh_bleed_qn xdut.xcore.lq_n xdut.vbleed vdd vdd headroom_pfet w=50 l=0.5

.control
set num_threads=1
* KLU gives the same figures about a tenth faster. The model's states deck keeps the default solver, which .noise needs.
option klu
save rf_p rf_n if_i_p if_i_n if_q_p if_q_n vsupply#branch
save sp sn
save l.xdut.xls_ip.l1#branch l.xdut.xls_in.l1#branch l.xdut.xls_qp.l1#branch l.xdut.xls_qn.l1#branch
* headroom probe voltages and saturation voltages
foreach dev sw_i1 sw_i2 sw_i3 sw_i4 sw_q1 sw_q2 sw_q3 sw_q4 gm_ip gm_in gm_qp gm_qn fol_ip fol_in fol_qp fol_qn sink_ip sink_in sink_qp sink_qn
  save xh_{$dev}.drain @m.xh_{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach dev bleed_ip bleed_in bleed_qp bleed_qn
  save xh_{$dev}.drain @m.xh_{$dev}.xm.msky130_fd_pr__pfet_01v8[vdsat]
end
* 10 ps steps read the gain within 0.01 dB of 5 ps steps, at a quarter less CPU
tran 10p 160n 0 10p

* average transconductor currents with the LO running
let gm_i = 500 * (i(l.xdut.xls_ip.l1) + i(l.xdut.xls_in.l1))
let gm_q = 500 * (i(l.xdut.xls_qp.l1) + i(l.xdut.xls_qn.l1))
meas tran gm_i_run_ma avg gm_i from=60n to=160n
meas tran gm_q_run_ma avg gm_q from=60n to=160n

* least Vds - Vdsat over the gain window, a device class at a time
* The running minimum of two vectors a and b is (a + b - |a - b|) / 2.
foreach class sw gm fol sink
  let m_$class = 10
end
foreach dev sw_i1 sw_i2 sw_i3 sw_i4 sw_q1 sw_q2 sw_q3 sw_q4
  let m = v(xh_{$dev}.drain) - @m.xh_{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let m_sw = (m_sw + m - abs(m_sw - m)) / 2
end
foreach dev gm_ip gm_in gm_qp gm_qn
  let m = v(xh_{$dev}.drain) - @m.xh_{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let m_gm = (m_gm + m - abs(m_gm - m)) / 2
end
foreach dev fol_ip fol_in fol_qp fol_qn
  let m = v(xh_{$dev}.drain) - @m.xh_{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let m_fol = (m_fol + m - abs(m_fol - m)) / 2
end
foreach dev sink_ip sink_in sink_qp sink_qn
  let m = v(xh_{$dev}.drain) - @m.xh_{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let m_sink = (m_sink + m - abs(m_sink - m)) / 2
end
let m_bleed = 10
foreach dev bleed_ip bleed_in bleed_qp bleed_qn
  let m = -v(xh_{$dev}.drain) - abs(@m.xh_{$dev}.xm.msky130_fd_pr__pfet_01v8[vdsat])
  let m_bleed = (m_bleed + m - abs(m_bleed - m)) / 2
end
meas tran switch_margin_v min m_sw from=60n to=160n
meas tran gm_margin_v min m_gm from=60n to=160n
meas tran follower_margin_v min m_fol from=60n to=160n
meas tran sink_margin_v min m_sink from=60n to=160n
meas tran bleed_margin_v min m_bleed from=60n to=160n
let headroom_v = switch_margin_v
foreach margin gm_margin_v follower_margin_v sink_margin_v bleed_margin_v
  if $margin < headroom_v
    let headroom_v = $margin
  end
end
print headroom_v

* write the window for the extractor
let rf = v(rf_p) - v(rf_n)
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
let idd = i(vsupply)
let vs = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata conversion.dat rf if_i if_q idd vs
.endc
.end
