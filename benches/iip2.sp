bidquadmixer second-order intercept, a pair of two-tone runs with the RF polarity reversed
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
.csparam emf = {sqrt(0.8) * pow(10, pin_dbm / 20)}

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias 100u
ven en 0 {vdd}

* RF: two equal tones at 1.83 and 1.85 GHz, floating 100 ohm differential
* The IF tones fall at 30 and 50 MHz and the second-order product alone at 20 MHz.
vrf1 sp smid sin(0 {sqrt(0.8) * pow(10, pin_dbm / 20)} 1.83G)
vrf2 smid sn sin(0 {sqrt(0.8) * pow(10, pin_dbm / 20)} 1.85G)
rsp sp rf_p 50
rsn sn rf_n 50

* LO: Q a quarter period behind I
xlo_i lo_i_p lo_i_n bench_lo
xlo_q lo_q_p lo_q_n bench_lo delay=138.8889p

* mixer and baseband loads
* The instances stand in the mismatch bench's order, so each sample draws the same mismatch there.
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ibias en if_i_p if_i_n if_q_p if_q_n bqm
xif_i if_i_p if_i_n 0 bench_if_load
xif_q if_q_p if_q_n 0 bench_if_load

.control
set num_threads=1
option klu
set step = 10p
save sp sn if_i_p if_i_n if_q_p if_q_n
set wr_singlescale
set wr_vecnames
option numdgt=7

* run with the tones as drawn
tran $step 160n 0 $step
let src = v(sp) - v(sn)
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
wrdata iip2_pos.dat src if_i if_q
destroy all

* run again with both tones reversed, on the same mismatch draw
let negative = -emf
alter @vrf1[sin] = [ 0 $&negative 1.83G ]
alter @vrf2[sin] = [ 0 $&negative 1.85G ]
tran $step 160n 0 $step
let src = v(sp) - v(sn)
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
wrdata iip2_neg.dat src if_i if_q
.endc
.end
