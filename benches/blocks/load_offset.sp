* block_load_offset: IF output offset

.include ../../spice/bqm_load.spice

* supply
Vdd vdd 0 {vdd}

* bias reference
Iref vdd vbn 100u
XMREF vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* bleed reference, as in the bias cell
Ibleed vbleed 0 50u
XMBLEED vbleed vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* equal quad currents
Iinp in_p 0 1.1m
Iinn in_n 0 1.1m

XDUT vdd 0 in_p in_n out_p out_n vbn vbleed bqm_load

* IF load, 10 kohm and 1 pF differential
XRIF out_p out_n 0 sky130_fd_pr__res_high_po w=1 l=29.6
XCIF out_p out_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
save in_p in_n out_p out_n

* find the operating point
op
let offset = 1000 * (v(out_p) - v(out_n))
let input_offset = 1000 * (v(in_p) - v(in_n))
echo "offset_mv = $&offset"
echo "input_offset_mv = $&input_offset"
.endc

.end
