bidquadmixer two-tone intermodulation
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

* available power per tone into the 100 ohm port, set by the run
.param pin_dbm=-25

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias 100u
ven en 0 {vdd}

* RF: two equal tones 2 MHz apart, floating 100 ohm differential
* The EMF of each tone is sqrt(8 * 100 ohm * P), so 28.28 mV peak is -30 dBm.
vrf1 sp smid sin(0 {sqrt(0.8) * pow(10, pin_dbm / 20)} 1.82G)
vrf2 smid sn sin(0 {sqrt(0.8) * pow(10, pin_dbm / 20)} 1.822G)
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
save sp sn if_i_p if_i_n if_q_p if_q_n

* settle for 60 ns, then 500 ns of whole periods of every tone
tran 5p 560n 0 5p

* write the source EMF and both IF outputs for the extractor
let src = v(sp) - v(sn)
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata two_tone.dat src if_i if_q
.endc
.end
