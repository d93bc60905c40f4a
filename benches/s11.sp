bidquadmixer input match, LO static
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

* RF: unit EMF behind 100 ohm differential, so S11 = 2 v(port) - 1
vrf sp sn dc 0 ac 1
rsp sp rf_p 50
rsn sn rf_n 50

* LO inputs at DC through their 50 ohm
rlo_ip lo_i_p 0 50
rlo_in lo_i_n 0 50
rlo_qp lo_q_p 0 50
rlo_qn lo_q_n 0 50

* mixer and baseband loads
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ibias en if_i_p if_i_n if_q_p if_q_n bqm
xif_i if_i_p if_i_n 0 bench_if_load
xif_q if_q_p if_q_n 0 bench_if_load

.control
set num_threads=1
op

* transconductor currents at rest, for comparison with the running ones
let gm_i_op_ma = 500 * (i(l.xdut.xls_ip.l1) + i(l.xdut.xls_in.l1))
let gm_q_op_ma = 500 * (i(l.xdut.xls_qp.l1) + i(l.xdut.xls_qn.l1))
print gm_i_op_ma gm_q_op_ma
ac lin 41 1.7G 1.9G
let s11 = 2 * (v(rf_p) - v(rf_n)) - 1
let s11mag = db(s11)
let s11_re = real(s11)
let s11_im = imag(s11)
meas ac s11_db max s11mag
meas ac s11_1g8_db find s11mag at=1.8G

* write the band for the datasheet and the Touchstone files
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata s11.dat s11mag s11_re s11_im
.endc
.end
