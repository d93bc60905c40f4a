block_lo_buffer: LO buffer with its quad load
.include ../../spice/bqm_lo_buffer.spice
.include ../../spice/bqm_lo_gate_res.spice

.param flo = 1.8e9
.param tlo = {1 / flo}
.param tedge = 60p
.param vlo_peak = 0.45
.param vlo_in_bias = 1.05
.param vlo_cm_bias = 1.05
* The quad drains sit lower at the slow corners (1.62 V supply), where the load drops more.
.param vquad_drain = {vdd < 1.7 ? 1.04 : 1.35}

* feed the cell from its own supply sources
Vdd vdd 0 {vdd}
Vcell_vdd vdd_cell 0 {vdd}
Vcell_vss vss_cell 0 0

* make vbn from the 100 uA reference
Iref vdd vbn 100u
XMREF vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* stand in for the bias cell outputs
* vlo_in and vlo_cm are bias inputs made by another block, so ideal sources drive them here.
Vlo_in vlo_in 0 {vlo_in_bias}
Vlo_cm vlo_cm 0 {vlo_cm_bias}

* drive the LO from a 50 ohm generator on each side
* Start each side from its mean level so that the operating point matches the charged coupling caps.
Vlo_p lo_wave_p lo_start_p PULSE({-vlo_peak} {vlo_peak} 0 {tedge} {tedge} {tlo/2 - tedge} {tlo})
Vstart_p lo_start_p 0 PULSE({vlo_peak} 0 0 {tedge} {tedge} 1 2)
Rsource_p lo_wave_p lo_p 50
Vlo_n lo_wave_n lo_start_n PULSE({vlo_peak} {-vlo_peak} 0 {tedge} {tedge} {tlo/2 - tedge} {tlo})
Vstart_n lo_start_n 0 PULSE({-vlo_peak} 0 0 {tedge} {tedge} 1 2)
Rsource_n lo_wave_n lo_n 50

XDUT vdd_cell vss_cell lo_p lo_n out_p out_n vbn vlo_in vlo_cm in_p in_n gate_p gate_n bqm_lo_buffer

* join the coupling nodes to the pair gates through the drawn gate resistance
XGATE in_p in_n gate_p gate_n bqm_lo_gate_res

* load each output with two quad switch gates
Vquad_drain quad_drain 0 {vquad_drain}
XMQ1 quad_drain out_p quad_source_p 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8
XMQ2 quad_drain out_n quad_source_p 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8
XMQ3 quad_drain out_n quad_source_n 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8
XMQ4 quad_drain out_p quad_source_n 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8

* sink 1.5 mA from each quad source node in place of the transconductor
* The sinks get their own reference so that their gate capacitance does not filter the ripple on vbn.
Iref_quad vdd vbn_quad 100u
XMREF_QUAD vbn_quad vbn_quad 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMSINK_P quad_source_p vbn_quad 0 0 sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=30 ad=52.2 as=55.68 pd=368.7 ps=393.28
XMSINK_N quad_source_n vbn_quad 0 0 sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=30 ad=52.2 as=55.68 pd=368.7 ps=393.28

.control
set num_threads=1
save out_p out_n quad_source_p xdut.tail xdut.drain_p xdut.drain_n vbn i(vcell_vdd) i(vcell_vss)

* settle the coupling networks, then keep a window of whole periods
let settle = 360
let periods = 36
let points = 100
let tstep = 1 / (points * 1.8e9)
let tstop = (settle + periods) / 1.8e9
tran $&tstep $&tstop 0 5p

* time the output crossings in the first and last period of the window
let window_start = settle / 1.8e9
meas tran first_rise WHEN v(out_p)=v(out_n) RISE=1 TD=$&window_start
meas tran first_fall WHEN v(out_p)=v(out_n) FALL=1 TD=first_rise
meas tran last_fall WHEN v(out_p)=v(out_n) FALL=LAST
meas tran last_rise WHEN v(out_p)=v(out_n) RISE=LAST TO=last_fall
let duty_first = (first_fall - first_rise) * 1.8e9
let duty_last = (last_fall - last_rise) * 1.8e9
let duty_pct = 50 * (duty_first + duty_last)
echo "duty_pct = $&duty_pct"

* resample on a uniform grid of 100 points a period
linearize v(out_p) v(out_n) v(quad_source_p) v(xdut.tail) v(xdut.drain_p) v(xdut.drain_n) v(vbn) i(vcell_vdd) i(vcell_vss)
let last = length(time) - 1
let first = last - periods * points + 1
let phase = 2 * pi * 1.8e9 * time[first, last]
let diff = v(out_p)[first, last] - v(out_n)[first, last]

* take the fundamental over the whole window
let cosine = 2 * mean(diff * cos(phase))
let sine = 2 * mean(diff * sin(phase))
let lo_swing_v = sqrt(cosine^2 + sine^2)
let drain_diff = v(xdut.drain_p)[first, last] - v(xdut.drain_n)[first, last]
let drain_cos = 2 * mean(drain_diff * cos(phase))
let drain_sin = 2 * mean(drain_diff * sin(phase))
let drain_swing_v = sqrt(drain_cos^2 + drain_sin^2)

* compare the two halves of the window to check settling
let half = periods * points / 2
let early_cos = 2 * mean(diff[0, half - 1] * cos(phase[0, half - 1]))
let early_sin = 2 * mean(diff[0, half - 1] * sin(phase[0, half - 1]))
let late_cos = 2 * mean(diff[half, 2 * half - 1] * cos(phase[half, 2 * half - 1]))
let late_sin = 2 * mean(diff[half, 2 * half - 1] * sin(phase[half, 2 * half - 1]))
let settle_mv = 1000 * (sqrt(late_cos^2 + late_sin^2) - sqrt(early_cos^2 + early_sin^2))

* average the bias levels and currents
* The vss pin returns only the tail current, so its mean is the tail current.
let gate_cm_v = mean(v(out_p)[first, last] + v(out_n)[first, last]) / 2
let offset_mv = 1000 * mean(diff)
let tail_ma = 1000 * mean(i(vcell_vss)[first, last])
let cell_ma = -1000 * mean(i(vcell_vdd)[first, last])

* check the headroom of the tail and the pair
let tail_min_v = vecmin(v(xdut.tail)[first, last])
let drain_min_v = vecmin(v(xdut.drain_p)[first, last])
let pair_vds_min_v = vecmin(v(xdut.drain_p)[first, last] - v(xdut.tail)[first, last])
let quad_source_v = mean(v(quad_source_p)[first, last])
let vbn_ripple_mv = 1000 * (vecmax(v(vbn)[first, last]) - vecmin(v(vbn)[first, last]))

* report the figures
echo "lo_swing_v = $&lo_swing_v"
echo "drain_swing_v = $&drain_swing_v"
echo "gate_cm_v = $&gate_cm_v"
echo "offset_mv = $&offset_mv"
echo "tail_ma = $&tail_ma"
echo "cell_ma = $&cell_ma"
echo "settle_mv = $&settle_mv"
echo "tail_min_v = $&tail_min_v"
echo "drain_min_v = $&drain_min_v"
echo "pair_vds_min_v = $&pair_vds_min_v"
echo "quad_source_v = $&quad_source_v"
echo "vbn_ripple_mv = $&vbn_ripple_mv"
.endc

.end
