bidquadmixer supply current asleep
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

* supply, and the reference from its own source
* vdd then carries the IP's own current alone, so nothing is subtracted from it.
vsupply vdd 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 100u
ven en 0 0

* RF terminated, floating 100 ohm differential
vrf sp sn 0
rsp sp rf_p 50
rsn sn rf_n 50

* LO sources idle at their mid level, as in the receiver's sleep
* An LO started into a sleeping mixer charges the LO buffers' tail nodes through the pairs for
* microseconds, which a short window would read as supply current.
xlo_i lo_i_p lo_i_n bench_lo delay=1
xlo_q lo_q_p lo_q_n bench_lo delay=1

* mixer and baseband loads
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ibias en if_i_p if_i_n if_q_p if_q_n bqm
xif_i if_i_p if_i_n 0 bench_if_load
xif_q if_q_p if_q_n 0 bench_if_load

.control
set num_threads=1
option klu
save vsupply#branch ibias if_i_p if_i_n if_q_p if_q_n
* The operating point with en low is the state after a long sleep, where the nets that keep their
* charge have leaked to their own levels.
tran 10p 11.111112n 0 10p

* average over the window of the last ten LO periods
meas tran idd_a avg i(vsupply) from=5.555556n to=11.111112n
meas tran if_i_p_v avg v(if_i_p) from=5.555556n to=11.111112n
meas tran if_q_p_v avg v(if_q_p) from=5.555556n to=11.111112n
meas tran ibias_v avg v(ibias) from=5.555556n to=11.111112n
let sleep_ua = -1e6 * idd_a
let if_sleep_v = (if_i_p_v + if_q_p_v) / 2
print sleep_ua if_sleep_v ibias_v
.endc
.end
