bidquadmixer untrimmed offset and I/Q imbalance, one mismatch sample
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

* RF: terminated until 40 ns, then -30 dBm at 1.82 GHz
vrf sp sn sin(0 28.28m 1.82G 40n)
rsp sp rf_p 50
rsn sn rf_n 50

* LO: Q a quarter period behind I
xlo_i lo_i_p lo_i_n bench_lo
xlo_q lo_q_p lo_q_n bench_lo delay=138.8889p

* mixer and baseband loads
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ibias en if_i_p if_i_n if_q_p if_q_n bqm
xif_i if_i_p if_i_n 0 bench_if_load
xif_q if_q_p if_q_n 0 bench_if_load

.control
set num_threads=1
option klu
save rf_p rf_n if_i_p if_i_n if_q_p if_q_n
* 10 ps steps read the offsets within 0.01 mV and the gains within 0.01 dB of 5 ps steps, at a fifth less CPU
tran 10p 150n 0 10p

* write the offset and gain windows for the extractor, with the LO leakage at the port in the offset window
let rf = v(rf_p) - v(rf_n)
let rf_cm = 0.5 * (v(rf_p) + v(rf_n))
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mismatch.dat rf rf_cm if_i if_q
.endc
.end
