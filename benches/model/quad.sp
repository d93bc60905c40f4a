bidquadmixer model: quads commutating, RF current into their sources
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bqm_coil.spice
.include $ROOT/spice/bqm_gate_res.spice
.include $ROOT/spice/bqm_lo_gate_res.spice
.include $ROOT/spice/bqm.spice
.include $ROOT/benches/bqm_bench.spice

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias 100u
ven en 0 {vdd}

* RF port terminated in its 100 ohm, transconductor gates held at their bias
* 1 nF on each gate coil's inner end grounds the gates at RF through the drawn gate resistance,
* so the transconductors keep their bias and their output impedance on the quad sources.
rterm rf_p rf_n 100
chold_p xdut.gc_p 0 1n
chold_n xdut.gc_n 0 1n

* LO: Q a quarter period behind I
xlo_i lo_i_p lo_i_n bench_lo
xlo_q lo_q_p lo_q_n bench_lo delay=138.8889p

* two RF tones into the quad sources of each channel, LO + 20 MHz and LO + 30 MHz
* Every tone, its products at 10 and 40 MHz and the LO have whole periods in 100 ns.
iquad_i1 xdut.xcore.di_n xdut.xcore.di_p dc 0 sin(0 $TONE 1.82G)
iquad_i2 xdut.xcore.di_n xdut.xcore.di_p dc 0 sin(0 $TONE 1.83G)
iquad_q1 xdut.xcore.dq_n xdut.xcore.dq_p dc 0 sin(0 $TONE 1.82G)
iquad_q2 xdut.xcore.dq_n xdut.xcore.dq_p dc 0 sin(0 $TONE 1.83G)

* IF test currents into the loads at 60 MHz
* They read the loads' transimpedance with the quads commutating, where the quad source
* capacitance is charged at every LO edge, away from the tones and their third-order products.
iif_i xdut.xcore.li_n xdut.xcore.li_p dc 0 sin(0 $TEST 60MEG)
iif_q xdut.xcore.lq_n xdut.xcore.lq_p dc 0 sin(0 $TEST 60MEG)

* mixer and baseband loads
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ibias en if_i_p if_i_n if_q_p if_q_n bqm
xif_i if_i_p if_i_n 0 bench_if_load
xif_q if_q_p if_q_n 0 bench_if_load

.control
set num_threads=1
option klu
save xdut.loi_p xdut.loi_n xdut.loq_p xdut.loq_n if_i_p if_i_n if_q_p if_q_n
save xdut.pi_p xdut.pi_n xdut.pq_p xdut.pq_n
save xdut.vgm xdut.xcore.di_p xdut.xcore.di_n xdut.xcore.dq_p xdut.xcore.dq_n xdut.xcore.li_p xdut.xcore.li_n xdut.xcore.lq_p xdut.xcore.lq_n
save l.xdut.xls_ip.l1#branch l.xdut.xls_in.l1#branch l.xdut.xls_qp.l1#branch l.xdut.xls_qn.l1#branch
tran 10p $STOP 0 10p

* write the window for the model
let loi_p = v(xdut.loi_p)
let loi_n = v(xdut.loi_n)
let loq_p = v(xdut.loq_p)
let loq_n = v(xdut.loq_n)
let bufi_p = v(xdut.pi_p)
let bufi_n = v(xdut.pi_n)
let bufq_p = v(xdut.pq_p)
let bufq_n = v(xdut.pq_n)
foreach net di_p di_n dq_p dq_n li_p li_n lq_p lq_n
  let $net = v(xdut.xcore.$net)
end
let vgm = v(xdut.vgm)
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
let gm_ip = i(l.xdut.xls_ip.l1)
let gm_in = i(l.xdut.xls_in.l1)
let gm_qp = i(l.xdut.xls_qp.l1)
let gm_qn = i(l.xdut.xls_qn.l1)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata quad.dat vgm loi_p loi_n loq_p loq_n bufi_p bufi_n bufq_p bufq_n di_p di_n dq_p dq_n li_p li_n lq_p lq_n if_i if_q gm_ip gm_in gm_qp gm_qn
.endc
.end
