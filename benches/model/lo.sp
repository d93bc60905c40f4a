bidquadmixer model: LO drive and running load, RF port terminated
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bqm_coil.spice
.include $ROOT/spice/bqm_gate_res.spice
.include $ROOT/spice/bqm.spice
.include $ROOT/benches/bqm_bench.spice

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias 100u

* RF port terminated in its 100 ohm
* The port floats, as the gates take their bias through it.
rterm rf_p rf_n 100

* LO: Q a quarter period behind I
xlo_i lo_i_p lo_i_n bench_lo
xlo_q lo_q_p lo_q_n bench_lo delay=138.8889p

* IF test currents into the loads, 20 uA at 20 MHz, Q leading I as the signal does
* They read the loads' transimpedance with the quads commutating, where the quad source
* capacitance is charged at every LO edge.
iif_i xdut.xcore.li_n xdut.xcore.li_p dc 0 sin(0 20u 20MEG 0 0 0)
iif_q xdut.xcore.lq_n xdut.xcore.lq_p dc 0 sin(0 20u 20MEG 0 0 90)

* mixer and baseband loads
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ibias if_i_p if_i_n if_q_p if_q_n bqm
xif_i if_i_p if_i_n 0 bench_if_load
xif_q if_q_p if_q_n 0 bench_if_load

.control
set num_threads=1
option klu
save xdut.loi_p xdut.loi_n xdut.loq_p xdut.loq_n if_i_p if_i_n if_q_p if_q_n
save xdut.xlo_i.gate_p xdut.xlo_i.gate_n xdut.xlo_q.gate_p xdut.xlo_q.gate_n
save xdut.xcore.di_p xdut.xcore.di_n xdut.xcore.dq_p xdut.xcore.dq_n xdut.xcore.li_p xdut.xcore.li_n xdut.xcore.lq_p xdut.xcore.lq_n
save l.xdut.xls_ip.l1#branch l.xdut.xls_in.l1#branch l.xdut.xls_qp.l1#branch l.xdut.xls_qn.l1#branch
tran 10p $STOP 0 10p

* write the settled window for the model
let loi_p = v(xdut.loi_p)
let loi_n = v(xdut.loi_n)
let loq_p = v(xdut.loq_p)
let loq_n = v(xdut.loq_n)
let bufi_p = v(xdut.xlo_i.gate_p)
let bufi_n = v(xdut.xlo_i.gate_n)
let bufq_p = v(xdut.xlo_q.gate_p)
let bufq_n = v(xdut.xlo_q.gate_n)
foreach net di_p di_n dq_p dq_n li_p li_n lq_p lq_n
  let $net = v(xdut.xcore.$net)
end
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
let gm_ip = i(l.xdut.xls_ip.l1)
let gm_in = i(l.xdut.xls_in.l1)
let gm_qp = i(l.xdut.xls_qp.l1)
let gm_qn = i(l.xdut.xls_qn.l1)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lo.dat loi_p loi_n loq_p loq_n bufi_p bufi_n bufq_p bufq_n di_p di_n dq_p dq_n li_p li_n lq_p lq_n if_i if_q gm_ip gm_in gm_qp gm_qn
.endc
.end
