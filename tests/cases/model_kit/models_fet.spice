* nokit transistor for the model's tests
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_nokit+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8  d g s b nokit_model l = {l} w = {w}
+ delvto = {swx_vth*(1+1/l)}
.ends sky130_fd_pr__nfet_01v8
