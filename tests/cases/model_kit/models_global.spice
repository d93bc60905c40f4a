* nokit global parameters for the model's tests
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03 ;  Nmos VT
+ sw_mm_sky130_fd_pr__res_high_po = 2.000e-02 ;  body
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.000e-02 ;  head
