* nokit resistor for the model's tests
.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
.param  l = 1 w = 1
rhead r0 rb rhead_model w = {w} l = 1
rbody rb r1 rbody_model w = {w} l = {l}

.model rhead_model r 
+ rsh = {rhead_ps*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}

.model rbody_model r 
+ rsh = {sw_rs*(1+sw_mm_sky130_fd_pr__res_high_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
.ends sky130_fd_pr__res_high_po
